Supply power of the 2/3 stage
.include "@HEADER@"
.include "@NETLIST@"

* clock period and ramps
.param period = @PERIOD@ ramp = @RAMP@

* supplies of the two stages and of their loads
vvdd3 vdd3 0 {vdd}
vvdd2 vdd2 0 {vdd}
vvddn vddn 0 {vdd}
vvss vss 0 0

* mode levels, a source each, so that each stage's mode pins are measured
vmc3 mc3 0 0
vmcn3 mcn3 0 {vdd}
vmc2 mc2 0 {vdd}
vmcn2 mcn2 0 0
vlow low 0 0
vhigh high 0 {vdd}

* clocks, one a stage
vclk3 clk3 0 pulse(0 {vdd} {period / 2} {ramp} {ramp} {period / 2 - ramp} {period})
vclk2 clk2 0 pulse(0 {vdd} {period / 2} {ramp} {ramp} {period / 2 - ramp} {period})

* stages with MC = 0 and MC = 1
xthree clk3 mc3 mcn3 fout3 vdd3 vss ep_div23_gdi
xtwo clk2 mc2 mcn2 fout2 vdd2 vss ep_div23_gdi

* load each FOUT with the CLK pins of a next stage on a supply of its own
xnext3 fout3 low high next3 vddn vss ep_div23_gdi
xnext2 fout2 low high next2 vddn vss ep_div23_gdi

.control
echo energy run at @FREQUENCY@ Hz

* The stages settle from their operating point for @SETTLE@ periods, and
* @LENGTH@ more hold at least 13 rising FOUT edges at either ratio.
let step = @PERIOD@ / 10
let stop = (@SETTLE@ + @LENGTH@) * @PERIOD@
tran $&step $&stop

* write the waveforms for the bench script
wrdata energy.txt v(clk3) v(fout3) i(vvdd3) i(vclk3) i(vmc3) i(vmcn3) v(clk2) v(fout2) i(vvdd2) i(vclk2) i(vmc2) i(vmcn2)
.endc
.end
