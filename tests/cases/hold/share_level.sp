Node X of ep_tspc_dffe holding a 1 with CLK high
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @PROCESS@
.include "@NETLIST@"
.temp @TEMP@
.option klu method=gear reltol=1e-4
.option gmin=1e-15

* the report's stimulus: three CLK cycles store D = 1, then CLK stays high and D falls
.param vdd=@VDD@ tfall=@TFALL@
vvdd VDD 0 {vdd}
vvss VSS 0 0
ve E 0 {vdd}
vclk CLK 0 @CLOCK@
vd D 0 @DATA@
xdut CLK D E Q Q_N VDD VSS ep_tspc_dffe

.control
set num_threads = 1
save v(q) v(xdut.x) v(xdut.n1) @m.xdut.@MP1@.msky130_fd_pr__pfet_g5v0d10v5[vth]
tran @STEP@ @STOP@ 0 @STEP@

* find X's peak after D falls, and N1 and XMP1's threshold as X nears it
meas tran n1_before find v(xdut.n1) at=@MOVE@
meas tran x_peak max v(xdut.x) from=@MOVE@ to=@STOP@
let close = 0.99 * x_peak
meas tran near when v(xdut.x)=$&close rise=1 td=@MOVE@
meas tran n1_peak find v(xdut.n1) at=$&near
meas tran mp1_vth find @m.xdut.@MP1@.msky130_fd_pr__pfet_g5v0d10v5[vth] at=$&near

* time Q leaving its rail
meas tran leave when v(q)=@LEAVE@ fall=1 td=@WATCH@
let held_us = (leave - @START@) * 1e6
let n1_before_v = n1_before
let x_peak_v = x_peak
let n1_peak_v = n1_peak
let mp1_vth_v = abs(mp1_vth)
print held_us n1_before_v x_peak_v n1_peak_v mp1_vth_v
.endc
.end
