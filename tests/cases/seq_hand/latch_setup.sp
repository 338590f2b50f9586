TSPC latch setup to rising CLK on the extracted netlist, swept in D
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @SECTION@
.include "@ROOT@/build/extracted/ep_tspc_latch.spice"
.temp @TEMP@

* Liberty slews of 0.05 ns on CLK and D, 0 to 100 % ramps of 0.05 / 0.6 ns
.param ramp = {0.05n / 0.6}
.param vdd = @VDD@ edge = 2.5n lead = 2n

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* clock
* CLK rises once, at 2.5 ns, and stays high to the end of the 4 ns phase.
vclk clk 0 pwl(0 0 {edge - ramp/2} 0 {edge + ramp/2} {vdd})

* data
* D moves from @D_FROM@ to @D_TO@ of VDD, its 50 % point lead before CLK's.
vd d 0 pwl(0 {@D_FROM@ * vdd} {edge - lead - ramp/2} {@D_FROM@ * vdd} {edge - lead + ramp/2} {@D_TO@ * vdd})

* latch with the least load, 1 fF, on Q_N
xlatch clk d qn vdd vss ep_tspc_latch
cqn qn 0 1f

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

* run each lead and write its waveform
* The run ends at 6.5 ns, where the CLK high phase ends.
foreach lead @LEADS@
  alterparam lead = $lead
  reset
  tran 5p 6.5n
  wrdata lead_{$lead}.txt v(clk) v(d) v(qn)
  destroy all
end
.endc
.end
