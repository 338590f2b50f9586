DC levels of Y and its junctions in the extracted GDI cells
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @SECTION@
.include "@ROOT@/build/extracted/ep_gdi_and2.spice"
.include "@ROOT@/build/extracted/ep_gdi_mux2.spice"
.temp @TEMP@

vvdd vdd 0 @VDD@
vvss vss 0 0
vhigh high 0 @VDD@
vlow low 0 0

* ep_gdi_and2 in each input state, ports A B Y VDD VSS
xand11 high high y11 vdd vss ep_gdi_and2
xand01 low high y01 vdd vss ep_gdi_and2
xand00 low low y00 vdd vss ep_gdi_and2
xand10 high low y10 vdd vss ep_gdi_and2

* ep_gdi_mux2 in the states that start its edges, ports A0 A1 S Y VDD VSS
xmux000 low low low m000 vdd vss ep_gdi_mux2
xmux010 low high low m010 vdd vss ep_gdi_mux2
xmux111 high high high m111 vdd vss ep_gdi_mux2
xmux011 low high high m011 vdd vss ep_gdi_mux2
xmux100 high low low m100 vdd vss ep_gdi_mux2

.control
set num_threads = 1
op
let and2_y11_v = v(y11)
let and2_y01_v = v(y01)
let and2_y00_v = v(y00)
let and2_y10_v = v(y10)
let mux2_y000_v = v(m000)
let mux2_y010_v = v(m010)
let mux2_y111_v = v(m111)
let mux2_y011_v = v(m011)
let mux2_y100_v = v(m100)
let ndrain_ff = @m.xand11.x1.msky130_fd_pr__nfet_g5v0d10v5[capbd] * 1e15
let pdrain_ff = @m.xand11.x0.msky130_fd_pr__pfet_g5v0d10v5[capbd] * 1e15
let ngd_ff = @m.xand11.x1.msky130_fd_pr__nfet_g5v0d10v5[cgdo] * 1e15
let pgd_ff = @m.xand11.x0.msky130_fd_pr__pfet_g5v0d10v5[cgdo] * 1e15
let pmos_vth_00_v = @m.xand00.x0.msky130_fd_pr__pfet_g5v0d10v5[vth]

* junctions on Y at both ends of its swing, Y at 0 in xand10 and at VDD in xmux100
let ndrain_y0_ff = @m.xand10.x1.msky130_fd_pr__nfet_g5v0d10v5[capbd] * 1e15
let pdrain_y0_ff = @m.xand10.x0.msky130_fd_pr__pfet_g5v0d10v5[capbd] * 1e15
let ndrain_yvdd_ff = @m.xmux100.x0.msky130_fd_pr__nfet_g5v0d10v5[capbd] * 1e15
let pdrain_yvdd_ff = @m.xmux100.x1.msky130_fd_pr__pfet_g5v0d10v5[capbd] * 1e15
print and2_y11_v and2_y01_v and2_y00_v and2_y10_v
print mux2_y000_v mux2_y010_v mux2_y111_v mux2_y011_v mux2_y100_v
print ndrain_ff pdrain_ff ngd_ff pgd_ff pmos_vth_00_v
print ndrain_y0_ff pdrain_y0_ff ndrain_yvdd_ff pdrain_yvdd_ff
.endc
.end
