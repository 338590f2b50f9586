GDI AND levels 1 ns after A switches
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @SECTION@
.include "@ROOT@/cells/ep_gdi_and2.spice"
.temp @TEMP@

.param vdd = @VDD@ slew = 0.1n
.csparam slew = {slew}

* supplies and inputs
* B stays high. Each AND starts from its operating point, so Y leaves its
* settled level when A of one AND rises and A of the other falls at 1 ns.
vvdd vdd 0 {vdd}
vvss vss 0 0
vb b 0 {vdd}
va_rise a_rise 0 pulse(0 {vdd} 1n {slew} {slew} 10n 20n)
va_fall a_fall 0 pulse({vdd} 0 1n {slew} {slew} 10n 20n)

* ANDs of W 1 um and L 0.5 um with 5 fF on Y
xrise a_rise b y_rise vdd vss ep_gdi_and2
xfall a_fall b y_fall vdd vss ep_gdi_and2
cy_rise y_rise 0 5f
cy_fall y_fall 0 5f

.control
set num_threads = 1
tran 1p 3n

* read Y 1 ns after A crosses 50 %
let read = 2n + slew / 2
meas tran high find v(y_rise) at=$&read
meas tran low find v(y_fall) at=$&read
let and_low_v = low
let and_high_v = high
print and_low_v and_high_v
.endc
.end
