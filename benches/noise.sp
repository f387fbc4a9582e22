Gyrat noise at the comparator input from the core, the DAC and the preamplifier, estimated by .noise
.include circuits/gyrat_lines.spice
* SUPPLY AND CONTROLS, SITE A SELECTED, STROBE LOW
vdda vdda 0 {vdd}
vlow low 0 0
rena vdda en 1k
rsela vdda sela 1k
vrefl reflsrc 0 0.254
rrefl reflsrc vrefl 1k
vrefh refhsrc 0 0.766
rrefh refhsrc vrefh 1k

* DAC CODE
* set in the control section to the code nearest VO1, each bit through 2 kohm like an up-shifter output
vd0 s0 0 0
vd1 s1 0 0
vd2 s2 0 0
vd3 s3 0 0
vd4 s4 0 0
vd5 s5 0 0
vd6 s6 0 0
vd7 s7 0 0
vd8 s8 0 0
vb0 sb0 0 {vdd}
vb1 sb1 0 {vdd}
vb2 sb2 0 {vdd}
vb3 sb3 0 {vdd}
vb4 sb4 0 {vdd}
vb5 sb5 0 {vdd}
vb6 sb6 0 {vdd}
vb7 sb7 0 {vdd}
vb8 sb8 0 {vdd}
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

* CORE AND SITES ON THEIR LINES
xcore vdda 0 en sela low low low sa sb sc sd vo1 vo2 vo2 vpb vpc gyrat_core
xlines sa sb sc sd 0 gyrat_lines

* DAC AND COMPARATOR
* vprobe refers the preamplifier's output noise to its VO1 input
xdac vrefl vrefh d0 d1 d2 d3 d4 d5 d6 d7 d8 d0b d1b d2b d3b d4b d5b d6b d7b d8b vdac 0 gyrat_dac
vprobe vo1 inp dc 0 ac 1
xcmp vdda 0 en vpb vpc inp vdac low low low outb gyrat_comparator

* The comparator's hold latch has a metastable solution, so the operating point is steered to outb high.
.nodeset v(xcmp.hold)=0 v(outb)={vdd}

.control
set num_threads=1

* the DAC code nearest VO1, so the preamplifier sits at its balanced gain
let nearest = -1
let vo1_level = -1
let step = 0
let vsupply = @vdda[dc]
let bit = 0
let weight = 1
let level = 0
op
let step = (v(vrefh) - v(vrefl)) / 512
let nearest = floor((v(vo1) - v(vrefl)) / step + 0.5)
if nearest < 0
  let nearest = 0
end
if nearest > 511
  let nearest = 511
end
let vo1_level = v(vo1)
destroy all
while bit < 9
  set name = $&bit
  let level = (floor(nearest / weight) - 2 * floor(nearest / (2 * weight))) * vsupply
  alter vd$name dc = level
  alter vb$name dc = vsupply - level
  let weight = 2 * weight
  let bit = bit + 1
end

* the preamplifier's output noise, bounded by its own bandwidth, over its gain at 1 kHz
ac lin 1 1k 1k
let gain = mag(v(xcmp.pre_p) - v(xcmp.pre_n))
set gain = "$&gain"

* one sweep, split at 1 kHz by a trapezoidal sum of the output density
noise v(xcmp.pre_p, xcmp.pre_n) vprobe dec 10 1m 1g
setplot noise1
let f = real(frequency)
let density = onoise_spectrum*onoise_spectrum
let count = length(f)
let index = 0
let low_sq = 0
let white_sq = 0
while index < count - 1
  let piece = (density[index] + density[index + 1])/2*(f[index + 1] - f[index])
  if f[index + 1] < 1001
    let low_sq = low_sq + piece
  else
    let white_sq = white_sq + piece
  end
  let index = index + 1
end
let low = sqrt(low_sq)/$gain*1e6
let white = sqrt(white_sq)/$gain*1e6
echo "noise_low_uv = $&low"
echo "noise_white_uv = $&white"
echo "preamp_gain = $gain"
echo "dac_code = $&nearest"
echo "vo1_v = $&vo1_level"
set wr_singlescale
set wr_vecnames=false
wrdata noise_spectrum.txt density

* each device's share of both bands, for the post script to split the site's from the rest
set filetype=ascii
noise v(xcmp.pre_p, xcmp.pre_n) vprobe dec 10 1m 1k 1000
setplot noise4
write noise_low.raw
noise v(xcmp.pre_p, xcmp.pre_n) vprobe dec 10 1k 1g 1000
setplot noise6
write noise_white.raw
.endc
.end
