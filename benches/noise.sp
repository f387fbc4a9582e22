Gyrat noise at the comparator input from the core, the DAC and the preamplifier, estimated by .noise
.include circuits/gyrat_lines.spice
* SUPPLY AND CONTROLS, SITE A SELECTED, DAC AT CODE 256, STROBE LOW
vdda vdda 0 {vdd}
vlow low 0 0
rena vdda en 1k
rsela vdda sela 1k
rhigh vdda high 1k
vrefl reflsrc 0 0.35
rrefl reflsrc vrefl 1k
vrefh refhsrc 0 0.862
rrefh refhsrc vrefh 1k

* CORE AND SITES ON THEIR LINES
xcore vdda 0 en sela low low low sa sb sc sd vo1 vo2 vo2 vpb vpc gyrat_core
xlines sa sb sc sd 0 gyrat_lines

* DAC AND COMPARATOR
* vprobe refers the preamplifier's output noise to its VO1 input
xdac vrefl vrefh low low low low low low low low high high high high high high high high high low
+ vdac 0 gyrat_dac
vprobe vo1 inp dc 0 ac 1
xcmp vdda 0 en vpb vpc inp vdac low low outb gyrat_comparator

.control
set num_threads=1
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
.endc
.end
