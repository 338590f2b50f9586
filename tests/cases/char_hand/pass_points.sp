Threshold of a thick-oxide PMOS passing VDD, for the hand energies
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @SECTION@
.temp @TEMP@

* PMOS with its channel and body at VDD and its gate at 0
vw w 0 @VDD@
XPV w 0 w w sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5

.control
set num_threads = 1
op
let pmos_vth_v = @m.xpv.msky130_fd_pr__pfet_g5v0d10v5[vth]
print pmos_vth_v
.endc
.end
