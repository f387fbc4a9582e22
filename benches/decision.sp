Gyrat decision at the latch after the worst trial steps, with the core driving VO1 and the DAC driving vdac
.include circuits/gyrat_lines.spice

* SUPPLIES AND REFERENCE TAPS
* Both taps ride on vshift, which the control section moves so that a chosen code's threshold
* lies 0.1 LSB either side of VO1; VO1 itself stays where the core puts it.
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vshift shift 0 0
vreflow reflow shift 0.254
vrefhigh refhigh shift 0.766
rreflow reflow vrefl 1k
rrefhigh refhigh vrefh 1k

* CODE
* Each bit comes from a logic-level source through 1 kohm with 2 ns edges, as a sequencer output,
* and reaches the tree through its own up-shifter and 100 fF of gate line.
vc0 c0src 0 dc 0 pwl(0 0 1 0)
vc1 c1src 0 dc 0 pwl(0 0 1 0)
vc2 c2src 0 dc 0 pwl(0 0 1 0)
vc3 c3src 0 dc 0 pwl(0 0 1 0)
vc4 c4src 0 dc 0 pwl(0 0 1 0)
vc5 c5src 0 dc 0 pwl(0 0 1 0)
vc6 c6src 0 dc 0 pwl(0 0 1 0)
vc7 c7src 0 dc 0 pwl(0 0 1 0)
vc8 c8src 0 dc 0 pwl(0 0 1 0)
rc0 c0src c0 1k
rc1 c1src c1 1k
rc2 c2src c2 1k
rc3 c3src c3 1k
rc4 c4src c4 1k
rc5 c5src c5 1k
rc6 c6src c6 1k
rc7 c7src c7 1k
rc8 c8src c8 1k
xshift0 vdda vddl 0 c0 d0 d0b gyrat_level_up
xshift1 vdda vddl 0 c1 d1 d1b gyrat_level_up
xshift2 vdda vddl 0 c2 d2 d2b gyrat_level_up
xshift3 vdda vddl 0 c3 d3 d3b gyrat_level_up
xshift4 vdda vddl 0 c4 d4 d4b gyrat_level_up
xshift5 vdda vddl 0 c5 d5 d5b gyrat_level_up
xshift6 vdda vddl 0 c6 d6 d6b gyrat_level_up
xshift7 vdda vddl 0 c7 d7 d7b gyrat_level_up
xshift8 vdda vddl 0 c8 d8 d8b gyrat_level_up
cw_d0 d0 0 100f
cw_d0b d0b 0 100f
cw_d1 d1 0 100f
cw_d1b d1b 0 100f
cw_d2 d2 0 100f
cw_d2b d2b 0 100f
cw_d3 d3 0 100f
cw_d3b d3b 0 100f
cw_d4 d4 0 100f
cw_d4b d4b 0 100f
cw_d5 d5 0 100f
cw_d5b d5b 0 100f
cw_d6 d6 0 100f
cw_d6b d6b 0 100f
cw_d7 d7 0 100f
cw_d7b d7b 0 100f
cw_d8 d8 0 100f
cw_d8b d8b 0 100f
xdac vrefl vrefh d0 d1 d2 d3 d4 d5 d6 d7 d8 d0b d1b d2b d3b d4b d5b d6b d7b d8b vdac 0 gyrat_dac

* CORE AND SITE A DRIVING VO1, ENABLED, 1 KOHM SOURCES
vlow low 0 0
rsela vdda sela 1k
ven en_src 0 {vdd}
ren en_src en 1k
xcore vdda 0 en sela low low low sa sb sc sd vo1 vo2 vo2 vpb vpc gyrat_core
xlines sa sb sc sd 0 gyrat_lines

* COMPARATOR BETWEEN VO1 AND VDAC, BIASED FROM THE CORE
* Its strobe comes through an up-shifter like the bits and fires at every latch instant of a run;
* its output drives the down-shifter as in the whole circuit.
vstrobe strobe_src 0 dc 0 pwl(0 0 1 0)
rstrobe strobe_src strobe_in 1k
xshift_strobe vdda vddl 0 strobe_in strobe strobe_b gyrat_level_up
cw_strobe strobe 0 30f
vdither dither_src 0 0
rdither dither_src dither 1k
rquarter dither_src dither_quarter 1k
xcomparator vdda 0 en vpb vpc vo1 vdac strobe dither dither_quarter outb gyrat_comparator
xdown vddl 0 outb decision gyrat_level_down

* The hold latch sits at its metastable point when set_b and reset_b are both high, which is where
* the operating point at ss, -40 C and 2.97 V lands without a hint.
.nodeset v(xcomparator.hold)={vdd} v(outb)=0

.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false

* Vectors made before the first analysis live in the const plot and survive destroy.
let vsupply = @vdda[dc]
let vlogic = @vddl[dc]
let fail = 0
let bit = 0
let weight = 1
let high_bit = 0
let code = 0
let previous = 0
let index = 0
let point = 0
let edge = 0
let latch = 0
let stop = 0
let steps = 0
let run = 1
let vo1_op = -1
let centre = 0
let crossing = -1
let gain = 0
let vin_threshold = 0
let target = 0
let shift = 0
let side = 0
let level = 0
let wave = 0 * vector(38)
let strobe_wave = 0 * vector(74)
let shift_plus = 0 * vector(3)
let shift_minus = 0 * vector(3)
let shift_per_vin = 0 * vector(3)
let shift_at_threshold = 0 * vector(3)
let chain_threshold = 0 * vector(3)
let lsb_of = 0 * vector(3)
let latch_offset = 0
let step = 0
let outb_at = -1

* THRESHOLD CODES AND RUNS
* The code of each run's last trial is its threshold code, and VO1 lies 0.1 LSB above (side 1) or
* below (side 0) that code's threshold. The first code of each run is the previous conversion's,
* settled. The second is the search's first trial 256, set one clock cycle early, so it has 750 ns to
* the latch. Every later code is set at a rising edge and latched 250 ns later, at the falling edge.
* Runs 1 to 3 are the preset first trial from either end of the scale and the mid-scale carry, runs 4
* and 5 the 128 LSB step to 384, runs 6 and 7 the 64 LSB step down to 320.
compose thresholds values 256 384 320
compose run1 values 0 256
compose run2 values 511 256
compose run3 values 255 256
compose run4 values 384 256 384
compose run5 values 384 256 384
compose run6 values 320 256 384 320
compose run7 values 320 256 384 320
compose sides values 1 0 1 1 0 1 0
let runs = 7
let start = 20n
let period = 500n

* VO1 FROM THE CORE
alter vc8 dc = vlogic
op
let vo1_op = v(vo1)
destroy all
if vo1_op < 0.254 | vo1_op > 0.766
  echo "error: VO1 at $&vo1_op V is outside the DAC window"
  let fail = 1
end

* THRESHOLDS
* For each threshold code, both taps are swept together over 12 mV around the shift that puts the
* code's unloaded tap on VO1. The preamplifier chain's settled output (latch_p - latch_n, the latch's
* input) crosses zero at the chain's threshold in vin = VO1 - vdac. The sweep is written for the
* measurement, and the shift is kept as a line in vin around that threshold.
let index = 0
while index < 3
  if fail = 1
    break
  end
  let code = thresholds[index]
  let bit = 0
  let weight = 1
  while bit < 9
    set name = $&bit
    let high_bit = floor(code / weight) - 2 * floor(code / (2 * weight))
    alter vc$name dc = high_bit * vlogic
    let weight = 2 * weight
    let bit = bit + 1
  end
  let centre = vo1_op - 0.254 - code * 1m
  let low_end = centre - 6m
  let high_end = centre + 6m
  dc vshift $&low_end $&high_end 0.25m
  let vin = v(vo1) - v(vdac)
  let vd = v(xcomparator.latch_p) - v(xcomparator.latch_n)
  let swept = v(shift)
  let crossing = -1
  let point = 0
  while point < length(vd) - 1
    if vd[point] * vd[point + 1] <= 0
      let crossing = point
      break
    end
    let point = point + 1
  end
  if crossing < 0
    echo "error: the preamplifier's output does not cross zero within the sweep at code $&code"
    let fail = 1
    break
  end
  let gain = (vd[crossing + 1] - vd[crossing]) / (vin[crossing + 1] - vin[crossing])
  let vin_threshold = vin[crossing] - vd[crossing] / gain
  let shift_per_vin[index] = (swept[length(swept) - 1] - swept[0]) / (vin[length(vin) - 1] - vin[0])
  let shift_at_threshold[index] = swept[crossing] + (vin_threshold - vin[crossing]) * shift_per_vin[index]
  let chain_threshold[index] = vin_threshold
  let lsb_of[index] = (v(vrefh)[crossing] - v(vrefl)[crossing]) / 512
  echo "decision threshold: code $&code, vin $&vin_threshold V, chain gain $&gain"
  set label = $&code
  wrdata decision_sweep_{$label}.txt v(vo1) v(vdac) v(xcomparator.latch_p) v(xcomparator.latch_n) v(vrefl) v(vrefh)
  destroy all
  let index = index + 1
end

* LATCH OFFSET
* The latch adds its own offset to the chain's threshold. It is found by bisection at code 256, each
* step a single strobe from the operating point read 250 ns after it, as in the runs and with their
* 1 ns step, and VO1's common mode is the same at every code.
if fail = 0
  let code = 256
  let bit = 0
  let weight = 1
  while bit < 9
    set name = $&bit
    let high_bit = floor(code / weight) - 2 * floor(code / (2 * weight))
    alter vc$name dc = high_bit * vlogic
    let wave = 0 * vector(4)
    let wave[1] = high_bit * vlogic
    let wave[2] = 1
    let wave[3] = high_bit * vlogic
    alter @vc{$name}[pwl] = wave
    let weight = 2 * weight
    let bit = bit + 1
  end
  let strobe_wave = 0 * vector(6)
  let strobe_wave[2] = 20n
  let strobe_wave[4] = 22n
  let strobe_wave[5] = vlogic
  alter @vstrobe[pwl] = strobe_wave
  let low_end = chain_threshold[0] - 2m
  let high_end = chain_threshold[0] + 2m
  let step = 0
  while step < 9
    let target = (low_end + high_end) / 2
    let shift = shift_at_threshold[0] + (target - chain_threshold[0]) * shift_per_vin[0]
    alter vshift dc = shift
    tran 1n 270n
    let outb_at = -1
    let outb_at = v(outb)[length(v(outb)) - 1]
    destroy all
    if outb_at < -0.5
      echo "error: no decision in the latch offset's step $&step"
      let fail = 1
      break
    end
    if outb_at < 0.5 * vsupply
      let high_end = target
    else
      let low_end = target
    end
    let step = step + 1
  end
  let latch_offset = (low_end + high_end) / 2 - chain_threshold[0]
  echo decision latch offset $&latch_offset
  let index = 0
  while index < 3
    let target = chain_threshold[index] + latch_offset + 0.1 * lsb_of[index]
    let shift_plus[index] = shift_at_threshold[index] + (target - chain_threshold[index]) * shift_per_vin[index]
    let target = chain_threshold[index] + latch_offset - 0.1 * lsb_of[index]
    let shift_minus[index] = shift_at_threshold[index] + (target - chain_threshold[index]) * shift_per_vin[index]
    let index = index + 1
  end
end

* RUNS
* ngspice's default truncation test: with the system bench's looser one (xtrtol 7, chgtol 0.1 pC) a
* run stopped with too small a time step at a latch decision at ss_cold.
let run = 1
while run <= runs
  if fail = 1
    break
  end
  set run_name = run{$&run}
  let sequence = $run_name
  let steps = length(sequence)
  let code = sequence[steps - 1]
  let index = 0
  while thresholds[index] <> code
    let index = index + 1
  end
  let shift = shift_minus[index]
  if sides[run - 1] > 0
    let shift = shift_plus[index]
  end
  alter vshift dc = shift

  * bit waves, each code change a 2 ns edge; points past the run's end pad the fixed-length vector.
  * The run ends 490 ns after the last trial's rising edge, so that the last decision is read too.
  let stop = start + period * (steps - 1) + 490n
  let bit = 0
  let weight = 1
  while bit < 9
    set name = $&bit
    let previous = floor(sequence[0] / weight) - 2 * floor(sequence[0] / (2 * weight))
    let wave = 0 * vector(38)
    let wave[1] = previous * vlogic
    let point = 1
    let index = 1
    while index < 10
      let edge = stop + index * 10n
      let high_bit = previous
      if index < steps
        let high_bit = floor(sequence[index] / weight) - 2 * floor(sequence[index] / (2 * weight))
        let edge = start
        if index > 1
          let edge = start + period * index
        end
      end
      let wave[2 * point] = edge
      let wave[2 * point + 1] = previous * vlogic
      let wave[2 * point + 2] = edge + 2n
      let wave[2 * point + 3] = high_bit * vlogic
      let previous = high_bit
      let point = point + 2
      let index = index + 1
    end
    alter vc$name dc = wave[1]
    alter @vc{$name}[pwl] = wave
    let weight = 2 * weight
    let bit = bit + 1
  end

  * strobe high from each latch instant to the next rising edge
  let strobe_wave = 0 * vector(74)
  let point = 1
  let index = 1
  while index < 10
    let latch = stop + index * 300n
    if index < steps
      let latch = start + period * index + 250n
    end
    let strobe_wave[2 * point] = latch
    let strobe_wave[2 * point + 2] = latch + 2n
    let strobe_wave[2 * point + 3] = vlogic
    let strobe_wave[2 * point + 4] = latch + 250n
    let strobe_wave[2 * point + 5] = vlogic
    let strobe_wave[2 * point + 6] = latch + 252n
    let point = point + 4
    let index = index + 1
  end
  alter @vstrobe[pwl] = strobe_wave

  let side = sides[run - 1]
  echo decision run $&run: threshold $&code above $&side shift $&shift vdd $&vsupply codes $&sequence
  tran 1n $&stop
  let level = vecmax(time)
  if level < stop - 1n
    echo "error: run $&run stopped at $&level s"
    let fail = 1
    break
  end
  set label = $&run
  wrdata decision_run{$label}.txt v(vo1) v(vdac) v(xcomparator.latch_p) v(xcomparator.latch_n) v(outb)
  destroy all
  let run = run + 1
end
if fail = 1
  echo "error: decision measurement failed"
  quit 1
end
.endc
.end
