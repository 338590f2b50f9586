Division ratio of the two-stage chain
.include "@HEADER@"
.include "@NETLIST@"

* clock, load and mode
* CLK edges and the load on FOUT are those of the stage's ratio deck.
* MC0 and MC1 are levels, each with its complement.
.param period = 20n slew = 0.5n load = 20f mode0 = 0 mode1 = 0

* supplies and mode levels
vvdd vdd 0 {vdd}
vvss vss 0 0
vmc0 mc0 0 {mode0 * vdd}
vmc0n mc0n 0 {(1 - mode0) * vdd}
vmc1 mc1 0 {mode1 * vdd}
vmc1n mc1n 0 {(1 - mode1) * vdd}

* clock
vclk clk 0 pulse(0 {vdd} {period / 2} {slew} {slew} {period / 2 - slew} {period})

* chain
xchain clk mc0 mc0n mc1 mc1n fout vdd vss ep_div23x2
cload fout 0 {load}

.control
foreach frequency @FREQUENCIES@
  foreach first 0 1
    foreach second 0 1
      echo chain run at $frequency Hz, MC0 = $first, MC1 = $second

      * set the clock period and the mode
      let cycle = 1 / $frequency
      alterparam period = $&cycle
      alterparam mode0 = $first
      alterparam mode1 = $second
      reset

      * run past the settling
      * The chain settles from its operating point for @SETTLE@ input
      * periods, and @COUNTED@ output periods more at the mode's ratio hold
      * at least @LEAST@ whole output periods after it.
      let ratio = (3 - $first) * (3 - $second)
      let step = cycle / 10
      let stop = (@SETTLE@ + @COUNTED@ * ratio) * cycle
      tran $&step $&stop

      * write the waveforms for the bench script
      wrdata chain_{$frequency}_{$first}{$second}.txt v(clk) v(fout)
    end
  end
end
.endc
.end
