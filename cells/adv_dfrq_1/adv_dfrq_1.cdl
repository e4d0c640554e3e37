************************************************************************
* Library Name: advota
* Cell Name:    adv_dfrq_1
* View Name:    schematic
************************************************************************

.SUBCKT adv_dfrq_1 CLK D Q RESET_B VDD VSS
*.PININFO CLK:I D:I Q:O RESET_B:I VDD:B VSS:B
* clock inverters
MN0 CN CLK VSS VSS sg13_lv_nmos w=560.00n l=130.00n
MP0 CN CLK VDD VDD sg13_lv_pmos w=920.00n l=130.00n
MN1 CP CN VSS VSS sg13_lv_nmos w=560.00n l=130.00n
MP1 CP CN VDD VDD sg13_lv_pmos w=920.00n l=130.00n
* master transmission gate, on while CLK is low
MN2 M CN D VSS sg13_lv_nmos w=560.00n l=130.00n
MP2 M CP D VDD sg13_lv_pmos w=920.00n l=130.00n
* master feedback inverter, on while CLK is high
MN3 M CP MF VSS sg13_lv_nmos w=560.00n l=130.00n
MN4 MF MB VSS VSS sg13_lv_nmos w=560.00n l=130.00n
MP3 M CN MG VDD sg13_lv_pmos w=920.00n l=130.00n
MP4 MG MB VDD VDD sg13_lv_pmos w=920.00n l=130.00n
* master NAND of M and RESET_B
MN5 MX RESET_B VSS VSS sg13_lv_nmos w=560.00n l=130.00n
MN6 MB M MX VSS sg13_lv_nmos w=560.00n l=130.00n
MP5 MB RESET_B VDD VDD sg13_lv_pmos w=920.00n l=130.00n
MP6 MB M VDD VDD sg13_lv_pmos w=920.00n l=130.00n
* slave transmission gate, on while CLK is high
MN7 S CP MB VSS sg13_lv_nmos w=560.00n l=130.00n
MP7 S CN MB VDD sg13_lv_pmos w=920.00n l=130.00n
* slave feedback NAND of SB and RESET_B, on while CLK is low
MN8 S CN SY VSS sg13_lv_nmos w=560.00n l=130.00n
MN9 SY SB SZ VSS sg13_lv_nmos w=560.00n l=130.00n
MN10 SZ RESET_B VSS VSS sg13_lv_nmos w=560.00n l=130.00n
MP8 S CP SW VDD sg13_lv_pmos w=920.00n l=130.00n
MP9 SW SB VDD VDD sg13_lv_pmos w=920.00n l=130.00n
MP10 SW RESET_B VDD VDD sg13_lv_pmos w=920.00n l=130.00n
* slave inverter
MN11 SB S VSS VSS sg13_lv_nmos w=560.00n l=130.00n
MP11 SB S VDD VDD sg13_lv_pmos w=920.00n l=130.00n
* output stage, four fingers
MN12 Q S VSS VSS sg13_lv_nmos w=560.00n l=130.00n
MN13 Q S VSS VSS sg13_lv_nmos w=560.00n l=130.00n
MP12 Q S VDD VDD sg13_lv_pmos w=920.00n l=130.00n
MP13 Q S VDD VDD sg13_lv_pmos w=920.00n l=130.00n
MN14 Q S VSS VSS sg13_lv_nmos w=560.00n l=130.00n
MP14 Q S VDD VDD sg13_lv_pmos w=920.00n l=130.00n
MN15 Q S VSS VSS sg13_lv_nmos w=560.00n l=130.00n
MP15 Q S VDD VDD sg13_lv_pmos w=920.00n l=130.00n
.ENDS
