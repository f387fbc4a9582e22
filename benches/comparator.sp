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
* settle switches in a sequence of DAC steps on inn, each 7 ns after a strobe falls, as a trial code
* reaches the tree about 243 ns before the latch fires: from 128 mV above and below, and from 64 mV
* above and below, each to 0.1 mV past the threshold on the other side.
vcm cm 0 0.510
vdiff diff 0 0
vkick kick 0 0
vtoggle toggle 0 0
vsettle settle 0 0
vsquare square 0 pulse(-1 1 0 2n 2n 498n 1u)
vsequence sequence 0 pwl(0 128m 507n 128m 509n -0.1m 1007n -0.1m 1009n -128m 1507n -128m 1509n 0.1m
+ 2007n 0.1m 2009n 64m 2507n 64m 2509n -0.1m 3007n -0.1m 3009n -64m 3507n -64m 3509n 0.1m)
binp src_p 0 v = v(cm) + v(diff)/2 + v(kick)*pwl(time, 0, 1, 600n, 1, 610n, 0) + v(toggle)*v(square)
binn src_n 0 v = v(cm) - v(diff)/2 + v(settle)*v(sequence)
rinp src_p inp 50k
rinn src_n inn 140k  ; the DAC near mid-scale
cinn inn 0 20f  ; DAC tree and route

* CONTROLS
ven en_src 0 {vdd}
ren en_src en 1k
vstrobe strobe_src 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
rstrobe strobe_src strobe 1k
vdither dither_src 0 0
rdither dither_src dither 1k
vquarter quarter_src 0 0
rquarter quarter_src dither_quarter 1k

* DEVICE AND LOAD
.option noinit
xdut vdda 0 en vpb vpc inp inn strobe dither dither_quarter outb gyrat_comparator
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
let level = 0
let dith = 0
let count = 0
let above = 0
let below = 0
let thresholds = vector(4)
let polarity = 0
let delay = -1
let decision_worst = 0
let opposite = 0
let works = vector(2)
let index = 0
let correct = 0
let supply = -1
let settled = vector(2)
let gain = 0
let residue = vector(4)
let residue_worst = -1
let wrong = -1
let case = 0
let latch_time = 0
let read_time = 0
let expected = 0

* THRESHOLD SEARCH
* Bisection on inp - inn at 0.510 V common mode, one threshold for each dither level, level = 2 * dither
* + dither_quarter. Level 0 is searched over 20 mV either side of zero in 11 trials, and every other level
* from 1.25 mV below to 0.25 mV above level 0's threshold in 6 trials. Each trial is one transient,
* judged on its second decision so the first one sets a known history. decided is 1 when outb says inp
* is above inn, 0 when below, and -1 for a level that is neither. A search that never decides both ways
* has not bracketed its threshold and fails. Within tens of microvolts of the threshold the latch can
* stop the transient with a timestep failure, so such a trial is retried at 30 % and then 70 % of the
* bracket before the search gives up.
while level < 4
  let dith = floor(level / 2)
  alter vdither dc = dith * vsupply
  alter vquarter dc = (level - 2 * dith) * vsupply
  if level = 0
    let low = -0.02
    let high = 0.02
    let count = 11
  else
    let low = thresholds[0] - 1.25e-3
    let high = thresholds[0] + 0.25e-3
    let count = 6
  end
  let above = 0
  let below = 0
  let step = 0
  let valid = 1
  while step < count
    let trial = (low + high) / 2
    let attempt = 0
    let decided = -1
    while attempt < 3 & decided < 0
      if attempt = 1
        let trial = low + 0.3 * (high - low)
      end
      if attempt = 2
        let trial = low + 0.7 * (high - low)
      end
      alter vdiff dc = trial
      tran 0.5n 0.85u
      meas tran second find v(outb) at=0.85u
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
    if decided = 1
      let high = trial
      let above = 1
    end
    if decided = 0
      let low = trial
      let below = 1
    end
    let step = step + 1
  end
  if valid = 1 & (above = 0 | below = 0)
    echo "error: the search for level $&level did not bracket its threshold"
    let valid = 0
  end
  if valid = 0
    let fail = 1
    break
  end
  let thresholds[level] = (low + high) / 2
  let level = level + 1
end
alter vdither dc = 0
alter vquarter dc = 0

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

* PREAMPLIFIER SETTLING AT THE DECISION
* The latch inputs' settled difference 0.1 mV either side of the level-0 threshold comes from two
* operating points, which also give the gain from the input. The sequence then steps inn from 128 and
* 64 mV away to 0.1 mV past the threshold on the other side, and at each latch instant (the strobe's
* rising edge, 244 ns after the step) the latch inputs' difference against its settled value is
* referred to the input. Each decision before a step must go the far way and each after it the near way.
if fail = 0
  alter vdiff dc = thresholds[0] + 0.1e-3
  op
  let settled[0] = v(xdut.latch_p) - v(xdut.latch_n)
  destroy all
  alter vdiff dc = thresholds[0] - 0.1e-3
  op
  let settled[1] = v(xdut.latch_p) - v(xdut.latch_n)
  destroy all
  let gain = (settled[0] - settled[1]) / 0.2e-3
  alter vdiff dc = thresholds[0]
  alter vsettle dc = 1
  tran 0.5n 4u
  let wrong = 0
  let case = 0
  while case < 4
    let latch_time = 751e-9 + case * 1e-6
    let read_time = latch_time + 240e-9
    meas tran latch_p find v(xdut.latch_p) at=$&latch_time
    meas tran latch_n find v(xdut.latch_n) at=$&latch_time
    meas tran near find v(outb) at=$&read_time
    let read_time = read_time - 500e-9
    meas tran far find v(outb) at=$&read_time
    let expected = case - 2 * floor(case / 2)
    let residue[case] = abs((latch_p - latch_n - settled[expected]) / gain)
    if expected = 0 & (near > 0.2 * vsupply | far < 0.8 * vsupply)
      let wrong = wrong + 1
    end
    if expected = 1 & (near < 0.8 * vsupply | far > 0.2 * vsupply)
      let wrong = wrong + 1
    end
    let case = case + 1
  end
  destroy all
  alter vsettle dc = 0
  let residue_worst = vecmax(residue)
  if gain <= 0 | residue_worst < 0
    echo "error: preamplifier settling not measured"
    let fail = 1
  end
end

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
  let offset = abs(thresholds[0] + thresholds[2]) / 2 * 1e3
  let offset_signed = (thresholds[0] + thresholds[2]) / 2 * 1e3
  let dither = (thresholds[0] - thresholds[2]) / 1m
  let quarter = (thresholds[0] - thresholds[1]) / 1m
  let three_quarter = (thresholds[0] - thresholds[3]) / 1m
  let quarter_error = abs(quarter - 0.25)
  let three_quarter_error = abs(three_quarter - 0.75)
  let settle_residue = residue_worst / 1m
  let decision = decision_worst * 1e9
  let supply_micro = supply * 1e6
  let works_low = works[0]
  let works_high = works[1]
  echo "offset_mv = $&offset"
  echo "offset_signed_mv = $&offset_signed"
  echo "dither_lsb = $&dither"
  echo "dither_quarter_lsb = $&quarter"
  echo "dither_three_quarter_lsb = $&three_quarter"
  echo "quarter_error_lsb = $&quarter_error"
  echo "three_quarter_error_lsb = $&three_quarter_error"
  echo "settle_residue_lsb = $&settle_residue"
  echo "settle_wrong_decisions = $&wrong"
  echo "decision_ns = $&decision"
  echo "works_015 = $&works_low"
  echo "works_090 = $&works_high"
  echo "comparator_current_ua = $&supply_micro"
else
  echo "error: comparator measurement failed, no figures printed"
end
.endc
.end
