TSPC flip-flop: CLK pulse widths on the extracted netlist
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @SECTION@
.include "@ROOT@/build/extracted/ep_tspc_dff.spice"
.temp @TEMP@

* Integrate with Gear and a relative tolerance of 1e-4, as the
* characterisation does, because each stated width lies within a search
* step of its boundary.
.option method=gear reltol=1e-4

* supplies
vvdd vdd 0 @VDD@
vvss vss 0 0

* inputs, whose waveforms each run sets
vclk clk 0 pwl(0 0 1 0)
vd d 0 pwl(0 0 1 0)

* flip-flop with the least load, 1 fF, on both outputs
xdff clk d q q_n vdd vss ep_tspc_dff
cq q 0 1f
cqn q_n 0 1f

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* run each case and write its waveform
@RUNS@
.endc
.end
