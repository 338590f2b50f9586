Node swings of the 2/3 stage dividing by 3, for a hand sum of C V^2 f
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@NETLIST@"
.temp 25

* supplies; the next stage has its own
vvdd vdd 0 3.3
vvddn vddn 0 3.3
vvss vss 0 0
vmc mc 0 0
vmcn mcn 0 3.3

* CLK at 200 MHz with 0.1 ns ramps, crossing 1.65 V upward at 2.55 + 5k ns
vclk clk 0 pulse(0 3.3 2.5n 0.1n 0.1n 2.4n 5n)

* the stage, MC = 0, and a next stage whose CLK pins load FOUT
xdut clk mc mcn fout vdd vss ep_div23_gdi
xnext fout vss vddn next vddn vss ep_div23_gdi

* the first FOUT edges after 100 ns
.meas tran fout_rise when v(fout)=1.65 rise=1 td=100n
.meas tran fout_fall when v(fout)=1.65 fall=1 td=100n

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 240n
wrdata ep_div23_gdi.txt @NODES@
.endc
.end
