# Gyrat design notes

## Core loop

The core is an inverse-Widlar loop. M1 senses VO2 through a degeneration resistor and drives the diode side of a cascoded PMOS mirror, whose output (M = 2) feeds VO2. M2 is diode connected from VO2 to VO1, and the selected site's M3 carries I2 = M·I1 from VO1 to ground through its switch and its sense and return lines. M2's bulk is grounded, so with η = gmb2/gm2

L = M·gm1'·[1/gm2 + (1+η)·(1/gm3 + Rsw + 2Rw)], with gm1' = gm1/(1 + (gm1 + gmb1)·Rdeg)

k = 1 + (1+η)·M·gm1'·(1/gm3 + Rsw + 2Rw)/(1 - L)

S = k·|dVGS3/dT| at fixed current.

We degenerate M1 with about 1.1 Mohm of rhigh. The loop then sets I1 close to (VGS2 + VGS3 - VGS1)/Rdeg. That difference falls by roughly 0.2 %/K and rhigh's sheet resistance falls by 0.23 %/K, so I2 stays within ±8 % from -40 to 125 C instead of falling by over 1 %/K as the plain loop does. The price is a small k (about 1.1), so S is mostly the sensing device's own slope.

### Loop solution

We solve the loop with ngspice on the kit's models at each process corner and temperature, at the nominal supply of each corner, with site A selected on its 200 ohm lines. `python3 tools/loop_table.py` writes the table below. "L sim" is the Middlebrook probe at M1's gate at 1 Hz, "L eq" is the closed form above with the operating point's gm and gmb, and k is S divided by M3's own slope at the same fixed current. S comes from a 1 K site-only trise step and Sdie from a 1 K whole-die step (schematic, typical supply per corner).

| process | T (C) | I2 (uA) | L sim (dB) | L eq (dB) | k | S (mV/C) | Sdie (mV/C) | VO1 (V) | VO2 (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.860 | -19.5 | -19.3 | 1.068 | 0.722 | 0.620 | 0.6789 | 1.522 |
| tt | 27 | 0.928 | -17.4 | -17.2 | 1.089 | 0.903 | 0.775 | 0.6322 | 1.427 |
| tt | 125 | 0.995 | -14.1 | -14.0 | 1.141 | 1.204 | 1.029 | 0.5445 | 1.246 |
| ss | -40 | 0.723 | -21.4 | -20.1 | 1.054 | 0.739 | 0.636 | 0.7180 | 1.613 |
| ss | 27 | 0.787 | -18.2 | -18.0 | 1.082 | 0.927 | 0.801 | 0.6698 | 1.515 |
| ss | 125 | 0.850 | -14.9 | -14.7 | 1.129 | 1.225 | 1.053 | 0.5795 | 1.330 |
| ff | -40 | 1.078 | -18.6 | -18.4 | 1.074 | 0.695 | 0.588 | 0.6403 | 1.432 |
| ff | 27 | 1.161 | -16.5 | -16.4 | 1.099 | 0.874 | 0.740 | 0.5959 | 1.341 |
| ff | 125 | 1.237 | -13.3 | -13.2 | 1.159 | 1.178 | 0.996 | 0.5116 | 1.168 |

L and the closed form agree within 1.3 dB, so we trust the equations for sizing. L reaches -13.3 dB at ff_hot against the -6 dB limit.

### Site slope

We fix S from the typical rows as the derived slope: 0.722, 0.903 and 1.204 mV/C at -40, 27 and 125 C. Gradients and every C-equivalent figure use S at the die temperature, by the quadratic through those three points (tools/figures.py). Process moves S by less than 4 %, but temperature moves it by a factor of 1.67. This is not loop gain: M3 alone at a fixed 0.93 uA falls by 0.68, 0.84 and 1.08 mV/K at the same three temperatures. The kit's hv NMOS has a strongly curved VGS(T) at fixed current, and the curvature is the same from 0.1 to 3 uA and from W/L = 2/1 to 20/1 (a whole-die sweep of the lone diode bows 4.0 to 4.8 C from its best-fit line in every case we ran). A single S would therefore misread a 10 C gradient by up to 33 % at the hot end, so the slope must be given against temperature, and the customer's one-point trim is what places a reading on that curve.

### Reference window

VO1 runs from 0.51 V (ff, 125 C) to 0.72 V (ss, -40 C) at the nominal supplies. With Sdie at most 1.05 mV/C the die sweep is 175 mV and the process spread about 80 mV, so VO1 uses 255 mV of the 512 mV window plus site mismatch and comparator offset. We centre the window on 0.606 V: VREFL is 0.35 V and VREFH 0.862 V, each a bench tap with 1 kohm of source resistance.

## Site offset drift

The offsets are stored at power-up and used at whatever temperature the die reaches later. A site's threshold mismatch reaches VO1 through k, which rises from 1.07 to 1.14 over the range, and a mismatch of the current factor adds n·Ut·ln(β ratio), which grows with absolute temperature. The linearity bench therefore prints offset_drift_c, the largest error of an offset stored at one temperature of its -40 to 125 C sweep and used at another, divided by S at the temperature of use. We hold it to 0.1 C, the share of the gradient budget that is left beside quantisation, slope error, slope mismatch and wire drift, split with the noise estimate.

On five mismatch samples at tt (linearity bench, schematic) the drift is 0.39 to 0.96 C with M3 at W/L = 5 um / 1 um, so the row is unmet. A first attempt with M3 at 20 um / 4 um, sixteen times the area, gave 0.07 to 0.32 C. It also raised S at 27 C from 0.90 to 1.08 mV/C, lowered VO1 by about 40 mV and raised the nonlinearity from 6.1 to 6.8 C. We have not adopted it yet, because it moves the derived slope, the loop table and the reference window, and it still misses the row.

## Noise

ngspice has no periodic noise analysis, so the noise bench is an estimate from .noise with the core, the DAC and the preamplifier at their operating point. The DAC is set to the code nearest VO1 at each corner, so the preamplifier sits at its balanced gain (at tt VO1 is 0.632 V and the code is 282). A conversion averages two searches and a gradient takes four conversions, so the white part (1 kHz to 1 GHz) gives sqrt(2) times its value on a gradient. The low band (below 1 kHz) is taken as uncorrelated between calibration and reading, which is the pessimistic case for flicker noise.

| Corner | Low band, uV rms | White, uV rms | Gradient, 3 sigma |
|---|---|---|---|
| tt | 49.3 | 226.1 | 1.11 C |

These come from `signoff sim signoff/gyrat.toml noise --corner tt` on the schematic, against the 0.15 C we allow, so the row is unmet. At ss_cold the operating point that follows the change of code spent over ten minutes in gmin stepping and the run was stopped, so ss_cold and ff_hot have no figure with this bench yet.

We separated the shares with the per-device contributions of the same .noise sweep (pts_per_summary = 1), grouped by instance, with the DAC at code 256 at tt (schematic):

| Source | White, uV rms | Low band, uV rms |
|---|---|---|
| Preamplifier input pair | 178 | 24 |
| DAC string | 96 | 2 |
| Preamplifier load resistors | 86 | 1 |
| DAC switch tree | 81 | 1 |
| Core (mirror, M1, M2) | 46 | 31 |
| Site A and its lines | 42 | 38 |
| Second stage and latch | 31 | 0 |
| Total | 244 | 55 |

The preamplifier's -3 dB bandwidth is 17 MHz, so it passes far more of its own and the DAC's noise than the 250 ns settling needs. The low band comes from the flicker noise of M3 and of the mirror's reference unit, which belong to the core.

Attempts so far, on the same probe at tt (schematic, settling not yet checked, none adopted):

- 100 fF across the preamplifier outputs: 131 uV white.
- 1 pF across the preamplifier outputs: 69 uV white, but a time constant near 300 ns, far too slow.
- 100 fF across the outputs with 1 um string segments and 4 um tree switches: 114 uV white.

A bound shows why an eightfold cut is hard. A path that settles from a full-scale step to 0.25 LSB in about 240 ns has a noise bandwidth of at least about 5 MHz. Over that bandwidth the DAC's mid-scale resistance (about 140 kohm of string and the tree) alone gives over 100 uV, where the whole gradient budget allows about 32 uV of white noise at S = 0.9 mV/C. The same bound puts the input pair's share near sqrt(kT/(gm·tau)), about 75 uV at its present 2 uA a side. Meeting the row needs a much lower DAC resistance (which the 1 kohm reference taps turn into gain error), several times the preamplifier current, or more time or more searches per conversion.

## Design failures

We keep each failure that cost a rerun, with its cause and the fix that stands now.

- **Loop gain above 100 MHz.** The first core had no capacitor at VO2. The Middlebrook probe at M1's gate showed the loop gain rising to +16 dB above 100 MHz, where the mirror's and M2's capacitances stop loading VO2 and M1 sees VO2 almost unattenuated. A 20 um by 20 um MIM capacitor (about 0.6 pF) on VO2 holds the loop gain under its DC value at every frequency. The loop bench now reports the peak over 1 Hz to 10 GHz.
- **Start-up stall.** The kill device of the start-up first had its gate on VO2. The injector raises VO2 itself, so the kill device turned the injector off as soon as it acted. The startup bench settled in 18 us at tt and 29 us at ss_cold (schematic), over the 20 us limit. The kill device now senses VO1, which only rises once the selected M3 conducts, and settling takes 2.3 to 2.5 us at the three corners. The planted start-up fault repeats the slip.
- **VO1 noise.** With only the line and device capacitance on VO1 the noise bench gave 170 uV rms of white noise there. About 2 pF of MIM on VO1 brings it to 65 uV. A site change still settles to 0.2 mV within 2 us of the 8 us settle period.
- **Second transient in Icarus.** libvvp cannot be started twice in one ngspice process, so the second system transient after `reset` stopped. The system bench loads a Verilator build of the same gate netlist through d_cosim instead. The Icarus mode test still runs on the RTL and on the gate netlist.
- **System run CPU.** With the default charge tolerance a probe of the first search ran 2.2 times slower, which puts the whole run near an hour. The DAC's 1022 switches take 85 % of every Newton iteration (a probe with the 512 rppd segments replaced by plain resistors ran no faster), and a search cycle needs about 200 time points at its two clock edges. KLU and a charge tolerance of 0.1 pC bring the whole run to about 28 minutes of CPU at tt. A probe search with chgtol = 1e-12 gave wrong decisions, so we stopped there. This misses our aim of 20 minutes.
- **Timestep too small in the supply ramp.** With the loose charge tolerance from t = 0, two of five mismatch samples stopped at about 0.37 us, while the supplies ramp, and one more stopped at 62 us. ngspice's defaults through the first 1.2 us, and the loose tolerance after it, ran all five samples through 65 us. XSPICE forces trtol to 1, which ngspice only lifts through the xtrtol variable, so the deck sets it there. Holding the sequencer's outputs low until VDDL was up, so that no kit buffer saw an input above its supply, stopped the ff_hot run at the release of the outputs, so the outputs are released after 1 ns as before and the buffers see the fixed 1.2 V of the output bridges during the 1 us ramp.
- **Offsets across the reset.** The firmware model first saved the offsets with $fopen, which aborts ngspice with a double free inside the Verilator shim at the end of the first run. They now travel through $writememh and $readmemh. A $finish in the firmware model's error path left ngspice waiting on the d_cosim thread until the bench timed out, so the model now reports and idles, and an ngspice run that stops early quits with an error instead of going on to the second run.
- **Start-up at 2.97 V.** At the slow corner the supply ends exactly at 2.97 V. The 1 ms ramp of the startup bench ended at 940 us, before such a supply reached its level, and the measurement looked for a strict crossing. The slow run now lasts 1040 us and the crossing is found within 0.1 mV of the level.
- **Current bench start.** The current bench simulates the sequencer's 8000 transistors with the analog blocks, 46,000 equations at about 58 ms a Newton iteration. With VDDL ramping from zero, ngspice stopped with "timestep too small" while the cells sat near 0.3 V, and an input or clock above VDDL made it worse. VDDL is now up from the start with reset low, and VDDA ramps after it. With ngspice's defaults the run still stopped at the second clock edge after reset, and so did every attempt to loosen the tolerances after the reset with stop and resume. A relative tolerance of 1e-3 from the start, which halves the sequencer's Newton iterations in a probe of the logic alone, ran further but stopped the same way at 18 us in CI, and 10 pF on the reference taps did not help. The bench has no figure yet and supply_current stays open.
- **Noise bench at ss_cold.** The bench first ran two .noise analyses, one for each band. At ss_cold the second one's operating point spent over ten minutes in gmin stepping. One sweep from 1 mHz to 1 GHz is now split at 1 kHz by a trapezoidal sum of the output density, which agrees with ngspice's own integral within 0.5 % at tt.
- **Bit sources in the DAC bench.** Code steps first drove the DAC gates from B sources that took each bit from a code voltage with floor(). A 200 ns transient then ran for over five minutes against 13 s with plain pwl sources, so the bench keeps one pwl source a bit. A settling measure of the DAC and preamplifier together, with the mid-scale carry from 255 to 256, did not yet give a figure and is not in the bench.
- **Dither step with core bias.** Biased from the core with site A selected, at 0.606 V common mode (comparator bench, schematic), the dither step is 0.371 LSB at ss_cold, 0.469 LSB at tt and 0.645 LSB at ff_hot against 0.35 to 0.65. The spread of 1.74 times is close to the window's 1.86, so no tap ratio gives margin at both ends. The step follows I/gm of the input pair, which grows with temperature, and a step that tracks the pair's gm is needed. The comparator draws 6.6, 8.4 and 11.2 uA at the three corners.
