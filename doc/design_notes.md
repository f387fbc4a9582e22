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

ngspice has no periodic noise analysis, so the noise bench is an estimate from .noise with the core, the DAC at mid-scale and the preamplifier at their operating point. At tt (noise bench, schematic, signoff sim) the preamplifier input sees 54 uV rms below 1 kHz and 240 uV rms from 1 kHz to 1 GHz. A conversion averages two searches and a gradient takes four conversions, so the white part gives sqrt(2) times its value on a gradient. The low band is taken as uncorrelated between calibration and reading, which is the pessimistic case for flicker noise. The three-sigma estimate is 1.18 C at tt against the 0.15 C we allow, so this row is unmet. VO1 alone carries 65 uV, so most of the noise comes from the DAC tree's resistance and the preamplifier, whose shares we have not separated yet.

## Layout

The core and the site are drawn in Magic by one Tcl script each (layout/gyrat_core.tcl, layout/gyrat_site.tcl), which places the kit's device generators and wires them. `make layout` builds both GDS files into build/gds and the site's own extraction into build/site. doc/layout_site.png and doc/layout_core.png are drawn from those files by tools/layout_png.py (`make layout-png`).

### Site

M3 is eight 20 um fingers of 4 um length, with one finger-sized dummy on each side at a 0.6 um gap, all inside one substrate ring. Gate contacts sit on top only. A Metal1 bar joins the gates, a short bridge ties each drain column to it, and the sources and all dummy terminals drop to a Metal2 return strap below the devices. The finger width, finger count and length are set at the top of the script.

Magic's flat extraction carries no instance parameters, so an extracted site could not be heated. tools/site_extraction.py takes Magic's netlist (`signoff extract` on layout/magic_site.toml) and adds trise=0 to the subcircuit and trise={trise} to every MOS in it. It refuses a netlist whose MOS count differs from the schematic's finger count. Both signoff/gyrat_site.toml and signoff/gyrat.toml give this file through the `extracted` key. In signoff/gyrat_site.toml the site is the only cell, and the core, comparator, level shifter and VDDL detector enter the linearity bench as included schematics, so the row is judged on the extracted site.

### Core

Devices sit in ten rows: the three rhigh resistors, the start-up and curvature-correction NMOS, the switches with M1 and M2 in the middle of the NMOS rows, then the PMOS rows. Every terminal leaves its device on a vertical Metal2 stub (gates and resistor heads upwards, sources and drains downwards) to a Metal3 track of its net in the channel next to the row. Every track ends on a Metal4 spine of its net left of the rows, and the ports are labelled on the spines. The filter capacitors stand left of the spines and reach them on Metal5.

The mirror is split into half units (1 um by 4 um), so that each of two rows holds an output, a reference and an output half (B A B), with a dummy at both ends. The cascode rows repeat the pattern. The resistors are ten straight strips each (20 um for rdeg and rbias, 22.5 um for rcorr), joined head to head and foot to foot. The NMOS rows sit in a substrate ring and the PMOS rows in one well with its own tie ring, and every channel holds a tie strip.

### Schematic changes for LVS

- The estimated wire loads cw_vo2, cw_vo1 and cw_vpb are removed from the core, because ideal capacitors fail LVS and the extraction now carries the wiring.
- The 36 um by 36 um VO1 capacitor is four 18 um by 18 um units in parallel. The kit's MIM generator stops at 30 um.

### Results

DRC (the kit's KLayout deck) finds no error in either block, and LVS matches both. Each figure below is from the typical, slow-cold and fast-hot corners of the named run.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Site nonlinearity, extracted site (at most 1.5 C) | 0.235 C | 0.268 C | 0.246 C | `signoff run signoff/gyrat_site.toml` |
| Site-only slope S, extracted site | 1.208 mV/C | 1.109 mV/C | 1.291 mV/C | `signoff sim signoff/gyrat_site.toml linearity --corner X` |
| Site-only slope S, schematic site | 1.208 mV/C | 1.109 mV/C | 1.291 mV/C | the same with `--schematic` |
| startup_settle, extracted core (at most 20 us) | 4.77 us | 5.58 us | 3.86 us | `signoff run signoff/gyrat_core.toml` |
| startup_settle, schematic core | 4.15 us | 7.57 us | 3.55 us | `signoff sim signoff/gyrat_core.toml startup --corner X --schematic` |
| Nonlinearity, extracted core and site | 0.274 C | 0.386 C | 0.409 C | `signoff sim signoff/gyrat.toml linearity --corner X --samples 0` |

The extracted site holds 108 fF of wiring and the core 926 fF, and the blocks take 1,163 um2 and 22,084 um2. The site's own extraction keeps all of Magic's capacitors. With the extracted core, two of the five mismatch samples of the linearity bench at tt (samples 1 and 5) stop in the operating point of the site B sweep at -40 C, after gmin and source stepping fail. The same samples run through with the schematic core, and sample 1 also runs through on the extracted core once its junction areas and perimeters are deleted (a hand-run copy of the deck). The operating point of the -40 C sweep is therefore marginal rather than lost to a layout error, and it needs a start current or node set in the bench before the offset_drift row can be taken on the extracted core.

### Failures met while drawing

- **Gates left open in the site.** The generator centres its cell, so with gate contacts on top only the channel sits 0.095 um below the cell's centre. The first drain-to-gate bridges were placed from the cell's bounding box, missed the drain columns, and left three gate nets open (LVS) and a Metal1 notch (M1.b). The bridges are now placed from the channel's edge.
- **Thick-oxide ring.** A substrate ring of thick-oxide diffusion gave ThickGateOx strips under the 0.86 um minimum width (TGO.f). The rings are thin-oxide taps.
- **Generator's gate strap.** The generator's conn_gates option brings its Metal2 0.15 um from the contact columns (M2.b). The scripts join the gates with their own Metal1 bar.
- **Resistors not recognised.** Magic writes rhigh without EXTBlock and nSD, so the kit's LVS saw no resistor. tools/resistor_layers.py adds both layers over each resistor, grown by 0.18 um, when the core's GDS is built.
- **Stubs joined across a channel.** A net with a track in both halves of one channel (a resistor head below and a drain above) first had every stub run to both tracks, which put stubs 0.1 um apart (M2.b). Each track now takes only the stubs from its own side. Vias from the capacitor links to the Metal3 layer also shorted vo1, vo2 and vpb through tracks at the same height, so those links now land on Metal4 only.
- **Latch-up spacing.** The 110 um rows left diffusion more than 20 um from a tie (LU.a, LU.b). A tie strip runs across every channel.
- **Area rules.** The 0.3 um wide start-up PMOS, the resistor heads and spines with one tap broke the Metal1 to Metal4 minimum areas (M1.d to M4.d). The script enlarges each of them.
- **Row judged on the schematic.** With the other blocks listed as cells without layout, signoff judged the site's row on the schematic. They are included as schematics in the site's and core's configurations instead.
- **Extraction before the file exists.** `signoff extract` refuses a configuration whose `extracted` file is missing, so the build step extracts through layout/magic_site.toml, which has no such key.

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
