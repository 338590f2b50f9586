Toggle rate of the 2/3 stage
.include "@HEADER@"
.include "@NETLIST@"

* clock periods of the two stages and the clock ramps
* The bench sets both periods before each run; these values only let the
* deck load.
.param period3 = 2n period2 = 2n ramp = @RAMP@

* supplies and mode levels
vvdd vdd 0 {vdd}
vvss vss 0 0
vlow low 0 0
vhigh high 0 {vdd}

* clocks, one a stage
vclk3 clk3 0 pulse(0 {vdd} {period3 / 2} {ramp} {ramp} {period3 / 2 - ramp} {period3})
vclk2 clk2 0 pulse(0 {vdd} {period2 / 2} {ramp} {ramp} {period2 / 2 - ramp} {period2})

* stages with MC = 0 and MC = 1
xthree clk3 low high fout3 vdd vss ep_div23_gdi
xtwo clk2 high low fout2 vdd vss ep_div23_gdi

* load each FOUT with the CLK pins of a next stage
xnext3 fout3 low high next3 vdd vss ep_div23_gdi
xnext2 fout2 low high next2 vdd vss ep_div23_gdi

.control
@RUNS@
.endc
.end
