************************************************************************
* Library Name: advota
* Cell Name:    adv_celem_1
* View Name:    schematic
************************************************************************

.SUBCKT adv_celem_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* C-element inverter
MP0 P1 A VDD VDD sg13_lv_pmos w=920.00n l=130.00n
MP1 Y B P1 VDD sg13_lv_pmos w=600.00n l=130.00n
MN0 N1 A VSS VSS sg13_lv_nmos w=560.00n l=130.00n
MN1 Y B N1 VSS sg13_lv_nmos w=360.00n l=130.00n
* inverter Y -> YB
MP2 YB Y VDD VDD sg13_lv_pmos w=920.00n l=500.00n
MN2 YB Y VSS VSS sg13_lv_nmos w=560.00n l=500.00n
* keeper pull-up
MP3 P2 YB Y VDD sg13_lv_pmos w=920.00n l=130.00n
MP4 VDD A P2 VDD sg13_lv_pmos w=920.00n l=130.00n
MP5 VDD B P2 VDD sg13_lv_pmos w=920.00n l=130.00n
* keeper pull-down
MN3 N2 YB Y VSS sg13_lv_nmos w=360.00n l=130.00n
MN4 VSS A N2 VSS sg13_lv_nmos w=560.00n l=130.00n
MN5 VSS B N2 VSS sg13_lv_nmos w=560.00n l=130.00n
.ENDS
