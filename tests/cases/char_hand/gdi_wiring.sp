Wiring capacitors of the extracted GDI cells
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @SECTION@
.include "@ROOT@/build/extracted/ep_gdi_and2.spice"
.include "@ROOT@/build/extracted/ep_gdi_mux2.spice"
.include "@ROOT@/build/extracted/ep_gdi_mux2a.spice"
.temp @TEMP@

vvdd vdd 0 @VDD@
vvss vss 0 0
vhigh high 0 @VDD@
vlow low 0 0

* one instance of each cell with every input driven
xand high high y1 vdd vss ep_gdi_and2
xmux high low high y2 vdd vss ep_gdi_mux2
xmuxa high low high low y3 vdd vss ep_gdi_mux2a

.control
set num_threads = 1
op

* every capacitor of ep_gdi_and2, named by the nodes it joins
* Magic numbers the capacitors in its own order, so check each name
* against build/extracted after a new extraction.
let and2_a_b_ff = @c.xand.cw0[capacitance] * 1e15
let and2_a_vdd_ff = @c.xand.cw1[capacitance] * 1e15
let and2_a_vss_ff = @c.xand.cw2[capacitance] * 1e15
let and2_a_y_ff = @c.xand.cw3[capacitance] * 1e15
let and2_b_vdd_ff = @c.xand.cw4[capacitance] * 1e15
let and2_b_vss_ff = @c.xand.cw5[capacitance] * 1e15
let and2_b_y_ff = @c.xand.cw6[capacitance] * 1e15
let and2_vdd_vss_ff = @c.xand.cw7[capacitance] * 1e15
let and2_vdd_y_ff = @c.xand.cw8[capacitance] * 1e15
let and2_vss_y_ff = @c.xand.cw9[capacitance] * 1e15
print and2_a_b_ff and2_a_vdd_ff and2_a_vss_ff and2_a_y_ff and2_b_vdd_ff and2_b_vss_ff
print and2_b_y_ff and2_vdd_vss_ff and2_vdd_y_ff and2_vss_y_ff

* every capacitor of ep_gdi_mux2, named by the nodes it joins
let mux2_a0_a1_ff = @c.xmux.cw0[capacitance] * 1e15
let mux2_a0_s_ff = @c.xmux.cw1[capacitance] * 1e15
let mux2_a0_vdd_ff = @c.xmux.cw2[capacitance] * 1e15
let mux2_a0_vss_ff = @c.xmux.cw3[capacitance] * 1e15
let mux2_a0_y_ff = @c.xmux.cw4[capacitance] * 1e15
let mux2_a1_s_ff = @c.xmux.cw5[capacitance] * 1e15
let mux2_a1_vdd_ff = @c.xmux.cw6[capacitance] * 1e15
let mux2_a1_vss_ff = @c.xmux.cw7[capacitance] * 1e15
let mux2_a1_y_ff = @c.xmux.cw8[capacitance] * 1e15
let mux2_s_vdd_ff = @c.xmux.cw9[capacitance] * 1e15
let mux2_s_vss_ff = @c.xmux.cw10[capacitance] * 1e15
let mux2_s_y_ff = @c.xmux.cw11[capacitance] * 1e15
let mux2_vdd_vss_ff = @c.xmux.cw12[capacitance] * 1e15
let mux2_vdd_y_ff = @c.xmux.cw13[capacitance] * 1e15
let mux2_vss_y_ff = @c.xmux.cw14[capacitance] * 1e15
print mux2_a0_a1_ff mux2_a0_s_ff mux2_a0_vdd_ff mux2_a0_vss_ff mux2_a0_y_ff mux2_a1_s_ff
print mux2_a1_vdd_ff mux2_a1_vss_ff mux2_a1_y_ff mux2_s_vdd_ff mux2_s_vss_ff mux2_s_y_ff
print mux2_vdd_vss_ff mux2_vdd_y_ff mux2_vss_y_ff

* every capacitor of ep_gdi_mux2a, named by the nodes it joins
let mux2a_a0_s_ff = @c.xmuxa.cw0[capacitance] * 1e15
let mux2a_a0_s_n_ff = @c.xmuxa.cw1[capacitance] * 1e15
let mux2a_a0_vdd_ff = @c.xmuxa.cw2[capacitance] * 1e15
let mux2a_a0_vss_ff = @c.xmuxa.cw3[capacitance] * 1e15
let mux2a_a0_y_ff = @c.xmuxa.cw4[capacitance] * 1e15
let mux2a_a1_s_ff = @c.xmuxa.cw5[capacitance] * 1e15
let mux2a_a1_s_n_ff = @c.xmuxa.cw6[capacitance] * 1e15
let mux2a_a1_vdd_ff = @c.xmuxa.cw7[capacitance] * 1e15
let mux2a_a1_vss_ff = @c.xmuxa.cw8[capacitance] * 1e15
let mux2a_a1_y_ff = @c.xmuxa.cw9[capacitance] * 1e15
let mux2a_s_s_n_ff = @c.xmuxa.cw10[capacitance] * 1e15
let mux2a_s_vdd_ff = @c.xmuxa.cw11[capacitance] * 1e15
let mux2a_s_vss_ff = @c.xmuxa.cw12[capacitance] * 1e15
let mux2a_s_y_ff = @c.xmuxa.cw13[capacitance] * 1e15
let mux2a_s_n_vdd_ff = @c.xmuxa.cw14[capacitance] * 1e15
let mux2a_s_n_vss_ff = @c.xmuxa.cw15[capacitance] * 1e15
let mux2a_s_n_y_ff = @c.xmuxa.cw16[capacitance] * 1e15
let mux2a_vdd_vss_ff = @c.xmuxa.cw17[capacitance] * 1e15
let mux2a_vdd_y_ff = @c.xmuxa.cw18[capacitance] * 1e15
let mux2a_vss_y_ff = @c.xmuxa.cw19[capacitance] * 1e15
print mux2a_a0_s_ff mux2a_a0_s_n_ff mux2a_a0_vdd_ff mux2a_a0_vss_ff mux2a_a0_y_ff mux2a_a1_s_ff
print mux2a_a1_s_n_ff mux2a_a1_vdd_ff mux2a_a1_vss_ff mux2a_a1_y_ff mux2a_s_s_n_ff mux2a_s_vdd_ff
print mux2a_s_vss_ff mux2a_s_y_ff mux2a_s_n_vdd_ff mux2a_s_n_vss_ff mux2a_s_n_y_ff mux2a_vdd_vss_ff
print mux2a_vdd_y_ff mux2a_vss_y_ff
.endc
.end
