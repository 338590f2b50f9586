Node X of ep_tspc_dff holding a 1 with CLK high
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @PROCESS@
.include "@NETLIST@"
.temp 100
.option klu method=gear reltol=1e-4
.option gmin=1e-15

* three CLK cycles store D = 1, then CLK stays high and D falls
vvdd VDD 0 3.6
vvss VSS 0 0
vclk CLK 0 pwl(0 0 2.5n 0 2.6n 3.6 5n 3.6 5.1n 0 7.5n 0 7.6n 3.6 10n 3.6 10.1n 0 12.5n 0 12.6n 3.6)
vd D 0 pwl(0 3.6 12.8n 3.6 12.9n 0)
xdut CLK D Q Q_N VDD VSS ep_tspc_dff

.control
set num_threads = 1
tran 0.01n @STOP@ 0 100n

* where X and Y are when Q leaves its rail
meas tran leave when v(q)=3.24 fall=1 td=14.55n
meas tran x_top max v(xdut.x) from=14.55n to=@STOP@
meas tran x_leave find v(xdut.x) when v(q)=3.24 fall=1 td=14.55n
meas tran y_leave find v(xdut.y) when v(q)=3.24 fall=1 td=14.55n
let held_us = (leave - 12.55e-9) * 1e6
let x_top_v = x_top
let x_leave_v = x_leave
let y_leave_v = y_leave
print held_us x_top_v x_leave_v y_leave_v
.endc
.end
