Nodes N1 and X of ep_tspc_dffe before D falls with CLK high
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @PROCESS@
.temp @TEMP@
.option gmin=1e-15

* each device alone, its terminal on N1 or X driven by a source at the node's level
* Every device is off, as just before D falls: CLK high, N1 at VDD, X at
* 0 V, F and N2 at 0 V. D is high for XMP1 and low for XMN1, whose channel
* would otherwise join X to F.
vvdd vdd 0 @VDD@
vmp2 mp2 0 dc @VDD@ ac 1
XMP2 mp2 vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 @MP2@
vmp1n mp1n 0 dc @VDD@ ac 1
XMP1N mp1n vdd 0 vdd sky130_fd_pr__pfet_g5v0d10v5 @MP1N@
vmp1x mp1x 0 dc 0 ac 1
XMP1X mp1x vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 @MP1X@
vmn1 mn1 0 dc 0 ac 1
XMN1 mn1 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 @MN1@
vgate gate 0 dc 0 ac 1
XMN2 vdd gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 @MN2@

.control
set num_threads = 1

* read XMN2's threshold at Vds VDD and Vbs 0
op
let vth_v = @m.xmn2.msky130_fd_pr__nfet_g5v0d10v5[vth]
print vth_v

* measure the capacitance at each terminal
ac lin 1 1meg 1meg
let mp2_ff = -imag(i(vmp2)) / (2 * pi * 1e6) * 1e15
let mp1n_ff = -imag(i(vmp1n)) / (2 * pi * 1e6) * 1e15
let mp1x_ff = -imag(i(vmp1x)) / (2 * pi * 1e6) * 1e15
let mn1_ff = -imag(i(vmn1)) / (2 * pi * 1e6) * 1e15
let gate_ff = -imag(i(vgate)) / (2 * pi * 1e6) * 1e15
print mp2_ff mp1n_ff mp1x_ff mn1_ff gate_ff
.endc
.end
