************************************************************************
* Library Name: advota
* Cell Name:    adv_celem_1
* View Name:    schematic
* C-element inverter with keeper, 12 transistors: Y = !A when A equals B,
* otherwise Y holds. Written by hand from the circuit in Advota's plan.
*   C-element inverter (4): two series PMOS from VDD and two series NMOS
*   to VSS, gated by A and B.
*   Keeper (8): inverter Y -> YB; a PMOS gated by YB in series with two
*   parallel PMOS gated by A and B, from VDD to Y; the mirror pull-down.
* When A equals B both parallel devices on the side that would fight are
* off, so the keeper never opposes a transition.
************************************************************************

.SUBCKT adv_celem_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* C-element inverter
MP0 P1 A VDD VDD sg13_lv_pmos w=920.00n l=130.00n
MP1 Y B P1 VDD sg13_lv_pmos w=920.00n l=130.00n
MN0 N1 A VSS VSS sg13_lv_nmos w=560.00n l=130.00n
MN1 Y B N1 VSS sg13_lv_nmos w=560.00n l=130.00n
* inverter Y -> YB
MP2 YB Y VDD VDD sg13_lv_pmos w=920.00n l=130.00n
MN2 YB Y VSS VSS sg13_lv_nmos w=560.00n l=130.00n
* keeper pull-up
MP3 P2 YB Y VDD sg13_lv_pmos w=920.00n l=130.00n
MP4 VDD A P2 VDD sg13_lv_pmos w=920.00n l=130.00n
MP5 VDD B P2 VDD sg13_lv_pmos w=920.00n l=130.00n
* keeper pull-down
MN3 N2 YB Y VSS sg13_lv_nmos w=560.00n l=130.00n
MN4 VSS A N2 VSS sg13_lv_nmos w=560.00n l=130.00n
MN5 VSS B N2 VSS sg13_lv_nmos w=560.00n l=130.00n
.ENDS
