Supply energy of ep_tspc_dff through a repeating pattern of captures
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@NETLIST@"
.temp 25
* Gear integration, because the trapezoidal rule stops on a time step
* too small at a CLK edge
.option reltol=1e-4 method=gear

* supplies, loads and the cell
vvdd VDD 0 3.3
vvss VSS 0 0
cq Q 0 5f
cqn Q_N 0 1f
xdut CLK D Q Q_N VDD VSS ep_tspc_dff

* CLK: 20 ns period, rising through 50 % at 5 + 20k ns and high for
* 4 ns, with 0.1667 ns ramps (a 0.1 ns slew between 20 and 80 %)
vclk CLK 0 pulse(0 3.3 4.916667n 0.166667n 0.166667n 3.833333n 20n)

* D: moves 8 ns before an edge with 0.0833 ns ramps, so that the edges
* at 5, 25, ..., 125 ns capture 0 1 1 0 0 1 0
vd D 0 pwl(0 0 16.958333n 0 17.041667n 3.3 56.958333n 3.3 57.041667n 0
+ 96.958333n 0 97.041667n 3.3 116.958333n 3.3 117.041667n 0)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10p 130n
wrdata ep_tspc_dff.txt i(vvdd) v(clk) v(d) v(q) v(q_n) v(xdut.x) v(xdut.y) v(xdut.qi) v(xdut.n1) v(xdut.n2) v(xdut.n3)
quit
.endc
.end
