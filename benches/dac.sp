gyrat_dac testbench
.include circuits/gyrat_lines.spice

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vcore vcore 0 {vdd}
vreflow reflow 0 0.254
vrefhigh refhigh 0 0.766
rreflow reflow vrefl 1k
rrefhigh refhigh vrefh 1k

* CODE
* The dc values hold a static code for the operating points. In a transient every bit steps from code 0
* to code 511 over 2 ns at 100 ns, and reaches the tree through 2 kohm like an up-shifter output.
vd0 s0 0 dc 0 pwl(0 0 100n 0 102n {vdd})
vd1 s1 0 dc 0 pwl(0 0 100n 0 102n {vdd})
vd2 s2 0 dc 0 pwl(0 0 100n 0 102n {vdd})
vd3 s3 0 dc 0 pwl(0 0 100n 0 102n {vdd})
vd4 s4 0 dc 0 pwl(0 0 100n 0 102n {vdd})
vd5 s5 0 dc 0 pwl(0 0 100n 0 102n {vdd})
vd6 s6 0 dc 0 pwl(0 0 100n 0 102n {vdd})
vd7 s7 0 dc 0 pwl(0 0 100n 0 102n {vdd})
vd8 s8 0 dc 0 pwl(0 0 100n 0 102n {vdd})
vb0 sb0 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 102n 0)
vb1 sb1 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 102n 0)
vb2 sb2 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 102n 0)
vb3 sb3 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 102n 0)
vb4 sb4 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 102n 0)
vb5 sb5 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 102n 0)
vb6 sb6 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 102n 0)
vb7 sb7 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 102n 0)
vb8 sb8 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 102n 0)
rd0 s0 d0 2k
rd1 s1 d1 2k
rd2 s2 d2 2k
rd3 s3 d3 2k
rd4 s4 d4 2k
rd5 s5 d5 2k
rd6 s6 d6 2k
rd7 s7 d7 2k
rd8 s8 d8 2k
rb0 sb0 d0b 2k
rb1 sb1 d1b 2k
rb2 sb2 d2b 2k
rb3 sb3 d3b 2k
rb4 sb4 d4b 2k
rb5 sb5 d5b 2k
rb6 sb6 d6b 2k
rb7 sb7 d7b 2k
rb8 sb8 d8b 2k

xdac vrefl vrefh d0 d1 d2 d3 d4 d5 d6 d7 d8 d0b d1b d2b d3b d4b d5b d6b d7b d8b vdac 0 gyrat_dac

* COMPARATOR LOAD
* The comparator biased from the core with site A selected, enabled, strobe low and inp at mid-scale
vlow low 0 0
rsela vcore sela 1k
xcore vcore 0 en sela low low low sa sb sc sd vo1 vo2 vo2 vpb vpc gyrat_core
xlines sa sb sc sd 0 gyrat_lines
vinp src_p 0 0.510
rinp src_p inp 50k
ven en_src 0 {vdd}
ren en_src en 1k
vstrobe strobe_src 0 0
rstrobe strobe_src strobe 1k
vdither dither_src 0 0
rdither dither_src dither 1k
xcomparator vdda 0 en vpb vpc inp vdac strobe dither outb gyrat_comparator

.option klu
.control
set num_threads=1

* Vectors made before the first analysis live in the const plot and survive destroy. A measure that
* fails leaves its name undefined, the test on it errors out as false, and the preset stands.
let vsupply = @vdda[dc]
let fail = 0
let bit = 0
let weight = 1
let high_bit = 0
let codes = vector(4)
let codes[0] = 0
let codes[1] = 255
let codes[2] = 256
let codes[3] = 511
let index = 0
let code = 0
let error = -1
let worst = 0
let tap = -1
let final = -1
let settle = -1
let last_low = -1
let last_high = 0
let reached = 0

* STATIC ERROR
* Each code is compared with its ideal tap between the loaded vrefl and vrefh nodes. The loading of the
* 1 kohm reference taps by the string current is common to every code and printed apart as tap_error_lsb.
while index < 4
  let code = codes[index]
  let bit = 0
  let weight = 1
  while bit < 9
    set name = $&bit
    let high_bit = floor(code / weight) - 2 * floor(code / (2 * weight))
    alter vd$name dc = high_bit * vsupply
    alter vb$name dc = (1 - high_bit) * vsupply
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

* FIGURES
if fail = 0
  let settle_ns = settle * 1e9
  echo "dac_error_lsb = $&worst"
  echo "tap_error_lsb = $&tap"
  echo "dac_settle_ns = $&settle_ns"
else
  echo "error: DAC measurement failed, no figures printed"
end
.endc
.end
