Node X of ep_tspc_dff with CLK high and D low, for the hand hold
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @PROCESS@
.temp 100
.option gmin=1e-15

* each device alone, its terminal on X driven by a source at 0 V
* XMN2 has its gate on X, its drain on Y (high) and its source on N2 (low).
* XMP2 has its gate on CLK and its source on N1, both at VDD. XMN1 has
* its gate on D and its source on VSS, both at 0 V.
vvdd vdd 0 3.6
vgate gate 0 dc 0 ac 1
XMN2 vdd gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 @MN2@
vmp2 mp2 0 dc 0 ac 1
XMP2 mp2 vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 @MP2@
vmn1 mn1 0 dc 0 ac 1
XMN1 mn1 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 @MN1@

* a copy of XMN1 with X 0.1 V up, against which XMP2 must charge X
vclamp clamp 0 0.1
XCLAMP clamp 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 @MN1@

.control
set num_threads = 1

* drain currents of XMP2 and of XMN1 with X 0.1 V up, XMN2's threshold
op
let ioff_pa = i(vmp2) * 1e12
let mn1_pa = -i(vclamp) * 1e12
let vth_v = @m.xmn2.msky130_fd_pr__nfet_g5v0d10v5[vth]
print ioff_pa mn1_pa vth_v

* capacitance at each terminal on X
ac lin 1 1meg 1meg
let gate_ff = -imag(i(vgate)) / (2 * pi * 1e6) * 1e15
let mp2_ff = -imag(i(vmp2)) / (2 * pi * 1e6) * 1e15
let mn1_ff = -imag(i(vmn1)) / (2 * pi * 1e6) * 1e15
print gate_ff mp2_ff mn1_ff
.endc
.end
