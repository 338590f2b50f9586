Pass resistances and thresholds of the GDI devices for the hand energies
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @SECTION@
.temp @TEMP@

* NMOS passing a rising input, 0.1 V across it at Y's middle level 1.07 V
vdn dn 0 1.12
vsn sn 0 1.02
vgn gn 0 @VDD@
XMN dn gn sn 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5

* PMOS passing a rising input, 0.1 V across it at Y's middle level 2.06 V
vdp dp 0 2.11
vsp sp 0 2.01
vw w 0 @VDD@
XMP dp 0 sp w sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5

* transmission gate of ep_gdi_mux2a at VDD/2
vdt dt 0 1.70
vst st 0 1.60
vgt gt 0 @VDD@
XTN dt gt st 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XTP dt 0 st w sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5

* PMOS with its channel at VDD and its gate at 0
XPV w 0 w w sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5

.control
set num_threads = 1
op
let nmos_kohm = -0.1 / i(vdn) / 1000
let pmos_kohm = -0.1 / i(vdp) / 1000
let tgate_kohm = -0.1 / i(vdt) / 1000
let pmos_vth_v = @m.xpv.msky130_fd_pr__pfet_g5v0d10v5[vth]
print nmos_kohm pmos_kohm tgate_kohm pmos_vth_v
.endc
.end
