* GDI AND energy drawn through its inputs
* ep_gdi_and2 after extraction, B held at VDD, A rising, 10 fF on Y.
* The deck is read through make study-gdi-energy, which fills in the kit path.
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "build/extracted/ep_gdi_and2.spice"
.temp 25
.param vdd = 3.3

vvdd vdd 0 {vdd}
vvss vss 0 0
vb b 0 {vdd}
va a 0 pwl(0 0 2n 0 2.1n {vdd})
xdut a b y vdd vss ep_gdi_and2
cload y 0 10f

.control
set num_threads = 1
tran 1p 12n
let pvdd = -v(vdd) * i(vvdd)
let pb = -v(b) * i(vb)
let pa = -v(a) * i(va)
meas tran ylow find v(y) at=1.9n
meas tran yhigh find v(y) at=11.9n
meas tran evdd integ pvdd from=1.9n to=11.9n
meas tran eb integ pb from=1.9n to=11.9n
meas tran ea integ pa from=1.9n to=11.9n

* measure A's delivered charge
* A real driver draws it from its own supply at VDD, which is how the
* library counts a rising input.
let ia = -i(va)
meas tran qa integ ia from=1.9n to=11.9n

let load_charge_fc = 10 * (yhigh - ylow)
let source_energy_fj = load_charge_fc * 3.3
let vdd_energy_fj = evdd * 1e15
let b_energy_fj = eb * 1e15
let a_energy_fj = ea * 1e15
let a_charge_fc = qa * 1e15
print ylow yhigh vdd_energy_fj b_energy_fj a_energy_fj a_charge_fc load_charge_fc source_energy_fj
.endc
.end
