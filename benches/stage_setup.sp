Setup of DFF2 in the extracted 2/3 stage
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @SECTION@
.include "@NETLIST@"
.temp @TEMP@
.option klu method=gear reltol=1e-4

* supplies and mode
* MC = 0 and MC_N = 1 divide by 3.
vvdd vdd 0 @VDD@
vvss vss 0 0
vmc mc 0 0
vmcn mcn 0 @VDD@

* clock
* benches/stage_setup.tcl sets the points of every run with alter.
vclk clk 0 pwl(0 0 1 0)

* stage, with nothing on FOUT but its own pins and wiring
xstage clk mc mcn fout vdd vss ep_div23_gdi
.end
