level shifters and VDDL detector

* SUPPLIES
* Each block has its own sources so its current can be read alone.
vdda_up vdda_up 0 {vdd}
vddl_up vddl_up 0 {vddl}
vddl_buf vddl_buf 0 {vddl}
vddl_down vddl_down 0 {vddl}
vdda_sense vdda_sense 0 {vdd}
vddl_sense vddl_sense 0 pwl(0 0 2u 0 1002u {vddl})

* UP-SHIFTER
* Driven from a kit buffer on VDDL and loaded on each output with the worst DAC bit.
vlogic logic 0 pwl(0 0 100n 0 102n {vddl} 600n {vddl} 602n 0)
rlogic logic logic_buf 1k
xbuf in_up logic_buf vddl_buf 0 sg13g2_buf_1
xup vdda_up vddl_up 0 in_up out_up outb_up gyrat_level_up
xload_out 0 out_up 0 0 sg13_hv_nmos w=256u l=0.45u ng=256
xload_outb 0 outb_up 0 0 sg13_hv_nmos w=256u l=0.45u ng=256
* estimated wire load of each DAC gate line
cwire_out out_up 0 100f
cwire_outb outb_up 0 100f

* SETTLING REFERENCES
* Ideal waveforms with a known worst settling time of 9 ns, taken first by out
* (ref1) and last by outb (ref2).
vin_ref1 in_ref1 0 pwl(0 0 100n 0 102n {vddl} 600n {vddl} 602n 0)
vout_ref1 out_ref1 0 pwl(0 0 101n 0 111n {vdd} 601n {vdd} 605n 0)
voutb_ref1 outb_ref1 0 pwl(0 {vdd} 101n {vdd} 106n 0 601n 0 603n {vdd})
vin_ref2 in_ref2 0 pwl(0 0 100n 0 102n {vddl} 600n {vddl} 602n 0)
vout_ref2 out_ref2 0 pwl(0 0 101n 0 103n {vdd} 601n {vdd} 606n 0)
voutb_ref2 outb_ref2 0 pwl(0 {vdd} 101n {vdd} 105n 0 601n 0 611n {vdd})

* DOWN-SHIFTER
* The comparator output is modelled as a 3.3 V source behind 10 kohm.
vcomp comp 0 pwl(0 0 100n 0 102n {vdd} 600n {vdd} 602n 0)
rcomp comp compb 10k
xdown vddl_down 0 compb decision gyrat_level_down
xkit decision_buf decision vddl_down 0 sg13g2_buf_1

* VDDL DETECTOR
* ena is held high, so en follows the detector alone.
vena ena_src 0 {vdd}
rena ena_src ena 10k
xsense vdda_sense vddl_sense 0 ena en gyrat_vddl_sense
xen_load 0 en 0 0 sg13_hv_nmos w=4u l=0.45u

.control
set num_threads=1

* SHIFTER RUN
tran 0.5n 1.2u
let vdda_level = maximum(v(vdda_up))
let half_a = vdda_level/2
let high_a = 0.9*vdda_level
let low_a = 0.1*vdda_level
let half_l = maximum(v(vddl_up))/2

* SETTLING
* Worst of four edges, from the input crossing VDDL/2 to an output within 10 % of
* its final level. An edge that never settles counts as a miss.
foreach case ref1 ref2 up
  let s1 = -1
  let s2 = -1
  let s3 = -1
  let s4 = -1
  meas tran s1 trig v(in_$case) val=$&half_l rise=1 targ v(out_$case) val=$&high_a rise=1
  meas tran s2 trig v(in_$case) val=$&half_l fall=1 targ v(out_$case) val=$&low_a fall=1
  meas tran s3 trig v(in_$case) val=$&half_l rise=1 targ v(outb_$case) val=$&low_a fall=1
  meas tran s4 trig v(in_$case) val=$&half_l fall=1 targ v(outb_$case) val=$&high_a rise=1
  let worst = 0
  let misses = 0
  foreach edge s1 s2 s3 s4
    if $edge = -1
      let misses = misses + 1
    else
      if $edge > worst
        let worst = $edge
      end
    end
  end
  let worst_$case = worst
  let misses_$case = misses
end

* REFERENCE CHECK
let trusted = 1
if abs(worst_ref1 - 9e-9) > 0.1e-9
  let trusted = 0
end
if abs(worst_ref2 - 9e-9) > 0.1e-9
  let trusted = 0
end
if misses_ref1 + misses_ref2 > 0
  let trusted = 0
end

* STATIC CURRENT
* Up-shifter supply current over the last 100 ns of each settled state, worst of the two.
* An avg window past the end of the run returns 0 rather than failing, so the run's
* length is checked too.
let shifter_stop = maximum(time)
let up_supply = abs(i(vdda_up)) + abs(i(vddl_up))
let static_high = -1
let static_low = -1
meas tran static_high avg up_supply from=480n to=580n
meas tran static_low avg up_supply from=1.08u to=1.18u
let static_worst = static_high
if static_low > static_worst
  let static_worst = static_low
end

* DOWN-SHIFTER DELAY
* The inverter threshold sits near 0.5 V, so the falling output can lead the
* input's mid-rail crossing, and a negative delay is valid.
let down_rise = -1
let down_fall = -1
meas tran down_fall trig v(compb) val=$&half_a rise=1 targ v(decision) val=$&half_l fall=1
meas tran down_rise trig v(compb) val=$&half_a fall=1 targ v(decision) val=$&half_l rise=1
let down_delay = down_fall
if down_rise > down_delay
  let down_delay = down_rise
end

* SHIFTER FIGURES
if trusted = 0
  echo "settling measurement failed its reference check"
else
  if misses_up = 0
    let up_delay_ns = worst_up*1e9
    echo "up_delay_ns = $&up_delay_ns"
  else
    echo "up-shifter: $&misses_up edges never settled"
  end
end
if static_high = -1 | static_low = -1 | shifter_stop < 1.18e-6
  echo "up-shifter: static current not measured"
else
  let static_ua = static_worst*1e6
  echo "static_ua = $&static_ua"
end
if down_fall = -1 | down_rise = -1
  echo "down-shifter: an edge never crossed"
else
  let down_delay_ns = down_delay*1e9
  echo "down_delay_ns = $&down_delay_ns"
end

* DETECTOR RUN
* VDDL rises by 1.3 mV/us. A ramp of 26 mV/us read the trip 40 to 50 mV high
* because the 0.15 uA pull-up node lags.
tran 100n 1.05m 0 1u
let half_a = maximum(v(vdda_sense))/2
let trip_time = -1
let trip = -1
let sense_current = -1
meas tran trip_time when v(en)=$&half_a rise=1
if trip_time > 0
  meas tran trip find v(vddl_sense) at=$&trip_time
end
meas tran sense_current avg i(vdda_sense) from=1.01m to=1.05m
let detector_stop = maximum(time)

* DETECTOR FIGURES
if trip = -1
  echo "detector: en never rose"
else
  echo "vddl_trip_v = $&trip"
end
if sense_current = -1 | detector_stop < 1.05e-3
  echo "detector: current not measured"
else
  let sense_ua = abs(sense_current)*1e6
  echo "sense_ua = $&sense_ua"
end
.endc
.end
