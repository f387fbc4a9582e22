gyrat_comparator testbench
.include circuits/gyrat_lines.spice

* SUPPLIES
* The core has its own source, so comparator_current_ua counts the comparator alone.
vdda vdda 0 {vdd}
vcore vcore 0 {vdd}
vddl vddl 0 {vddl}

* CORE AS THE BIAS, SITE A SELECTED
vlow low 0 0
rsela vcore sela 1k
xcore vcore 0 en sela low low low sa sb sc sd vo1 vo2 vo2 vpb vpc gyrat_core
xlines sa sb sc sd 0 gyrat_lines

* INPUTS
* cm and diff set the input levels, cm at the centre of the 0.254 to 0.766 V reference window. kick adds
* a step to inp that ends at 600 ns, and toggle adds a square wave that flips sign every strobe period.
vcm cm 0 0.510
vdiff diff 0 0
vkick kick 0 0
vtoggle toggle 0 0
vsquare square 0 pulse(-1 1 0 2n 2n 498n 1u)
binp src_p 0 v = v(cm) + v(diff)/2 + v(kick)*pwl(time, 0, 1, 600n, 1, 610n, 0) + v(toggle)*v(square)
binn src_n 0 v = v(cm) - v(diff)/2
rinp src_p inp 50k
rinn src_n inn 100k
cinn inn 0 20f  ; DAC tree and route

* CONTROLS
ven en_src 0 {vdd}
ren en_src en 1k
vstrobe strobe_src 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
rstrobe strobe_src strobe 1k
vdither dither_src 0 0
rdither dither_src dither 1k

* DEVICE AND LOAD
.option noinit
xdut vdda 0 en vpb vpc inp inn strobe dither outb gyrat_comparator
xdown_n decision outb 0 0 sg13_hv_nmos w=1u l=0.45u
xdown_p decision outb vddl vddl sg13_hv_pmos w=2u l=0.45u

* The hold latch has a metastable solution, so the operating point of every transient is steered to outb high.
.nodeset v(xdut.hold)=0 v(outb)={vdd}

.control
set num_threads=1

* Every vector the loops keep is made here, before the first run, so it lives in the const plot and
* survives destroy. A measure that fails leaves its name undefined in the run's plot, the test on it
* errors out as false, and the result keeps its failing preset.
let vsupply = @vdda[dc]
let fail = 0
let decided = -1
let trial = 0
let low = 0
let high = 0
let step = 0
let valid = 0
let attempt = 0
let dith = 0
let thresholds = vector(2)
let polarity = 0
let delay = -1
let decision_worst = 0
let opposite = 0
let works = vector(2)
let index = 0
let correct = 0
let supply = -1

* THRESHOLD SEARCH
* Bisection on inp - inn at 0.510 V common mode. Each trial is one transient, judged on its second
* decision so the first one sets a known history. decided is 1 when outb says inp is above inn, 0 when
* below, and -1 for a level that is neither. Within tens of microvolts of the threshold the latch can
* stop the transient with a timestep failure, so such a trial is retried at 30 % and then 70 % of the
* bracket before the search gives up.
while dith < 2
  alter vdither dc = dith * vsupply
  let low = -0.02
  let high = 0.02
  let step = 0
  let valid = 1
  while step < 13
    if step = 0
      let trial = low
    else
      if step = 1
        let trial = high
      else
        let trial = (low + high) / 2
      end
    end
    let attempt = 0
    let decided = -1
    while attempt < 3 & decided < 0
      if attempt = 1 & step > 1
        let trial = low + 0.3 * (high - low)
      end
      if attempt = 2 & step > 1
        let trial = low + 0.7 * (high - low)
      end
      alter vdiff dc = trial
      tran 0.5n 1.1u
      meas tran second find v(outb) at=1.1u
      if second < 0.2 * vsupply
        let decided = 1
      end
      if second > 0.8 * vsupply
        let decided = 0
      end
      destroy all
      let attempt = attempt + 1
    end
    if decided < 0
      echo "error: no clean decision at diff = $&trial"
      let valid = 0
      break
    end
    if step = 0 & decided = 1
      echo "error: the search range does not bracket the threshold at its low end"
      let valid = 0
      break
    end
    if step = 1 & decided = 0
      echo "error: the search range does not bracket the threshold at its high end"
      let valid = 0
      break
    end
    if step > 1 & decided = 1
      let high = trial
    end
    if step > 1 & decided = 0
      let low = trial
    end
    let step = step + 1
  end
  if valid = 0
    let fail = 1
    break
  end
  let thresholds[dith] = (low + high) / 2
  let dith = dith + 1
end
alter vdither dc = 0

* DECISION TIME
* A 20 mV kick forces the first decision the other way, then the input sits 1 mV past the threshold
* for the second decision at 750 ns.
let polarity = 1
while polarity > -2 & fail = 0
  alter vdiff dc = thresholds[0] + polarity * 1m
  alter vkick dc = -polarity * 20m
  tran 0.2n 1.1u
  if polarity > 0
    meas tran measured trig v(strobe) val=$&vsupply/2 rise=2 targ v(outb) val=$&vsupply/2 fall=1
  else
    meas tran measured trig v(strobe) val=$&vsupply/2 rise=2 targ v(outb) val=$&vsupply/2 rise=1
  end
  meas tran before find v(outb) at=600n
  let delay = -1
  let delay = measured
  let opposite = 0
  if polarity > 0 & before > 0.8 * vsupply
    let opposite = 1
  end
  if polarity < 0 & before < 0.2 * vsupply
    let opposite = 1
  end
  destroy all
  if opposite = 0
    echo "error: the kick did not set the opposite decision first"
    let fail = 1
  end
  if delay <= 0 | delay > 250n
    echo "error: no decision within the strobe for polarity $&polarity"
    let fail = 1
  end
  if delay > decision_worst
    let decision_worst = delay
  end
  let polarity = polarity - 2
end
alter vkick dc = 0

* COMMON-MODE RANGE
* A correct decision for 2 mV either side of the threshold found at 0.510 V
let index = 0
while index < 2 & fail = 0
  if index = 0
    alter vcm dc = 0.15
  else
    alter vcm dc = 0.9
  end
  let correct = 1
  let polarity = 1
  while polarity > -2
    alter vdiff dc = thresholds[0] + polarity * 2m
    tran 1n 1.1u
    meas tran first find v(outb) at=600n
    meas tran second find v(outb) at=1.1u
    let decided = -1
    if first < 0.2 * vsupply & second < 0.2 * vsupply
      let decided = 1
    end
    if first > 0.8 * vsupply & second > 0.8 * vsupply
      let decided = 0
    end
    destroy all
    if polarity > 0 & decided <> 1
      let correct = 0
    end
    if polarity < 0 & decided <> 0
      let correct = 0
    end
    let polarity = polarity - 2
  end
  let works[index] = correct
  let index = index + 1
end
alter vcm dc = 0.510

* SUPPLY CURRENT
* Average over eight strobe periods with the decision flipping every period
if fail = 0
  alter vdiff dc = thresholds[0]
  alter vtoggle dc = 5m
  tran 1n 5u
  meas tran measured avg i(vdda) from=1u to=5u
  meas tran flip1 find v(outb) at=1.2u
  meas tran flip2 find v(outb) at=1.7u
  let supply = -1
  if abs(flip1 - flip2) > 0.8 * vsupply
    let supply = -measured
  end
  destroy all
  alter vtoggle dc = 0
  if supply <= 0
    echo "error: supply current not measured with the decision flipping"
    let fail = 1
  end
end

* FIGURES
if fail = 0
  let offset = abs(thresholds[0] + thresholds[1]) / 2 * 1e3
  let offset_signed = (thresholds[0] + thresholds[1]) / 2 * 1e3
  let dither = (thresholds[0] - thresholds[1]) / 1m
  let decision = decision_worst * 1e9
  let supply_micro = supply * 1e6
  let works_low = works[0]
  let works_high = works[1]
  echo "offset_mv = $&offset"
  echo "offset_signed_mv = $&offset_signed"
  echo "dither_lsb = $&dither"
  echo "decision_ns = $&decision"
  echo "works_015 = $&works_low"
  echo "works_090 = $&works_high"
  echo "comparator_current_ua = $&supply_micro"
else
  echo "error: comparator measurement failed, no figures printed"
end
.endc
.end
