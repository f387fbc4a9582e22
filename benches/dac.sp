gyrat_dac testbench
.include circuits/gyrat_lines.spice

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vreflow reflow 0 0.254
vrefhigh refhigh 0 0.766
rreflow reflow vrefl 1k
rrefhigh refhigh vrefh 1k

* CODE
* Each bit comes from a logic-level source through 1 kohm with 2 ns edges, as a sequencer output,
* and reaches the tree through its own up-shifter and 100 fF of gate line. The control section
* replaces the dc values for operating points and the pwl waves for each transient.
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

* COMPARATOR LOAD
* The comparator biased from the core with site A selected and enabled, inp at mid-scale. Its strobe
* comes through an up-shifter like the bits and fires at every latch instant of a run.
vlow low 0 0
rsela vdda sela 1k
xcore vdda 0 en sela low low low sa sb sc sd vo1 vo2 vo2 vpb vpc gyrat_core
xlines sa sb sc sd 0 gyrat_lines
vinp src_p 0 0.510
rinp src_p inp 50k
ven en_src 0 {vdd}
ren en_src en 1k
vstrobe strobe_src 0 dc 0 pwl(0 0 1 0)
rstrobe strobe_src strobe_in 1k
xshift_strobe vdda vddl 0 strobe_in strobe strobe_b gyrat_level_up
cw_strobe strobe 0 30f
vdither dither_src 0 0
rdither dither_src dither 1k
vquarter quarter_src 0 0
rquarter quarter_src dither_quarter 1k
xcomparator vdda 0 en vpb vpc inp vdac strobe dither dither_quarter outb gyrat_comparator

* The hold latch sits at its metastable point when set_b and reset_b are both high, which is where
* the operating point at ss, -40 C and 2.97 V lands without a hint.
.nodeset v(xcomparator.hold)={vdd} v(outb)=0

.option klu
.control
set num_threads=1

* Vectors made before the first analysis live in the const plot and survive destroy. A measure that
* fails leaves its name undefined, the test on it errors out as false, and the preset stands.
let vsupply = @vdda[dc]
let vlogic = @vddl[dc]
let fail = 0
let bit = 0
let weight = 1
let high_bit = 0
let code = 0
let previous = 0
let index = 0
let error = -1
let worst = 0
let tap = -1
let final = -1
let settle = -1
let last_low = -1
let last_high = 0
let reached = 0
let lsb = -1
let value = -1
let run = 1
let steps = 0
let point = 0
let edge = 0
let latch = 0
let stop = 0
let worst_latch = -1
let vo1_search = 0
let wrong = -1
let result = -1
let decided = -1
let expected = -1
let vo1_code = -1
let settled = 0 * vector(10)
let cache = 0 * vector(512) - 1
let wave = 0 * vector(38)
let strobe_wave = 0 * vector(74)
compose static_codes values 0 255 256 511

* Trial sequences. The first code of each is the previous conversion's, settled. The second is the
* search's first trial 256, set one clock cycle early, so it has 750 ns to the latch. Every later
* code is set at a rising edge and latched 250 ns later, at the falling edge.
compose run1 values 255 256 384 320 288 272 264 260 258 257
compose run2 values 250 256 128 192 224 240 248 252 254 255
compose run3 values 0 256 320
compose run4 values 511 256 192
let runs = 4
let start = 20n
let period = 500n

* STATIC ERROR
* Each code is compared with its ideal tap between the loaded vrefl and vrefh nodes. The loading of the
* 1 kohm reference taps by the string current is common to every code and printed apart as tap_error_lsb.
while index < 4
  let code = static_codes[index]
  let bit = 0
  let weight = 1
  while bit < 9
    set name = $&bit
    let high_bit = floor(code / weight) - 2 * floor(code / (2 * weight))
    alter vc$name dc = high_bit * vlogic
    let weight = 2 * weight
    let bit = bit + 1
  end
  op
  let error = -1
  let error = abs(v(vdac) - v(vrefl) - code * (v(vrefh) - v(vrefl)) / 512) / ((v(vrefh) - v(vrefl)) / 512)
  if index = 0
    let tap = (v(vrefl) - 0.254) / 1m
  end
  if code = 511
    let final = v(vdac)
  end
  if error >= 0
    let cache[code] = v(vdac)
    let lsb = (v(vrefh) - v(vrefl)) / 512
  end
  destroy all
  if error < 0
    echo "error: no operating point at code $&code"
    let fail = 1
    break
  end
  if error > worst
    let worst = error
  end
  let index = index + 1
end

* SETTLING
* Code 0 to 511 at 101 ns (mid edge). The output must stay within 0.25 LSB of its code 511 operating
* point from the settling time to the end of the run.
if fail = 0
  let bit = 0
  while bit < 9
    set name = $&bit
    alter vc$name dc = 0
    let wave = 0 * vector(38)
    let wave[2] = 100n
    let wave[4] = 102n
    let wave[5] = vlogic
    let point = 3
    while point < 19
      let wave[2 * point] = 600n + point * 1n
      let wave[2 * point + 1] = vlogic
      let point = point + 1
    end
    alter @vc{$name}[pwl] = wave
    let bit = bit + 1
  end
  let band = 0.25 * (0.512 / 512)
  let band_low = final - band
  let band_high = final + band
  tran 1n 600n
  meas tran end_value find v(vdac) at=600n
  meas tran crossing_low when v(vdac)=$&band_low cross=last
  let reached = 0
  if abs(end_value - final) < band
    let reached = 1
  end
  let last_low = crossing_low
  let last_high = 0
  if vecmax(v(vdac)) > band_high
    let last_high = 1
    meas tran crossing_high when v(vdac)=$&band_high cross=last
    let last_high = crossing_high
  end
  destroy all
  if reached = 0 | last_low < 101n
    echo "error: the output did not settle to 0.25 LSB within the run"
    let fail = 1
  end
  let settle = last_low - 101n
  if last_high > last_low
    let settle = last_high - 101n
  end
  if settle > 400n
    echo "error: an overshoot above the band was not timed"
    let fail = 1
  end
end

* ERROR AT THE LATCH
* Each code's settled output comes from its own operating point, with the reference taps loaded. The
* output is read at the falling clock edge at the up-shifter inputs, a few nanoseconds before the
* strobe's up-shifter fires the latch.
let run = 1
while run <= runs
  if fail = 1
    break
  end
  set run_name = run{$&run}
  let sequence = $run_name
  let steps = length(sequence)
  let settled = 0 * vector(10)

  * A code's operating point is solved once and kept for every later run that steps to it.
  let index = 0
  while index < steps
    let code = sequence[index]
    if cache[code] < 0
      let bit = 0
      let weight = 1
      while bit < 9
        set name = $&bit
        let high_bit = floor(code / weight) - 2 * floor(code / (2 * weight))
        alter vc$name dc = high_bit * vlogic
        let weight = 2 * weight
        let bit = bit + 1
      end
      op
      let value = -1
      let value = v(vdac)
      let lsb = (v(vrefh) - v(vrefl)) / 512
      destroy all
      if value < 0
        echo "error: no operating point at code $&code"
        let fail = 1
        break
      end
      let cache[code] = value
    end
    let settled[index] = cache[code]
    let index = index + 1
  end
  if fail = 1
    break
  end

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

  * The first run is the search of a VO1 half an LSB above code 256 plus a typical threshold
  * (0.3 mV, the offset and half the dither step), after a previous conversion at 255.
  if run = 1
    let vo1_search = settled[1] + 0.5 * lsb + 0.3m
    alter vinp dc = vo1_search
  end
  tran 1n $&stop
  let index = 1
  while index < steps
    let latch = start + period * index + 250n
    let value = -1
    let at_latch = -1
    meas tran at_latch find v(vdac) at=$&latch
    let value = at_latch
    if value < 0
      echo "error: no output at the latch instant of run $&run, step $&index"
      let fail = 1
      break
    end
    let error = (value - settled[index]) / lsb
    let previous = sequence[index - 1]
    let code = sequence[index]
    echo "step $&previous to $&code: $&error LSB at the latch"
    if abs(error) > worst_latch
      let worst_latch = abs(error)
    end
    let index = index + 1
  end

  * decisions of the search, read just before each next rising edge; outb low means VO1 above VDAC
  if run = 1 & fail = 0
    let wrong = 0
    let result = 0
    let index = 1
    while index < steps
      let latch = start + period * index + 480n
      let decided = -1
      let outb_at = -1
      meas tran outb_at find v(outb) at=$&latch
      if outb_at < 0.2 * vsupply
        let decided = 1
      end
      if outb_at > 0.8 * vsupply
        let decided = 0
      end
      let expected = 0
      if vo1_search - settled[index] > 0.3m
        let expected = 1
        let result = sequence[index]
      end
      let code = sequence[index]
      echo "search trial $&code: decision $&decided, expected $&expected"
      if decided <> expected
        let wrong = wrong + 1
      end
      let index = index + 1
    end
    let vo1_code = (vo1_search - settled[1]) / lsb + 256
    echo "search of VO1 at code $&vo1_code: result $&result"
    alter vinp dc = 0.510
  end
  destroy all
  let run = run + 1
end

* FIGURES
if fail = 0
  let settle_ns = settle * 1e9
  echo "dac_error_lsb = $&worst"
  echo "tap_error_lsb = $&tap"
  echo "dac_settle_ns = $&settle_ns"
  echo "latch_error_lsb = $&worst_latch"
  echo "wrong_decisions = $&wrong"
else
  echo "error: DAC measurement failed, no figures printed"
end
.endc
.end
