Currents of a thick-oxide NMOS for the hand delays of ep_gdi_and2
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @SECTION@
.temp @TEMP@

* pull-down of Y through B, drain midway between 2.665 V and VDD/2
vdp dp 0 2.16
vgp gp 0 @VDD@
vsp sp 0 0
XMP dp gp sp 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5

* pull-up of Y from B as a follower, gate and drain at VDD
vdf df 0 @VDD@
vsf sf 0 0
XMF df df sf 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5

.control
set num_threads = 1
op
let vdsat_v = @m.xmp.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let vth_v = @m.xmp.msky130_fd_pr__nfet_g5v0d10v5[vth]
print vdsat_v vth_v
dc vsp 0 2.2 0.0125
meas dc pull_0 find i(vdp) at=0
meas dc pull_1 find i(vdp) at=1.1
let pull_source0_ua = -pull_0 * 1e6
let pull_source1v1_ua = -pull_1 * 1e6
print pull_source0_ua pull_source1v1_ua
dc vsf 0 1.7 0.0125
meas dc follow_0 find i(vdf) at=0
meas dc follow_1 find i(vdf) at=0.4125
meas dc follow_2 find i(vdf) at=0.825
meas dc follow_3 find i(vdf) at=1.2375
meas dc follow_4 find i(vdf) at=1.65
let follow_y0_ua = -follow_0 * 1e6
let follow_y0v41_ua = -follow_1 * 1e6
let follow_y0v83_ua = -follow_2 * 1e6
let follow_y1v24_ua = -follow_3 * 1e6
let follow_y1v65_ua = -follow_4 * 1e6
print follow_y0_ua follow_y0v41_ua follow_y0v83_ua follow_y1v24_ua follow_y1v65_ua
.endc
.end
