* adv_dmv_1 input coupling, N0 struck with A = B = 1 and C = 0, inputs driven and ideal
.lib cornerMOSlv.lib mos_ss
.include ../build/extracted/adv_dmv_1.spice
.temp 125
.param vsupply=1.08 wire=5f tr=25p tf=150p tstrike=200p window=2n
.param qdriven=100f qideal=100f qnode=100f

* inverter of the sg13g2_dfrbp_1 output stage size with its wire
.subckt input_driver in out vdd vss
XN out in vss vss sg13_lv_nmos w=0.74u l=0.13u
XP out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u
CWIRE out vss {wire}
.ends

* supplies
VDD vdd 0 {vsupply}
VSS vss 0 0

* A = B = 1 and C = 0 from the drivers
XDRIVEA vss adriven vdd vss input_driver
XDRIVEB vss bdriven vdd vss input_driver
XDRIVEC vdd cdriven vdd vss input_driver
XDRIVEN adriven bdriven cdriven ydriven vdd vss adv_dmv_1

* A = B = 1 and C = 0 from ideal sources
VAIDEAL aideal 0 {vsupply}
VBIDEAL bideal 0 {vsupply}
VCIDEAL cideal 0 0
XIDEAL aideal bideal cideal yideal vdd vss adv_dmv_1

* ideal sources, N0 watched instead of Y
XNODE aideal bideal cideal ynode vdd vss adv_dmv_1

* strikes on N0, n+ diffusion to VSS
ISDRIVEN xdriven.n0 vss exp(0 {qdriven/(tf-tr)} {tstrike} {tr} {tstrike} {tf})
ISIDEAL xideal.n0 vss exp(0 {qideal/(tf-tr)} {tstrike} {tr} {tstrike} {tf})
ISNODE xnode.n0 vss exp(0 {qnode/(tf-tr)} {tstrike} {tr} {tstrike} {tf})

.tran 5p {tstrike+window}

* settled levels 10 ps before the strike, since a reading at the strike itself came out 0.1 V low at 1 pC
.meas tran ydriven_before find v(ydriven) at={tstrike-10p}
.meas tran yideal_before find v(yideal) at={tstrike-10p}
.meas tran n0node_before find v(xnode.n0) at={tstrike-10p}

* least levels after the strike
.meas tran ydriven_min min v(ydriven) from={tstrike} to={tstrike+window}
.meas tran yideal_min min v(yideal) from={tstrike} to={tstrike+window}
.meas tran n0node_min min v(xnode.n0) from={tstrike} to={tstrike+window}
.meas tran bdriven_min min v(bdriven) from={tstrike} to={tstrike+window}
.meas tran n1driven_min min v(xdriven.n1) from={tstrike} to={tstrike+window}
.end
