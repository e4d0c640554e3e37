************************************************************************
* Library Name: advota
* Cell Name:    adv_dmv_1
* View Name:    schematic
* Dual-modular majority voter, 40 transistors: Y = maj(A, B, C).
* Written by hand from the circuit in Advota's plan.
*   Two XOR-MUX voter copies (2 x 12) give N0 and N1. Copy 1 takes A and B
*   swapped, so a change of one input never disturbs both copies at once.
*   Two inverters (2 x 2) give N2 = !N0 and N3 = !N1.
*   The C-element inverter with keeper (12) gives Y = !N2 when N2 equals N3,
*   and holds Y while a strike holds one copy wrong.
************************************************************************

.SUBCKT adv_dmv_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
* voter copies
XV0 A B C N0 VDD VSS adv_xmv_1
XV1 B A C N1 VDD VSS adv_xmv_1
* inverters of the copies
MN0 N2 N0 VSS VSS sg13_lv_nmos w=560.00n l=130.00n
MP0 N2 N0 VDD VDD sg13_lv_pmos w=920.00n l=130.00n
MN1 N3 N1 VSS VSS sg13_lv_nmos w=560.00n l=130.00n
MP1 N3 N1 VDD VDD sg13_lv_pmos w=920.00n l=130.00n
* C-element inverter with keeper
XC N2 N3 Y VDD VSS adv_celem_1
.ENDS
