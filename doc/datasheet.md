# Gyrat datasheet

Gyrat reads the temperature difference between any two of four sites on an IHP SG13G2 die. Each site is a diode-connected thick-oxide NMOS (M3) on lumped sense and return lines, switched one at a time into a threshold-voltage inverse-Widlar loop with curvature correction. A 9-bit resistor-string DAC and a latched comparator digitise the loop's output VO1 two, eight or 32 times per conversion, with the comparator's offset stepped by a quarter or half an LSB between searches, and the conversion's code is their mean. At power-up, with the die isothermal, the sequencer stores the offsets of sites B, C and D against site A, and every later reading returns a signed gradient in half-LSB counts of the DAC step (0.987 mV at tt with the bench's 1 kohm reference taps).

The core and the site are drawn in Magic, and every transistor figure below simulates their extracted netlists (the site with its trise restored). The DAC, comparator and level shifters are schematics with estimated wire loads. Each figure names the run that made it and its netlist.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 2.97 | 3.3 | 3.63 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| Die temperature | -40 | | 125 | C |
| Clock | | 2 | | MHz |
| VREFL (1 kohm source) | | 0.254 | | V |
| VREFH (1 kohm source) | | 0.766 | | V |

VDDA and VDDL may rise in either order. rst_n must stay low until both are within range.

## Ports

| Port | Dir | Width | Function |
|---|---|---|---|
| clk, rst_n | in | 1 | 2 MHz clock, asynchronous active-low reset |
| enable | in | 1 | analog on; offsets are kept while low |
| skip_cal | in | 1 | sampled at reset release: no power-up calibration |
| average | in | 2 | searches a conversion: 0 for 2, 1 for 8, 2 for 32; 3 is reserved and acts as 0 |
| read, site_p, site_q | in | 1, 2, 2 | start a reading of sites p and q |
| offset_sel, offset_we, offset_wdata | in | 2, 1, 11 | write a stored offset (B, C or D) |
| offset_rdata | out | 11 | offset of the site that offset_sel names |
| gradient | out | 13 | (code_q - off_q) - (code_p - off_p), signed half-LSB, positive when p is hotter |
| reading | out | 12 | code_p - off_p, signed half-LSB |
| busy, cal_done, valid, overrange | out | 1 each | status; overrange when a search of the reading ends at code 0 or 511 |
| vrefl, vrefh | analog in | | DAC reference taps |
| vdda, vddl, vss | supply | | 3.3 V analog, 1.2 V logic, ground |

## Timing

| Event | Cycles | Time at 2 MHz |
|---|---|---|
| Wait after reset release or a rising edge of enable, all sites selected | 48 | 24 us |
| Conversion at 2 searches: 16 settle cycles, then a plain and a dithered search of 10 cycles (a preset and 9 trials) | 36 | 18 us |
| Conversion at 8 and at 32 searches | 96, 336 | 48 us, 168 us |
| Power-up calibration at 2 searches: wait, then conversions of A, B, C and D | 192 | 96 us |
| Reading of sites p and q at 2, 8 and 32 searches: conversions of p and q | 72, 192, 672 | 36, 96, 336 us |

A trial code is set at a rising clock edge, the latch fires at the next falling edge, and its decision is sampled at the rising edge after that. The first trial of each search (code 256) is set one cycle earlier, in the search's preset cycle, because the step into mid-scale is the slowest the DAC makes. The ninth decision completes the search at the rising edge that ends it. A read while busy or while enable is low is ignored. Enable falling aborts the operation in progress, and then neither offsets are stored nor valid or cal_done asserted. Reset clears the offsets. Firmware can read the offsets out and write them back with skip_cal high at reset release, so that a warm restart of a non-isothermal die does not recalibrate.

## Averaging

average selects the searches of a conversion, and the sequencer latches it when a calibration or a reading starts, so a change takes effect at the next one. At 2 searches the comparator's offset alternates between 0 and half an LSB. At 8 and 32 it runs 0, 1/2, 1/4 and 3/4 LSB in turn. The code is the mean of the searches in half-LSB counts, rounded half up, in the same 10-bit range as at 2 searches. Averaging cuts the white noise of a conversion by the square root of the count, and the four offsets make the quantisation independent of the half-LSB step's error. The low band of the noise does not average. Firmware should calibrate at the largest count it reads with: a calibration at 2 searches freezes about 0.36 C of three-sigma noise into the offsets at tt, one at 32 about 0.09 C (noise bench, estimate from .noise, the run named under Characteristics). Mixing counts is consistent, but each site's rounding can differ by one count.

## Converting a gradient to degrees

A gradient in degrees is the count times half the loaded DAC step divided by the site slope S at the die temperature. The step is (VREFH - VREFL)/512 at the DAC's ends. The string draws about 3.4 uA, which moves each 1 kohm reference tap inwards by about 3.4 mV, so the step is 0.987 mV at tt (a count is 0.493 mV) rather than the 1 mV of the unloaded taps (dac bench, schematic). S is the slope of VO1 against the selected site's temperature alone, derived from the loop equations at the typical corner (`make table`, schematic). Sdie is the slope when the whole die moves.

| Die temperature (C) | -40 | 27 | 125 |
|---|---|---|---|
| S, one site heated (mV/C) | 1.044 | 1.163 | 1.300 |
| Sdie, whole die (mV/C) | 0.900 | 0.883 | 0.887 |

Between these points S is the quadratic through them. The die temperature comes from the customer's one-point trim. Against the slope measured on the extracted core and site at each corner, the derived S is off by 0.4 % at tt, 3.0 % at ss_cold and 4.0 % at ff_hot (linearity bench, the site slope error row below).

## Characteristics

Every row of the specification and every project row, at each corner it names. The gradient rows heat site B by 10 C against A after a calibration at an isothermal die. "No figure" means that the bench gave no value there, and signoff/pending says why. The start-up row gives two figures at each corner, for a 1 us and a 1 ms supply ramp. With the slow ramp the core has settled before the supply reaches 2.97 V. The loop rows give two figures at each corner, with site A alone and with all four sites selected.

<!-- characteristics: written by tools/datasheet.py -->
Runs:

1. `signoff run signoff/gyrat.toml` in `.ci/run` on a clean clone of commit 1c1d8a9 (106 minutes of CI wall time on 8 cores)

| Parameter | Limit | tt | ss_cold | ff_hot | Bench | Netlist | Run |
|---|---|---|---|---|---|---|---|
| Calibration of sites A to D and one gradient reading give correct codes (transistors) | at most 0 codes | 0 codes | 0 codes | 0 codes | system | extracted core and site, other blocks schematic | 1 |
| Site B 10 C above site A after calibration, extracted core, with mismatch | 8 to 12 C | 9.76 to 10.2 C (5 samples) |  |  | system | extracted core and site, other blocks schematic | 1 |
| VO1 deviation from its best-fit line, -40 to 125 C, extracted core | at most 1.5 C | 0.179 C | 0.205 C | 0.164 C | linearity | extracted core and site, other blocks schematic | 1 |
| VO1 change for a supply change from 2.97 to 3.63 V (transistors) | at most 4 C | 0.0979 C | 0.0271 C | 0.0878 C | supply | extracted core and site, other blocks schematic | 1 |
| Core settling time after the supply reaches 2.97 V (transistors) | at most 20 us | 4.17 us, 0 us | 4.28 us, 0 us | 2.87 us, 0 us | startup | extracted core and site, other blocks schematic | 1 |
| Analog and logic supply current while converting, reference current excluded (transistors) | at most 60 uA | no figure |  |  | current | extracted core and site, sequencer as kit cells, other blocks schematic |  |
| Model against transistor VO1 at five temperatures | at most 2 mV | 0.387 mV | 0.363 mV | 0.323 mV | model | model against extracted core and site, comparator and DAC schematic | 1 |
| VO1 deviation from its best-fit line, stretch goal | at most 0.75 C | 0.179 C | 0.205 C | 0.164 C | linearity | extracted core and site, other blocks schematic | 1 |
| Site B 10 C above site A after calibration, typical corner (transistors) | 8 to 12 C | 10.2 C |  |  | system | extracted core and site, other blocks schematic | 1 |
| Site B 10 C above site A after calibration, every corner (transistors) | 8 to 12 C | 10.2 C | 10.4 C | 9.48 C | system | extracted core and site, other blocks schematic | 1 |
| Peak loop gain of the self-biased core over frequency | at most -6 dB | -18.9 dB, -18.9 dB | -19.7 dB, -19.7 dB | -17.9 dB, -17.9 dB | loop | extracted core and site, other blocks schematic | 1 |
| Self-checking sequencer bench around the model | at most 0 failures | 0 failures |  |  | logic | RTL and gate netlist in Icarus, around the model | 1 |
| Outputs unknown after reset in Icarus | at most 0 outputs | 0 outputs |  |  | logic | RTL and gate netlist in Icarus, around the model | 1 |
| Setup slack of the routed sequencer at the slow and fast corners | at least 0 ns | 91.1 ns |  |  | flow | routed layout | 1 |
| Hold slack of the routed sequencer at the slow and fast corners | at least 0 ns | 0.0966 ns |  |  | flow | routed layout | 1 |
| Violations left in the routed sequencer | at most 0 violations | 0 violations |  |  | flow | routed layout | 1 |
| Error of a site offset stored at one die temperature and used at another, -40 to 125 C, with mismatch (extracted core and site) | at most 0.1 C | 0.0251 to 0.0580 C (5 samples) |  |  | linearity | extracted core and site, other blocks schematic | 1 |
| Supply current while converting, reference current excluded: analog blocks and up-shifters at transistor level, sequencer from OpenSTA's power on the routed netlist (extracted core and site) | at most 60 uA | 40.9 uA |  |  | current | extracted core and site, sequencer as kit cells, other blocks schematic | 1 |
| Three-sigma gradient error from noise, an estimate from .noise (extracted core and site) | at most 0.15 C | **0.502509 C (unmet)** | **0.422285 C (unmet)** | **0.624875 C (unmet)** | noise | extracted core and site, other blocks schematic, estimate from .noise | 1 |
| Three-sigma gradient error from noise at 32 searches, an estimate from .noise (extracted core and site) | at most 0.15 C | 0.129 C | 0.110 C | **0.159904 C (unmet)** | noise | extracted core and site, other blocks schematic, estimate from .noise | 1 |
| Site-only slope from a trise step against the derived S at the corner's die temperature; 4 % is 0.4 C of a 10 C gradient (extracted core and site) | at most 4 % | 0.404 % | 3.05 % | **4.01346 % (unmet)** | linearity | extracted core and site, other blocks schematic | 1 |
| DC loop gain of the core at 10 Hz, with site A and with all four sites; a disabled core or a mirror held off gives -89 to -150 dB (extracted core and site) | at least -70 dB | -36.1 dB, -29.8 dB | -24.0 dB, -25.6 dB | -23.2 dB, -26.5 dB | loop | extracted core and site, other blocks schematic | 1 |
| VO1 at the end of the loop bench's start-up, inside the DAC window, with site A and with all four sites (extracted core and site) | 0.254 to 0.766 V | 0.517 V, 0.463 V | 0.615 V, 0.573 V | 0.405 V, 0.327 V | loop | extracted core and site, other blocks schematic | 1 |
| Lowest VO1 of any site above VREFL, room for site mismatch (15), comparator offset (10) and a 5 LSB guard (extracted core and site) | at least 30 mV | 172 mV | 201 mV | 147 mV | linearity | extracted core and site, other blocks schematic | 1 |
| Highest VO1 of any site below VREFH, room for site mismatch (15), comparator offset (10) and a 5 LSB guard (extracted core and site) | at least 30 mV | 186 mV | 147 mV | 225 mV | linearity | extracted core and site, other blocks schematic | 1 |
| VO1 with VDDA up and VDDL absent: the core is held off (extracted core and site) | at most 50 mV | 26.9 mV | 23.5 mV | 29.7 mV | startup | extracted core and site, other blocks schematic | 1 |
| Largest distance of VO1 from its final value (200 us on) between 24 and 200 us after enable rises into a settled VDDA, in LSB of 1 mV (extracted core and site) | at most 0.1 LSB | 0.000000310 LSB | 0.000000720 LSB | 0.000000260 LSB | startup | extracted core and site, other blocks schematic | 1 |
| Largest distance of VO1 from its final value (200 us on) between 24 and 200 us after VDDL arrives after VDDA, in LSB of 1 mV (extracted core and site) | at most 0.1 LSB | 0.000000400 LSB | 0.000000540 LSB | 0.000000170 LSB | startup | extracted core and site, other blocks schematic | 1 |
| Worst input-referred error at the latch instant after the preset first trial, the mid-scale carry and the 128 and 64 LSB steps: the latch input's distance from its settled value for the code, over the chain's gain, with the core driving VO1 and the DAC driving vdac (extracted core and site) | at most 0.1 LSB | **0.314907 LSB (unmet)** | **0.45624 LSB (unmet)** | 0.0977 LSB | decision | extracted core and site, other blocks schematic | 1 |
| Wrong decisions of searches with VO1 0.1 LSB either side of the threshold of 384 after 256 and of 320 after 384, and of the preset first trial, on transistors with the core driving VO1 (extracted core and site) | at most 0 decisions | **1 decisions (unmet)** | **1 decisions (unmet)** | 0 decisions | decision | extracted core and site, other blocks schematic | 1 |
| Offset step of the dithered search with mismatch; 0.35 to 0.65 LSB keeps four codes within 1.3 LSB (schematic) | 0.35 to 0.65 LSB | 0.488 to 0.512 LSB (5 samples) |  |  | comparator | schematic | 1 |
| Error of the quarter-LSB dither level from 0.25 LSB with mismatch (schematic) | at most 0.1 LSB | 0.00391 to 0.00391 LSB (5 samples) |  |  | comparator | schematic | 1 |
| Error of the three-quarter-LSB dither level from 0.75 LSB with mismatch (schematic) | at most 0.1 LSB | 0.00391 to 0.0195 LSB (5 samples) |  |  | comparator | schematic | 1 |
| Correct decisions 2 mV either side of the threshold at 0.15 V common mode (schematic) | at least 1 pass | 1 pass | 1 pass | 1 pass | comparator | schematic | 1 |
| Correct decisions 2 mV either side of the threshold at 0.9 V common mode (schematic) | at least 1 pass | 1 pass | 1 pass | 1 pass | comparator | schematic | 1 |
| Worst DAC error at the latch instant after the trial steps of a search, mid-scale carry included (schematic) | at most 0.1 LSB | 0.0410 LSB | 0.0547 LSB | 0.0667 LSB | dac | schematic | 1 |
| Wrong decisions of a search on transistors (DAC, up-shifters, comparator) of a VO1 just above code 256 after a conversion at 255 (schematic) | at most 0 decisions | 0 decisions | 0 decisions | 0 decisions | dac | schematic | 1 |
| Model's plain and dithered codes against a transistor search of site A at the corner, comparator offset and dither step from a comparator run at the same corner (extracted core and site) | at most 1 codes | 0 codes | 0 codes | 1 codes | model | model against extracted core and site, comparator and DAC schematic | 1 |
| Worst gradient error over quantisation phase and die temperature at 2 searches, noiseless, settling at its row's ceiling (model fitted to the extracted core and site) | at most 2 C | 1.96 C | **3.2542 C (unmet)** | 1.63 C | model | model against extracted core and site, comparator and DAC schematic | 1 |
| Worst gradient error over quantisation phase and die temperature at 32 searches, with the three-sigma noise at 32 searches added (model fitted to the extracted core and site, noise an estimate from .noise) | at most 2 C | **2.0963 C (unmet)** | **3.3337 C (unmet)** | 1.78 C | model | model against extracted core and site, comparator and DAC schematic | 1 |
| DAC output within 0.25 LSB after a step from code 0 to 511, of the 250 ns before the latch fires (schematic) | at most 100 ns | 65.3 ns | 32.4 ns | 44.6 ns | dac | schematic | 1 |
| Up-shifter delay into the worst DAC bit load (schematic) | at most 50 ns | 5.85 ns | 6.63 ns | 6.51 ns | levels | schematic | 1 |
| VDDL level at which the core and comparator are released, below the 1.08 V minimum (schematic) | 0.5 to 1 V | 0.787 V | 0.870 V | 0.663 V | levels | schematic | 1 |
<!-- end of characteristics -->

The two rows of site B 10 C above site A hold at the quantisation phase of the system run alone. Over every phase the real-number model fitted to the extracted core and site bounds the error of a 10 C gradient at 1.96, 3.25 and 1.63 C at tt, ss_cold and ff_hot at 2 searches, and at 2.10, 3.33 and 1.78 C at 32 searches with noise (the two worst-gradient rows above). The specification's 2 C is therefore not met at ss_cold, nor at tt with averaging, because the comparator decides on a VO1 still kicked by up to 0.46 LSB after a 128 LSB step (the rows of the decision bench above, and signoff/pending). Noise at 2 searches is unmet at every corner; at 32 searches it is met at tt and ss_cold.

## Offset drift with die temperature

Offsets are stored at the die temperature of the power-up and used at any other. A site's threshold mismatch reaches VO1 through the loop factor k, which runs from 1.03 to 0.97 over the range, so a stored offset drifts. The linearity bench prints the largest error of an offset stored at one temperature of its -40 to 125 C sweep and used at another, in degrees at the temperature of use (the offset drift row above, five mismatch samples). The specification's gradient row calibrates and reads at one temperature, so this drift is outside it.

## Supply current

The supply current row averages VDDA and VDDL over one dithered conversion at tt, with the sequencer as kit cells at transistor level and the reference taps excluded. It has no figure, because the sequencer's transistor run stops with "timestep too small" at a clock edge (signoff/pending). With the sequencer's share from OpenSTA's power on the routed netlist, the current is 40.91 uA (the supply_current_sta row above; current bench at tt in the run named under Characteristics, extracted core and site, other blocks schematic):

| Block | Current (uA) | Source |
|---|---|---|
| Core, sites, comparator, DAC tree and bias from VDDA | 14.63 | transistor run with the sequencer through d_cosim |
| Up-shifters and output buffers from VDDL | 0.06 | same run (the sum less the other two rows) |
| Sequencer | 26.22 | OpenSTA, typical Liberty, gate-level activity of the same conversion |
| Sum | 40.91 | |

The comparator alone draws 7.9, 10.0 and 14.7 uA at ss_cold, tt and ff_hot (comparator bench, schematic, on the comparator of commit 9274f6d with its 6 uA preamplifier tail; the overlap dummies added since have drain and source on one node and draw no current; design notes, Comparator), so at ff_hot it is 4.7 uA over the 10 uA of the plan's budget.

## Layout

| Block | Width (um) | Height (um) | Source |
|---|---|---|---|
| gyrat_core | 160.1 | 140.4 | layout/gyrat_core.tcl (Magic) |
| gyrat_site, one of four | 47.9 | 24.3 | layout/gyrat_site.tcl (Magic) |
| gyrat_seq | 242 | 242 | stock OpenROAD flow (flow/config.mk) |

The DAC, comparator and level shifters are not drawn yet.

![Core layout](layout_core.png)

![Site layout](layout_site.png)

## Curves

![VO1 against die temperature](vo1_temperature.png)

VO1 of each site selected alone against the die temperature at the process and supply of each corner (linearity bench, extracted core and site).

![Calibration codes](calibration_codes.png)

The plain and dithered search codes and the conversion codes (their sum) of the system bench at tt. The first run calibrates sites A to D and reads B against A with the die isothermal. The second run heats site B by 10 C, skips the calibration, writes the stored offsets back and reads B against A again.

![VO1 through the system bench](system_vo1.png)

VO1 through both transients of the same run.

![Gradient transfer](gradient_transfer.png)

The gradient read between sites B and A against the applied gradient at die temperatures of -40, 27 and 125 C, with its error below, converted through the derived S. This curve is from the real-number model at the tt fit around the sequencer RTL (`make plots-model`), because a sweep of 63 gradients is far too long for the transistors.

`make plots` writes the VO1, system and calibration plots from a whole sign-off run's folders, `make plots-model` the gradient transfer, `make layout-png` the layout pictures, and `python3 tools/datasheet.py build/signoff/gyrat/spec/values.csv "RUN IN WORDS"` (and again with `--document README.md`) the table of characteristics. The plots need matplotlib, which CI does not install.
