* adv_dmv_1 single input change, each input flipped alone from A = B = C = 0 and from A = B = C = 1
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/adv_dmv_1.spice
.temp 25
.param vsupply=1.2 wire=5f ramp=20p tflip=200p window=1n

* inverter of the sg13g2_dfrbp_1 output stage size with its wire
.subckt input_driver in out vdd vss
XN out in vss vss sg13_lv_nmos w=0.74u l=0.13u
XP out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u
CWIRE out vss {wire}
.ends

* supplies
VDD vdd 0 {vsupply}
VSS vss 0 0

* driver inputs that make an input rise or fall
VRISE rise 0 pwl(0 {vsupply} {tflip} {vsupply} {tflip+ramp} 0)
VFALL fall 0 pwl(0 0 {tflip} 0 {tflip+ramp} {vsupply})

* from A = B = C = 0, A rises
XLOWADA rise lowa_a vdd vss input_driver
XLOWADB vdd lowa_b vdd vss input_driver
XLOWADC vdd lowa_c vdd vss input_driver
XLOWA lowa_a lowa_b lowa_c lowa_y vdd vss adv_dmv_1

* from A = B = C = 0, B rises
XLOWBDA vdd lowb_a vdd vss input_driver
XLOWBDB rise lowb_b vdd vss input_driver
XLOWBDC vdd lowb_c vdd vss input_driver
XLOWB lowb_a lowb_b lowb_c lowb_y vdd vss adv_dmv_1

* from A = B = C = 0, C rises
XLOWCDA vdd lowc_a vdd vss input_driver
XLOWCDB vdd lowc_b vdd vss input_driver
XLOWCDC rise lowc_c vdd vss input_driver
XLOWC lowc_a lowc_b lowc_c lowc_y vdd vss adv_dmv_1

* from A = B = C = 1, A falls
XHIGHADA fall higha_a vdd vss input_driver
XHIGHADB vss higha_b vdd vss input_driver
XHIGHADC vss higha_c vdd vss input_driver
XHIGHA higha_a higha_b higha_c higha_y vdd vss adv_dmv_1

* from A = B = C = 1, B falls
XHIGHBDA vss highb_a vdd vss input_driver
XHIGHBDB fall highb_b vdd vss input_driver
XHIGHBDC vss highb_c vdd vss input_driver
XHIGHB highb_a highb_b highb_c highb_y vdd vss adv_dmv_1

* from A = B = C = 1, C falls
XHIGHCDA vss highc_a vdd vss input_driver
XHIGHCDB vss highc_b vdd vss input_driver
XHIGHCDC fall highc_c vdd vss input_driver
XHIGHC highc_a highc_b highc_c highc_y vdd vss adv_dmv_1

.tran 5p {tflip+window}

* levels 10 ps before the change, clear of the first time step of the ramp
.meas tran lowa_y_before find v(lowa_y) at={tflip-10p}
.meas tran lowb_y_before find v(lowb_y) at={tflip-10p}
.meas tran lowc_y_before find v(lowc_y) at={tflip-10p}
.meas tran higha_y_before find v(higha_y) at={tflip-10p}
.meas tran highb_y_before find v(highb_y) at={tflip-10p}
.meas tran highc_y_before find v(highc_y) at={tflip-10p}

* flipped inputs at the end
.meas tran lowa_input_after find v(lowa_a) at={tflip+window}
.meas tran lowb_input_after find v(lowb_b) at={tflip+window}
.meas tran lowc_input_after find v(lowc_c) at={tflip+window}
.meas tran higha_input_after find v(higha_a) at={tflip+window}
.meas tran highb_input_after find v(highb_b) at={tflip+window}
.meas tran highc_input_after find v(highc_c) at={tflip+window}

* farthest levels of Y and of the copies from the low rail
.meas tran lowa_y_far max v(lowa_y) from={tflip} to={tflip+window}
.meas tran lowa_n0_far max v(xlowa.n0) from={tflip} to={tflip+window}
.meas tran lowa_n1_far max v(xlowa.n1) from={tflip} to={tflip+window}
.meas tran lowb_y_far max v(lowb_y) from={tflip} to={tflip+window}
.meas tran lowb_n0_far max v(xlowb.n0) from={tflip} to={tflip+window}
.meas tran lowb_n1_far max v(xlowb.n1) from={tflip} to={tflip+window}
.meas tran lowc_y_far max v(lowc_y) from={tflip} to={tflip+window}
.meas tran lowc_n0_far max v(xlowc.n0) from={tflip} to={tflip+window}
.meas tran lowc_n1_far max v(xlowc.n1) from={tflip} to={tflip+window}

* farthest levels of Y and of the copies from the high rail
.meas tran higha_y_far min v(higha_y) from={tflip} to={tflip+window}
.meas tran higha_n0_far min v(xhigha.n0) from={tflip} to={tflip+window}
.meas tran higha_n1_far min v(xhigha.n1) from={tflip} to={tflip+window}
.meas tran highb_y_far min v(highb_y) from={tflip} to={tflip+window}
.meas tran highb_n0_far min v(xhighb.n0) from={tflip} to={tflip+window}
.meas tran highb_n1_far min v(xhighb.n1) from={tflip} to={tflip+window}
.meas tran highc_y_far min v(highc_y) from={tflip} to={tflip+window}
.meas tran highc_n0_far min v(xhighc.n0) from={tflip} to={tflip+window}
.meas tran highc_n1_far min v(xhighc.n1) from={tflip} to={tflip+window}
.end
