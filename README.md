# Gyrat

Gyrat is a multi-site die-temperature and thermal-gradient sensor for a microcontroller on IHP SG13G2. Four sensing sites (A to D), each one diode-connected thick-oxide NMOS, are switched one at a time into a shared threshold-voltage inverse-Widlar loop. Its output VO1 follows the threshold voltage of the selected site. A 9-bit successive-approximation search against an rppd resistor-string DAC digitises VO1 twice per conversion, the second time with the comparator offset moved by half an LSB. At power-up, with the die isothermal, the sequencer stores the offsets of sites B, C and D against A, and every later reading returns the gradient between two sites with those offsets removed. Firmware turns the half-LSB codes into degrees with the site slope S below. Absolute temperature needs a one-point trim by the customer.

```
  sites (remote)                      gyrat_core                            conversion
  +------+  200 ohm, 200 fF   +----------------------------------+
  | M3 A |====================| SA \                             |  VO1   +------------+  outb  +-----------+
  | M3 B |====================| SB  }- VO1 - M2 - VO2 - M1 - Rdeg|------->| comparator |------->| down-shift|--> decision
  | M3 C |====================| SC  |     cascoded PMOS mirror   |        +------------+        +-----------+
  | M3 D |====================| SD /      start-up, enable       |  VDAC     ^       ^ strobe, dither
  +------+  sense + return    +----------------------------------+<--+  +------------+
                                 ^ sela..seld, en (3.3 V)            +--| 9-bit DAC  |<-- d0..d8 and complements
                                 |                                      +------------+
                                 +-------- 16 up-shifters (1.2 V to 3.3 V) <-------- gyrat_seq (sg13g2_stdcell, 1.2 V)
```

## Results

The core and the site are drawn in Magic, and every transistor bench of signoff/gyrat.toml simulates their extracted netlists (the site with its trise restored). The DAC, comparator and level shifters are schematics with estimated wire loads. The table is the datasheet's (Characteristics), written by tools/datasheet.py from the values of the run it names.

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

The two rows of site B 10 C above site A hold at the quantisation phase of the system run alone. Over every phase the real-number model fitted to the extracted core and site bounds the error of a 10 C gradient at 1.96, 3.25 and 1.63 C at tt, ss_cold and ff_hot at 2 searches, and at 2.10, 3.33 and 1.78 C at 32 searches with noise (the two worst-gradient rows above). The specification's 2 C is therefore not met at ss_cold, nor at tt with averaging, because the comparator decides on a VO1 still kicked by up to 0.46 LSB after a 128 LSB step (the rows of the decision bench above, and signoff/pending).

The start-up row gives two figures at each corner, for a 1 us and a 1 ms supply ramp. The loop rows give two figures at each corner, with site A alone and with all four sites selected. The supply current row has no figure because the current bench's transistor run of the sequencer stops with "timestep too small" (signoff/pending). The project row supply_current_sta holds the same limit with the sequencer's share from OpenSTA's power on the routed netlist.

The drawn blocks in their own configurations (`signoff run signoff/gyrat_site.toml` and `signoff run signoff/gyrat_core.toml`) have zero DRC errors and an LVS match, with the site's nonlinearity and the core's start-up on their extracted netlists.

Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Blocks

| Block | File | Contents |
|---|---|---|
| gyrat_core | circuits/gyrat_core.spice, layout/gyrat_core.tcl | M1 degenerated by rhigh, M2, cascoded PMOS mirror (M = 2, drawn B A B in two rows) with a low-voltage cascode bias, curvature correction (a weakly inverted share of I2), site switches SA to SD, current-injection start-up, enable, MIM filter capacitors on VO1 and VO2 |
| gyrat_site | circuits/gyrat_site.spice, layout/gyrat_site.tcl | M3 (160 um / 4 um in eight fingers), diode connected, with two dummies and a substrate ring |
| gyrat_dac | circuits/gyrat_dac.spice | 512 rppd segments of 2 um by 2 um (about 150 kohm) from VREFL to VREFH, 1022-switch binary tree (generated by tools/make_dac.py) |
| gyrat_comparator | circuits/gyrat_comparator.spice | PMOS-input preamplifier with quarter- and half-LSB offset steps (dither_quarter, dither) and a capacitor across its outputs for noise, second gain stage, regenerative latch, bias from the core mirror |
| gyrat_level_up, gyrat_level_down | circuits/gyrat_level_up.spice, circuits/gyrat_level_down.spice | cross-coupled up-shifter with true and complement outputs, thick-oxide inverter on VDDL as down-shifter |
| gyrat_vddl_sense | circuits/gyrat_vddl_sense.spice | holds the core and comparator off while VDDL is absent |
| gyrat_lines | circuits/gyrat_lines.spice | the four sites on their lumped sense and return lines |
| gyrat_top | circuits/gyrat_top.spice | the blocks above, 16 up-shifters and the down-shifter |
| gyrat_seq | rtl/gyrat_seq.sv, flow/ | calibration and reading sequencer, synthesised to sg13g2_stdcell and placed and routed by the stock OpenROAD flow |
| gyrat_analog | model/gyrat_analog.sv | real-number model of the analog blocks (VO1 of each site against its temperature and the die's, the DAC, the comparator with its four dither levels), fitted at each corner by tools/model_bench.py |

### Top-level ports (gyrat_top)

| Port | Domain | Function |
|---|---|---|
| vdda, vss | 3.3 V | analog supply, 2.97 to 3.63 V |
| vddl | 1.2 V | logic supply, 1.08 to 1.32 V |
| vrefl, vrefh | analog | DAC reference taps, 0.254 V and 0.766 V from 1 kohm sources |
| sel0 to sel3, ena | 1.2 V in | site select (one-hot, make-before-break) and analog enable |
| dac0 to dac8, strobe, dither, dither_quarter | 1.2 V in | DAC code, latch strobe, half-LSB and quarter-LSB offset steps |
| decision | 1.2 V out | comparator result, high when VO1 is above VDAC |
| vo1 | analog out | core output, for test |

### Sequencer ports (gyrat_seq)

| Port | Dir | Width | Function |
|---|---|---|---|
| clk, rst_n | in | 1 | 2 MHz clock, asynchronous active-low reset |
| enable | in | 1 | analog on; offsets are kept while low |
| skip_cal | in | 1 | sampled at reset release: no power-up calibration |
| average | in | 2 | searches a conversion (2, 8, 32; 3 acts as 2), latched at the start of a calibration or reading |
| read, site_p, site_q | in | 1, 2, 2 | start a reading of sites p and q |
| offset_sel, offset_we, offset_wdata | in | 2, 1, 11 | write a stored offset (B, C or D) |
| offset_rdata | out | 11 | offset of the site that offset_sel names |
| gradient, reading | out | 13, 12 | (code_q - off_q) - (code_p - off_p), and site p alone, in signed half-LSB |
| busy, cal_done, valid, overrange | out | 1 each | status; overrange when a search of a reading ends at code 0 or 511 |
| sel, dac, strobe, dither, dither_quarter, en_a | out | 4, 9, 1, 1, 1, 1 | to the up-shifters |
| decision | in | 1 | from the down-shifter |

A conversion is 16 settle cycles and two searches of 10 cycles (18 us at 2 MHz). Busy is held for a 48-cycle wait with all sites selected after every reset release and every rising edge of enable. A reset released without skip_cal leaves a calibration pending, and a pending calibration runs whenever enable is high and the wait has ended, before any read is accepted. Only a completed calibration clears it, so a reset with enable low or an enable dropped mid-calibration never leaves zero offsets behind. A read while busy or disabled is ignored.

### Site slope

Gradients in degrees divide the half-LSB gradient by the site slope S at the die temperature. One count is half the loaded DAC step, (VREFH - VREFL)/1024 at the DAC's ends, which is 0.493 mV at tt because the string's 3.4 uA moves each 1 kohm reference tap by about 3.4 mV (dac bench, schematic). S is derived from the loop equations at the typical corner (design notes, Loop solution, `make table`, schematic):

| Die temperature (C) | -40 | 27 | 125 |
|---|---|---|---|
| S (mV/C, one site heated) | 1.044 | 1.163 | 1.300 |
| Sdie (mV/C, whole die) | 0.900 | 0.883 | 0.887 |

Between these points S is the quadratic through them (tools/figures.py). The reference taps are VREFL = 0.254 V and VREFH = 0.766 V.

## Using the repository

The kit is found under `$PDK_ROOT` (default /opt/pdk). `make` builds everything and runs the system bench at tt, which prints each search code, the offsets and the gradient.

| Target | What it does |
|---|---|
| `make build` | the sequencer (Yosys netlist, the Verilator library for d_cosim, the SPICE netlist of its kit cells, the Icarus build that gives the current bench its starting state), the DAC netlist, the check of the core's layout script against its schematic, and the layouts of the core and site (GDS and the site's extraction with trise, all in build/) |
| `make test` | the tests of the measurement scripts (pytest), the sequencer's mode test, its self-checking bench around the model and its reset test (each in Icarus on the RTL and on the gate netlist), and an Icarus build of the model |
| `make signoff` | the whole circuit's sign-off, `signoff run signoff/gyrat.toml` |
| `make flow` | the sequencer through the stock OpenROAD flow (build/flow) |
| `make logic` | the logic bench and reset test |
| `make table` | the loop table of the design notes |
| `make plots`, `make plots-model` | the datasheet's plots from a finished sign-off run, and the gradient transfer from the model |
| `make layout-png` | the layout pictures in doc/ |
| `make crossings` | each block's shortest bench at the corner crossings (crossings/gyrat_crossings.toml), outside CI |

One bench at one corner runs with `signoff sim signoff/gyrat.toml BENCH --corner CORNER --samples 0 --out build/sim/BENCH`, for example `signoff sim signoff/gyrat.toml dac --corner ss_cold --samples 0 --out build/sim/dac`; the corners are tt, ss_cold and ff_hot, and `--samples 5` adds the mismatch samples of the rows that have them. `.ci/run` does what CI does: it builds everything, runs `signoff run` on each configuration in signoff/, runs `make test`, and prints signoff/pending and its own wall time.

## Sign-off

The project needs the `signoff` command of this machine, which holds every bench figure to the specification's limits in signoff/gyrat.limits.toml (a copy of the locked limits) through signoff/gyrat.toml, and the drawn core and site each in a configuration of its own (signoff/gyrat_core.toml, signoff/gyrat_site.toml). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending.

The model bench (tools/model_bench.py) fits the model at -20, 40 and 100 C on the extracted core and site at each corner and compares it with them at -40, 0, 27, 85 and 125 C. It takes the comparator's offset and its three dither levels from the comparator bench's deck at the same corner, and the loaded reference taps from a transistor search of site A, whose codes the model must give within one code. The gradient bench (the same script with --gradient) makes the same fit and then bounds the error of a 10 C gradient over every quantisation phase of its four conversions at 2 and at 32 searches, with the fitted slope and offsets, each conversion moved by the decision bench's error at the latch and, at 32 searches, the noise bench's three-sigma noise added, both decks run at the same corner. It is a bench of its own so that the planted fault of the model's row reruns the model bench alone, which takes about a third of its time. The logic bench and reset test run in Icarus, and the flow bench times the routed sequencer with OpenSTA at the kit's slow and fast Liberty corners.

The current bench simulates the synthesised netlist of the sequencer at transistor level, not the routed one that `make flow-netlist` writes, because the routed netlist adds 23 % more transistors (clock tree, port and hold buffers) to a run that already stops with "timestep too small". Its OpenSTA figure comes from the routed netlist, which the bench builds with the stock flow in its own folder, since the flow bench rebuilds build/flow at the same time in CI.

The eight system runs (three corners and five mismatch samples at tt) take 50 to 63 minutes of CPU each on a busy host (63 minutes at tt on commit e05ca5a, design notes, Run time), so the bench's time limit is 100 minutes, and the limits' row order makes signoff start them first. In the CI run of commit 61033da the current bench started only when they ended, and CI took 64 minutes of wall time on 8 cores. `.ci/run` now runs the whole circuit's configuration with one job more than there are cores, so that the current bench runs beside the system runs, and the drawn blocks' configurations beside it. The CI run of commit ccae37a took 48 minutes, and that of commit d7ce020, with the dac bench's transistor searches and the comparator's five mismatch samples, 67 minutes of wall time and 385 minutes of user CPU over all its processes (`/usr/bin/time -v` around `.ci/run`).

The system bench runs the synthesised sequencer through d_cosim. Its two transients are joined by an ngspice `reset`, and Icarus's libvvp cannot be started a second time in one process, so the gate netlist is compiled with Verilator (ngspice's vlnggen) for d_cosim. Icarus runs the sequencer's mode test.

## Documents

- doc/datasheet.md: operating conditions, ports, timing, the characteristics at each corner, layout.
- doc/design_notes.md: loop equations and table, curvature correction, site slope, reference window, gradient budget, noise, layout, crossings, the sequencer's flow and bench, the model, design failures.
- doc/layout_core.png, doc/layout_site.png: the drawn blocks (tools/layout_png.py).
- doc/design_review.rst: the cases found in the review of the plan, their fixes and the runs that cover them.
