TSPC flip-flop CLK to Q on the extracted netlist at one Liberty point
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @SECTION@
.include "@ROOT@/build/extracted/ep_tspc_dff.spice"
.temp @TEMP@

* Liberty slew of 0.1 ns between 20 and 80 %, a 0 to 100 % ramp of 0.1 / 0.6 ns
.param ramp = {0.1n / 0.6}
.param vdd = @VDD@ period = 10n

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* clock and data
* CLK rises at 5, 15 and 25 ns. D changes in the middle of CLK low, so
* the edge at 15 ns captures a 1 and the edge at 25 ns a 0.
vclk clk 0 pulse(0 {vdd} 5n {ramp} {ramp} {period/2 - ramp} {period})
vd d 0 pwl(0 0 {12.5n - ramp/2} 0 {12.5n + ramp/2} {vdd} {22.5n - ramp/2} {vdd} {22.5n + ramp/2} 0)

* flip-flop with 5 fF on Q and the least load, 1 fF, on Q_N
xdff clk d q qn vdd vss ep_tspc_dff
cq q 0 5f
cqn qn 0 1f

.control
set num_threads = 1
tran 2p 35n
let supply = @VDD@
let half = supply / 2

* measure CLK to Q
meas tran rise trig v(clk) val=$&half td=14n rise=1 targ v(q) val=$&half td=14n rise=1
meas tran fall trig v(clk) val=$&half td=24n rise=1 targ v(q) val=$&half td=24n fall=1
let q_rise_ps = rise * 1e12
let q_fall_ps = fall * 1e12

* check the settled levels of Q
* Each window runs from CLK falling to the next CLK rising.
meas tran qhigh min v(q) from=20n to=25n
meas tran qlow max v(q) from=30n to=35n
let margins = vector(2)
let margins[0] = qhigh - 0.9 * supply
let margins[1] = 0.1 * supply - qlow
let q_margin_v = minimum(margins)

print q_rise_ps q_fall_ps q_margin_v
.endc
.end
