************************************************************************
* Library Name: advota
* Cell Name:    adv_tap_1
* View Name:    schematic
* Well and substrate tap: no devices; its ntap and ptap are wires.
************************************************************************

.SUBCKT adv_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
