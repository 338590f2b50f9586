Mode change of the 2/3 stage from a register clocked by FOUT
.include "@HEADER@"
.include "@NETLIST@"

* clock, load and phase
* CLK, its edges and the load on FOUT are those of the ratio deck. The
* register's clock is FOUT delayed by phase quarters of a clock period.
.param period = 5n slew = 0.5n load = 20f phase = 0 idle = 50n

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* clock
vclk clk 0 pulse(0 {vdd} {period / 2} {slew} {slew} {period / 2 - slew} {period})

* stage
xstage clk mc mcn fout vdd vss ep_div23_gdi
cload fout 0 {load}

* delayed copy of FOUT
* An ideal digital buffer between two bridges delays FOUT and loads no
* node. The bridges add about 0.25 ns, half of the ramp that they drive.
* A lossless line took many times as long here and stopped on a time
* step too small.
.model sense adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 1p fall_delay = 1p)
.model late d_buffer(rise_delay = {phase * period / 4} fall_delay = {phase * period / 4})
.model drive dac_bridge(out_low = 0 out_high = {vdd} t_rise = {slew} t_fall = {slew})
asense [fout] [sensed] sense
alate sensed delayed late
adrive [delayed] [tap] drive

* register data, high for the idle time
* CLK rises half a period after each multiple of its period, and the
* idle time is a whole number of periods. D falls the
* register's delay after it, so about half a clock period away from the
* register's clock edges.
vmode mode 0 pwl(0 {vdd} {idle + phase * period / 4} {vdd} {idle + phase * period / 4 + slew} 0)

* register driving MC and MC_N
xregister tap mode mc mcn vdd vss ep_tspc_dff

.control
foreach frequency @FREQUENCIES@
  foreach quarter 0 1 2 3
    echo switch run at $frequency Hz, phase $quarter

    * set the clock period, the delay and the idle time of @IDLE@ periods
    let cycle = 1 / $frequency
    let hold = @IDLE@ * cycle
    alterparam period = $&cycle
    alterparam phase = $quarter
    alterparam idle = $&hold
    reset

    * run past the switch
    * MC falls within 2 periods after the idle time, and 45 periods then
    * hold the period of the switch and at least 13 rising FOUT edges.
    let step = cycle / 10
    let stop = hold + 45 * cycle
    tran $&step $&stop

    * write the waveforms for the bench script
    wrdata switch_{$frequency}_{$quarter}.txt v(clk) v(fout) v(mc)
  end
end
.endc
.end
