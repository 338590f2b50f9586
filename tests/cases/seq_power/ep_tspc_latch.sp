Supply energy of ep_tspc_latch through a repeating pattern of data edges
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@NETLIST@"
.temp 25
.option reltol=1e-4 method=gear

* supplies, load and the cell, which passes D with CLK held low
vvdd VDD 0 3.3
vvss VSS 0 0
cqn Q_N 0 5f
vclk CLK 0 0
xdut CLK D Q_N VDD VSS ep_tspc_latch

* D: 20 ns period, rising through 50 % at 5 + 20k ns and falling 10 ns
* later, with 0.1667 ns ramps (a 0.1 ns slew between 20 and 80 %)
vd D 0 pulse(0 3.3 4.916667n 0.166667n 0.166667n 9.833333n 20n)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10p 60n
wrdata ep_tspc_latch.txt i(vvdd) v(clk) v(d) v(q_n) v(xdut.x) v(xdut.y) v(xdut.n1) v(xdut.n2)
quit
.endc
.end
