# Gyrat design notes

## Core loop

The core is an inverse-Widlar loop. M1 senses VO2 through a degeneration resistor and drives the diode side of a cascoded PMOS mirror, whose output (M = 2) feeds VO2. M2 is diode connected from VO2 to VO1, and the selected site's M3 carries I2 from VO1 to ground through its switch and its sense and return lines. A curvature correction adds a share of current to VO2 (next section), so I2 = M·I1 + Ishare. M2's bulk is grounded, so with η = gmb2/gm2

L = M'·gm1'·[1/gm2 + (1+η)·(1/gm3 + Rsw + 2Rw)], with gm1' = gm1/(1 + 2(gm1 + gmb1)·Rdeg)

k = 1 + (1+η)·M'·gm1'·(1/gm3 + Rsw + 2Rw)/(1 - L)

S = k·|dVGS3/dT| at fixed current.

M1 and a bias copy of it share the degeneration, hence the factor 2 in gm1'. M' is the mirror gain seen by the loop. The share falls when I1 rises, so M' = M + (Ishare/I1)·(gm_r/I_r)·(I_d/gm_d - ΔV), with the correction's devices named as below. Where the share is large M' turns negative and the loop is net negative feedback at DC.

We degenerate M1 with 167 um of rhigh (about 0.46 Mohm, carrying both M1 and its copy). The loop then sets I1 close to (VGS2 + VGS3 - VGS1)/(2·Rdeg), 0.47 uA at tt and 27 C, which is also the current of one mirror unit for the comparator's bias. M3 is W/L = 160 um / 4 um in eight fingers, deep in weak inversion at 1 to 4 uA, where its VGS falls fastest with temperature and its 640 um² gate keeps the site mismatch small.

M1 drains into vpb, one PMOS VSG below the supply, through a low-voltage cascode. The cascode gate vpc comes from a bias leg (a unit PMOS diode, 250 um of rhigh and a copy of M1), so every mirror unit keeps about I1 times that resistor across it, set by the ratio of two rhigh resistors. That is 0.37 to 0.39 V at tt, ss_cold and ff_hot, against PSP's saturation voltage of 0.16 to 0.28 V. At ss, -40 C and 2.97 V M1 has 1.40 V across it against a saturation voltage of 0.11 V (loop table below), where the stacked diodes of the first cut left it at 0.09 V against 0.12 V.

The start-up pulls nx up through two 0.3 um / 100 um PMOS devices, and an NMOS follower from nx injects current into VO2. Once the mirror runs it feeds the correction's diode md, and a 60 um / 4 um copy of md pulls nx down. That copy does not depend on how many sites are selected. With all four sites selected it carries 5.3 to 20 times the pull-up's current (1.2 to 1.9 uA against 0.08 to 0.25 uA, operating point with the kit's models at tt, ss_cold, ff_hot and the crossings ss and ff at -40 C and 3.63 V, and ss and ff at 125 C and 2.97 V). The injector's off-state current at ff_hot is then far below 1 fA in the model, against 0.1 % of I2 (4 nA).

A site change onto a discharged line dips VO1 by up to 120 mV and settles to 0.25 mV within 1.7, 2.3 and 1.3 us at tt, ss_cold and ff_hot (transient with our own deck, make-before-break, schematic), well inside the 8 us the sequencer waits.

The core draws 3.06 uA at tt and 27 C, 2.10 uA at ss_cold and 6.59 uA at ff_hot (operating point, site A selected), within its 8 uA budget at typical.

### Loop solution

We solve the loop with ngspice on the kit's models at each process corner and temperature, at the corner's supply (3.3, 2.97 and 3.63 V), with site A selected on its 200 ohm lines. `make table` (tools/loop_table.py) writes the tables below. "L sim" is the loop gain at 1 Hz with a voltage injected at M1's gate, "L eq" the closed form above with the operating point's gm and gmb, and "(neg)" marks a loop that is net negative feedback. k is S divided by M3's own slope at the same fixed current. S comes from a 1 K site-only trise step and Sdie from a 1 K whole-die step. "I2 site step" is the change of I2 for that site-only step. The second table takes a whole-die sweep from -40 to 125 C at each corner (schematic, corner supply).

<!-- loop table: written by tools/loop_table.py -->
| process | T (C) | I2 (uA) | I2 site step (%/K) | L sim (dB) | L eq (dB) | k | S (mV/C) | Sdie (mV/C) | M1 VDS / VDSAT (V) | VO1 (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.974 | -0.10 | -24.0 | -24.3 | 1.034 | 1.044 | 0.900 | 1.81 / 0.11 | 0.5754 |
| tt | 27 | 1.383 | +0.02 | -38.7 (neg) | -37.4 (neg) | 0.994 | 1.163 | 0.883 | 1.89 / 0.14 | 0.5153 |
| tt | 125 | 2.837 | +0.07 | -22.6 (neg) | -22.4 (neg) | 0.967 | 1.300 | 0.887 | 2.00 / 0.18 | 0.4294 |
| ss | -40 | 0.811 | -0.12 | -23.1 | -23.4 | 1.038 | 1.081 | 0.957 | 1.40 / 0.11 | 0.6145 |
| ss | 27 | 1.089 | -0.01 | -44.7 | -47.1 | 1.003 | 1.213 | 0.954 | 1.50 / 0.14 | 0.5498 |
| ss | 125 | 2.185 | +0.08 | -23.0 (neg) | -22.9 (neg) | 0.968 | 1.349 | 0.947 | 1.62 / 0.17 | 0.4576 |
| ff | -40 | 1.271 | -0.07 | -26.1 | -26.5 | 1.025 | 0.996 | 0.822 | 2.21 / 0.12 | 0.5368 |
| ff | 27 | 1.920 | +0.04 | -29.7 (neg) | -29.0 (neg) | 0.985 | 1.103 | 0.797 | 2.27 / 0.14 | 0.4824 |
| ff | 125 | 3.996 | +0.07 | -22.5 (neg) | -22.1 (neg) | 0.967 | 1.244 | 0.808 | 2.35 / 0.18 | 0.4044 |

| process | bow (mV) | bow (C at typical S, 27 C) | Sdie, best-fit line (mV/C) | ln I2 linear b | ln I2 square c | curvature c + b^2/2 | n*Ut*ln I2 square (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.57 | 0.49 | 0.883 | 0.553 | 0.076 | 0.229 | 7.8 |
| ss | 0.66 | 0.57 | 0.951 | 0.513 | 0.102 | 0.233 | 8.3 |
| ff | 0.48 | 0.41 | 0.800 | 0.590 | 0.044 | 0.218 | 7.0 |
<!-- end of loop table -->

L and the closed form agree within 1 dB except near 27 C, where the share and the mirror nearly cancel and L is below -28 dB anyway. A site-only step moves I2 by at most 0.11 %/K, so a 10 C gradient changes I2 by about 1 % and VO1 by under 0.5 mV, which k already contains. The loop bench's Middlebrook probe peaked at -18.5, -19.7 and -17.9 dB at tt, ss_cold and ff_hot on the extracted core (CI run of commit 61033da), and at -19.1, -20.9 and -18.6 dB on the schematic.

### Loop bench

The loop bench measures the loop only where the core has started on its own. It ramps the supply in 1 us with enable and the selects tied to it through 1 kohm, runs 40 us, and takes VO1 at the end. The operating point of the AC runs must put VO1 within 1 mV of that value, and VO1 must sit inside the DAC window (0.254 to 0.766 V). The loop's gain at 10 Hz must then be above -70 dB. Otherwise the bench prints an error line and no figure. It does this once with site A selected and once with all four sites selected, as in the power-up wait, and prints the peak loop gain of both cases under loop_gain_db, so the row holds both.

| Corner | Sites | VO1 (V) | Loop gain at 10 Hz (dB) | Peak loop gain (dB) | CPU (s) |
|---|---|---|---|---|---|
| tt | A | 0.5166 | -36.1 | -18.9 | 26.5 |
| tt | A to D | 0.4634 | -29.8 | -18.5 | |
| ss_cold | A | 0.6150 | -24.0 | -19.8 | 22.3 |
| ss_cold | A to D | 0.5732 | -25.6 | -19.7 | |
| ff_hot | A | 0.4049 | -23.2 | -17.9 | 17.3 |
| ff_hot | A to D | 0.3266 | -26.5 | -17.9 | |

These come from `signoff sim signoff/gyrat.toml loop --corner C --samples 0` (extracted core and site, schematic comparator), with CPU time from rusage for the whole run. A disabled core (en tied low in a hand-run copy of the same deck, with the window and start-up checks lifted) gives -152 dB at tt and -153 dB at ss_cold at 10 Hz, while its peak, -19.9 and -20.8 dB, comes from coupling at 0.8 to 2 GHz and would have met the -6 dB row. The planted fault mirror_off_on_enb holds the mirror off with en high. The start-up injector then sets VO2, VO1 ends at 0.685 V inside the window, and the loop gain at 10 Hz is -150 dB on the patched schematic core (hand-run copy at tt) and -135 dB on the patched extracted core (`signoff sim` on a patched copy at tt, 10.9 s of CPU), so only the floor catches it. The bench prints VO1 and the gain at 10 Hz of each case, under the rows loop_window and loop_dc_gain, and the peak loop gain only for a case that passes both, so a dead core fails loop_dc_gain by its figure (-135.2, -134.1 and -88.7 dB at tt, ss_cold and ff_hot under the fault, `signoff sim` on a patched copy of this bench) and loop_stability by having no value. A bench that only errors is not a caught fault: in the CI run of commit 1c2225f the loop bench stopped with an error under the fault, and signoff's faults check failed because no row went from pass to fail. The loop table's lowest figure, -45 dB at ss and 27 C where mirror and share nearly cancel, still clears the floor by 25 dB.

### Site slope

We fix S from the typical rows as the derived slope: 1.044, 1.163 and 1.300 mV/C at -40, 27 and 125 C. Gradients and every C-equivalent figure use S at the die temperature, by the quadratic through those three points (tools/figures.py). The nonlinearity divides each point's deviation from the best-fit line by S at that point's temperature and takes the worst, so a bend at the cold end counts about 25 % more than the same bend at the hot end. The linearity bench's site-only step gives 1.1583 mV/C at tt, 1.0758 at ss_cold and 1.2478 at ff_hot (drawn core and site, `signoff sim signoff/gyrat.toml linearity --corner tt,ss_cold,ff_hot --samples 0`, with the step read to a microvolt), so the derived slope misses the slow corner by +3.05 % and the fast one by -4.01 %, just outside the project's 4 % row. Read to six digits, as the bench first wrote it, the fast corner's step gave exactly 4.00 %, which met the row only by rounding. The attempts on this row so far: the derived S of the loop table before the correction feed was split gave 4.15 % at ff_hot (1.247 against 1.301 mV/C, linearity bench with the drawn blocks), the table after the split 4.00 % read to six digits and 4.01 % read to a microvolt. The row stays open, because rhigh's spread moves S at the corners and a single derived S(T) is what the firmware uses. Most of that comes from I2, which is 21 % lower at ss and 39 % higher at ff than at tt (27 C). At 27 C the loop solution gives S = 1.174 mV/C with the ss transistors and typical resistors, and 1.188 mV/C with typical transistors and wcs resistors, so rhigh's process spread causes about two thirds of the slope error. On five mismatch samples at tt the site slope spreads with a sigma of 0.65 %, since the core's own mismatch moves k and I2 for every site alike.

### Reference window

VO1 runs from 405 mV (ff_hot) to 615 mV (ss_cold) on the linearity bench (schematic, corner supply). Five mismatch samples at tt move its ends by a sigma of 1.5 mV at most, so we add 4.5 mV for mismatch, 10 mV of comparator offset (three sigma) and 5 LSB of guard at each end. That needs 386 to 635 mV, which we centre in the 512 mV span: VREFL is 0.254 V and VREFH 0.766 V, each a bench tap with 1 kohm of source resistance. This leaves about 150 mV of the span unused at each end and keeps the DAC output between 0.254 and 0.766 V, inside the comparator's 0.15 to 0.9 V. The core's own benches hold the comparator's other input at the mid-scale value, 0.510 V.

### Gradient budget

The budget below is a bound, every line added linearly, for a 10 C step between A and B at each corner's die temperature. Each figure is in C of the derived S at that temperature and names where it comes from.

| Gradient error (C) | tt, 27 C | ss_cold, -40 C | ff_hot, 125 C | Source |
|---|---|---|---|---|
| Derived S (mV/C) | 1.163 | 1.044 | 1.300 | `make table`, schematic |
| Quantisation of four codes at 2 searches | 0.88 | 0.98 | 0.77 | levels of the comparator bench (commit 9274f6d) through tools/phase_sweep.py |
| Quantisation of four codes at 8 and 32 searches | 0.89 | 0.95 | 0.80 | the same |
| Slope error, corner and heated 10 to 11 C | 0.01 | 0.55 | 0.57 | model bench, commit 1d8c65a (fit to the extracted core and site) |
| Slope spread from core mismatch, three sigma | 0.20 | 0.20 | 0.20 | five mismatch samples of the linearity bench (above) |
| Site slope mismatch and DAC INL | 0.10 | 0.10 | 0.10 | as in the first budget |
| Wire and switch drift | 0.05 | 0.05 | 0.05 | as in the first budget |
| Error at the decision, four codes | 1.07 | 1.73 | 0.30 | decision bench, commit 378fbdd (0.315, 0.456, 0.098 LSB) |
| Start tail after an edge | 0.00 | 0.00 | 0.00 | startup bench, commit 4d7405f (under 1e-6 LSB) |
| Noise at 32 searches, three sigma | 0.13 | 0.11 | 0.16 | noise bench, commit 00aab77 |
| Total at 2 searches, without noise | 2.31 | 3.61 | 1.99 | |
| Total at 32 searches, with noise | 2.45 | 3.69 | 2.18 | |

The quantisation line is the span of a conversion's error over one LSB, taken at the thresholds of the four levels and doubled for the two conversions that add and the two that subtract. The mean is rounded to half an LSB, so averaging does not halve it (Sequencer bench, Averaging): at 2 searches it holds 1 LSB when the half step is exact and grows with its error, and at 32 it holds 1 LSB whatever the step. The slope line now spans heated steps of 10 to 11 C, one LSB of site temperature, which is why it is larger than the 0.39 and 0.45 C of the plan.

The gradient bench (the model bench's fit, run with --gradient) bounds the first, second, fourth and eighth lines together, with each conversion's shift by the corner's error at the decision taken in the sign that pushes the gradient most, and prints it as gradient_worst_plain (2 searches) and gradient_worst_averaged (32 searches, the noise line added). The sweep over die temperature at calibration and at the reading, site B's offset and the heated step, each across one LSB, is printed beside it (gradient_grid_plain_c) and approaches the bound from below. With the decision row at its 0.1 LSB ceiling the same bounds were 1.23, 1.91 and 1.64 C at 2 searches and 1.37, 1.99 and 1.83 C at 32 (model bench, commit 1d8c65a). The error at the decision is therefore what keeps a gradient outside 2 C at tt and ss_cold, and both gradient rows stay open with it.

## Curvature correction

The kit's hv NMOS threshold bows concave over temperature, and M3 at a fixed current bows 6.9 mV from its best-fit line (5.7 C). In weak inversion VGS3 moves by n·Ut·ln I2, so what straightens VO1 is a convex n·Ut·ln I2(T), with a square term of about 10 mV in x = (T - 42.5 C)/82.5 C. A current Iref·exp(ΔV/(n·Ut)) with a fixed ΔV does not help on its own, because M3 turns it back into the constant ΔV. The sum of a flat current and a share that rises as exp(-ΔV/(n·Ut)) does, since the share takes over at the hot end.

The share is made by three NMOS devices at the core's temperature. A mirror unit feeds the diode md, whose copy mk sinks half that current through rcorr (170 um of rhigh), so mr's gate sits ΔV = 112 to 152 mV below md's. Because ΔV is a copy of I1 across a resistor of the same kind as the degeneration, it is a resistor ratio times VGS2 + VGS3 - VGS1, so the resistor's process spread does not reach the exponent. md and mr are of one type, so most of the threshold's process shift cancels too (md and mk are 16 um / 8 um for matching, mr is 66 um / 4 um). Eight PMOS units return mr's current to VO2, where it joins I2. The share is 0.11 uA at -40 C, 0.49 uA at 27 C and 1.8 uA at 125 C, out of an I2 of 1.0, 1.4 and 2.9 uA (tt).

We first repeated the ideal-current probe with the new M3 (I2 = 1 uA·exp(b·x + c·x²) into M3 alone, `.dc temp`, typical model).

| b | c | bow tt (mV) | bow ff (mV) |
|---|---|---|---|
| 0 | 0 | 6.95 | 6.93 |
| 0 | 0.2 | 2.29 | 2.23 |
| -0.3 | 0.3 | 1.38 | 1.34 |
| -0.5 | 0.2 | 4.79 | 4.75 |
| -0.7 | 0.3 | 2.92 | 2.97 |

A steeply falling current no longer helps, unlike the 5/1 device in moderate inversion, because in weak inversion a falling current adds a concave term. We then probed two-share currents I2 ∝ 1 + E0·exp(±A·(1/T - 1/T0)), T0 = 315.65 K, which is the form the devices above can make. A falling share reached 1.5 to 1.7 mV at A = 1500 K, E0 = 1 to 2, and a rising share 1.0 to 1.1 mV at A = 2000 K, E0 = 0.5 (tt and ff alike). We chose the rising share, because it also lowers I2 at the cold end, where S is smallest.

Attempts on the transistor-level core:

| Attempt | rcorr (um) | mr | md, mk | bow, tt / ss / ff |
|---|---|---|---|---|
| Own probe deck, first sizes | 300 | 88/4 | 8/4 | 1.91 mV (1.54 C) at tt |
| Own probe deck, scan of rcorr from 150 to 500 um | 250 | 44/4 | 8/4 | 0.57 / 1.01 / 0.24 mV |
| Own probe deck | 225 | 66/4 | 8/4 | 0.51 / 0.47 / 0.43 mV |
| Linearity bench, that core | 225 | 66/4 | 8/4 | 0.44 C at tt, 0.16 to 0.76 C on five samples |
| Linearity bench, every correction device at L = 8 um, 4/8 PMOS units | 225 | 132/8 | 16/8 | 0.40 C at tt, 0.20 to 0.66 C on five samples |
| Linearity bench, md and mk at 16/8 | 225 | 66/4 | 16/8 | 0.18 / 0.20 / 0.19 C, 0.14 to 0.45 C on five samples at tt |
| Resistors scaled by 1/1.2 for I1 = 0.465 uA, rcorr 188 um | 188 | 66/4 | 16/8 | 0.29 / 0.36 / 0.37 C |
| rcorr retuned (164 to 200 um scanned) | 170 | 66/4 | 16/8 | 0.14 / 0.16 / 0.20 C, 0.25 to 0.46 C on five samples at tt |
| Final, cascode bias resistor 167 to 250 um | 170 | 66/4 | 16/8 | 0.165 / 0.188 / 0.178 C, 0.27 to 0.48 C on five samples at tt |

The linearity bench gives 0.179 C at tt, 0.204 C at ss_cold and 0.166 C at ff_hot with each deviation taken over S at its own temperature (`signoff sim signoff/gyrat.toml linearity --corner C --samples 0`, extracted core and site), under both the 1.5 C limit and the 0.75 C stretch. Over S at 27 C, as the figure was first taken, the same sweeps gave 0.165, 0.188 and 0.178 C. The other figures in this section, the crossings and the five-sample spreads, are over S at 27 C. The crossings give 0.162 C at ff, 125 C and 2.97 V and 0.161 C at ss, -40 C and 3.63 V. Over rcorr from 164 to 176 um the bow stayed under 0.31 C at all three corners, so ±3.5 % on the exponent costs little. The curvature of ln I2, c + b²/2, is 0.229, 0.233 and 0.218 at tt, ss and ff (the generated loop table above, `make table`, schematic), within ±5 % of its typical value. Mismatch in the core moves the bow more than process does, because a 1 % error in ΔV changes the share by 4 to 7 %.

## Site offset drift

The offsets are stored at power-up and used at whatever temperature the die reaches later. A site's threshold mismatch reaches VO1 through k, which runs from 1.03 to 0.97 over the range, and a mismatch of the current factor adds n·Ut·ln(β ratio), which grows with absolute temperature. The linearity bench therefore prints offset_drift_c, the largest error of an offset stored at one temperature of its -40 to 125 C sweep and used at another, divided by S at the temperature of use. We hold it to 0.1 C, the share of the gradient budget that is left beside quantisation, slope error, slope mismatch and wire drift, split with the noise estimate.

On five mismatch samples at tt (`signoff sim signoff/gyrat.toml linearity --corner tt`, schematic) the drift is 0.006 to 0.092 C with M3 at 160 um / 4 um, so the row is met. The planted fault site_switch_length (site B's switch ten times too long) moves this row as well as the model's: on a patched copy the linearity bench reads an offset drift of 25.0 C at tt (extracted core), and 3.25 C of nonlinearity. The fault's run of this row simulates the three corners and the five mismatch samples, as the sign-off does. Mismatch moves the drift by under 0.1 C, so every one of those runs fails by itself. The first cut's 5 um / 1 um M3 drifted 0.39 to 0.96 C and a 20 um / 4 um M3 0.07 to 0.32 C.

The larger M3 lowers VO1's flicker noise. From 1 Hz to 1 kHz VO1 alone carries 8.9 uV rms against 28.2 uV with the first cut, but from 1 kHz to 1 GHz it carries 81.6 uV against 61.7 uV, because I2 is higher and the correction's share adds its own noise (.noise on the core and the sites at tt with our own deck, schematic, 2 pF of MIM on VO1 in both).

## Noise

ngspice has no periodic noise analysis, so the noise bench is an estimate from .noise with the core, the DAC and the preamplifier at their operating point. The DAC is set to the code nearest VO1 at each corner, so the preamplifier sits at its balanced gain. The output noise over the preamplifier's gain at 1 kHz is split at 1 kHz into a low band and a white part, and each band into the selected site's own share and the share common to every site (core, DAC and comparator), from each device's integrated share.

A conversion of N searches carries the white noise w at the comparator input as w/sqrt(N) and its low band unaveraged. A gradient, (read_q - read_p) - (cal_q - cal_p), takes four conversions. The site's own low band s never cancels and counts four times. The common low band enters each pair of conversions as a difference over the time T between them, so its spectrum is weighted by 4 sin²(πfT): the reading's pair is one conversion apart (18, 48 and 168 us at 2, 8 and 32 searches) and the calibration's up to three (site A against site D). Calibration and reading are taken as independent. The bench takes the common part's spectrum to have the shape of the whole low band's, whose site share is about a tenth, and writes the density table beside its figures. The variance of a gradient is then 2w²/N + 2w²/Ncal + 4s² + D(T(N)) + D(3T(Ncal)), where D is the weighted integral of the common low band. Before commit 00aab77 the bench took the common part as independent in all four conversions, which is far too pessimistic for flicker noise two conversions apart and alone used up the 0.15 C of the averaged row.

| Corner | White (uV rms) | Low band, site and common (uV rms) | Gradient at 2, 8 and 32 searches, 3 sigma (C) | Frozen by a calibration at 2 and at 32 (C) |
|---|---|---|---|---|
| tt | 140.6 | 3.10, 28.8 | 0.513, 0.257, 0.132 | 0.363, 0.094 |
| ss_cold | 106.1 | 2.93, 26.1 | 0.431, 0.216, 0.112 | 0.305, 0.081 |
| ff_hot | 195.1 | 3.39, 36.0 | 0.637, 0.319, 0.163 | 0.450, 0.117 |

These come from `signoff sim signoff/gyrat.toml noise --corner C --samples 0` on commit 00aab77 (extracted core and site, DAC and comparator schematic), 35 to 40 s of CPU a corner. The common low band after the reading's difference is 0.41, 1.09 and 3.73 uV at 2, 8 and 32 searches at tt, against 28.8 uV undifferenced. The white part falls from 222.8 uV (commit fbe8b35) with the bandwidth cut and the larger preamplifier tail (Comparator). noise_gradient, the figure at 2 searches, stays far over 0.15 C. noise_gradient_averaged is met at tt and ss_cold and missed at ff_hot, where the white part is largest.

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

The bench also splits each band into the part that the selected site and its lines make, which does not cancel between two sites, and the part common to both sites (core, DAC and comparator), from each device's integrated share of two further .noise sweeps. At tt the site makes 3.1 uV of the 28.5 uV low band and 26.7 uV of the 222.8 uV white part, and the common part is 28.2 uV and 220.0 uV (same runs). The input pair alone makes about 170 uV white on each side, and the preamplifier's load resistors about 85 uV each. M3's flicker is small in the drawn 160 um / 4 um site, so the low band is now mostly the input pair's and the core mirror's flicker.

One more attempt on the white part, with the preamplifier's tail doubled to sixteen mirror units (8 uA, a probe copy of the comparator at tt, same bench): the gain at 1 kHz rose from 4.98 to 8.34 and the white part fell from 231.5 to 192.2 uV, so the estimate went from 0.857 to 0.718 C. The comparator would draw about 4 uA more, beyond its 10 uA budget line, and the dither step, a ratio of currents times I/gm of the pair, would move, so we did not adopt it then. The adopted design takes 6 uA with the bandwidth cut instead (Comparator).

A bound shows why an eightfold cut is hard. A path that settles from a full-scale step to 0.25 LSB in about 240 ns has a noise bandwidth of at least about 5 MHz. Over that bandwidth the DAC's mid-scale resistance (about 140 kohm of string and the tree) alone gives over 100 uV, where the whole gradient budget allows about 32 uV of white noise at S = 0.9 mV/C. The same bound puts the input pair's share near sqrt(kT/(gm·tau)), about 75 uV at its present 2 uA a side. Meeting the row at 2 searches needs a much lower DAC resistance (which the 1 kohm reference taps turn into gain error), several times the preamplifier current, or more time or more searches per conversion.

## DAC

The DAC is a string of 512 rppd segments between the reference taps and a binary tree of 1022 thick-oxide NMOS switches (1 um by 0.45 um), bit 0 at the string. Each segment is 2 um by 2 um, about 300 ohm, so the string is about 150 kohm and carries about 3.4 uA of reference current. Through the two 1 kohm taps that current lifts vrefl and lowers vrefh by 3.10, 3.36 and 3.66 mV at ss_cold, tt and ff_hot (tap_error_lsb of the dac bench), so the loaded span is 505.3 mV at tt, 1.3 % short of 512 mV. The LSB that the firmware uses must be the loaded one (0.987 mV at tt). The system bench already takes its LSB and expected codes from the loaded vrefl and vrefh in its waveforms. The linearity bench's window margins are now taken against taps moved in by 3.7 mV (tools/figures.py), which lowers them by that much. The model bench takes the loaded taps at each corner from its own transistor search, and only the model's defaults, which the logic bench uses, keep the unloaded 0.254 and 0.766 V.

### Settling at the latch

A trial code moves every tree node whose bits change, and that charge returns through the string. The slowest part is the string's own distributed mode, about R·C/π², which with the first-cut segments (1 um by 4 um, 563 kohm in all) was near 170 ns. The square segments keep the same area and capacitance at about a quarter of the resistance.

The dac bench drives the tree through nine up-shifters, each input from a logic-level source through 1 kohm with 2 ns edges and each gate line loaded with 100 fF. The comparator, biased from the core, loads vdac and its strobe comes through a tenth up-shifter, so the latch fires and resets at every trial as in a search. A search's first trial (256) is set one clock cycle early and has 750 ns to its latch, and every later code is set at a rising edge and latched at the next falling edge, 250 ns later. The bench reads vdac at the falling edge at the up-shifter inputs, about 243 ns after the up-shifters have moved the tree, and compares it with the operating point of the same code. It runs two whole searches, 255 to 256 to 384 down to 257 and 250 to 256 to 128 up to 255, and the steps 0 to 256 to 320 and 511 to 256 to 192.

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| Worst error at the latch (LSB) | 0.051 | 0.038 | 0.065 |
| Step of the worst error | 256 to 192 | 256 to 192 | 258 to 257 |
| Worst first trial into 256, 750 ns (LSB) | 0.00002 | 0.000003 | 0.00003 |
| 0 to 511 within 0.25 LSB, from the input edge (ns) | 45.9 | 67.4 | 87.4 |
| Static error against the loaded taps (LSB) | 0.022 | 0.020 | 0.019 |
| Bench CPU, rusage (s) | 809 | 1388 | 1294 |

These come from `signoff sim signoff/gyrat.toml dac --corner C --samples 0` on the schematic, one corner at a time. The ss_cold column is from the deck that keeps each code's operating point and reads the last trial's decision inside the run (below); tt and ff_hot are from an earlier deck, which at ss_cold took 1376 s and gave the same latch and static figures and 45.1 ns of settling.

The first search also checks the comparator's decisions. Its VO1 (at inp, through 50 kohm) is set half an LSB above code 256 plus 0.3 mV, a typical threshold (the offset and half the dither step), so the search must end at 256 after a conversion at 255. Every decision is read just before the next rising edge and compared with the sign of VO1 minus the code's settled output and that threshold, and the bench prints the count of wrong ones (search_decisions, held at 0 at every corner). Every step stays below 0.1 LSB at every corner. At ff_hot the error grows toward the low bits (0.025, 0.044 and 0.065 LSB for the steps into 260, 258 and 257), where one up-shifter drives up to 512 switches. We take the cause to be the overlap of d and db, which briefly shorts neighbouring taps along the whole string, but no probe has confirmed it. The 0 to 511 settling now includes the up-shifter delay and that overlap, and at ff_hot it leaves 13 ns of the 100 ns row. Break-before-make drive in the up-shifter is the next lever for both and was not tried.

The square segments do not change the DAC's transient CPU. The former dac bench's 600 ns transient (code 0 to 511, gates through 2 kohm, ss_cold, run by hand from the deck that signoff wrote, with `rusage all`) took 22.5 s, 641 time points and 1419 iterations with the first-cut string and 23.3 s, 645 points and 1460 iterations with the new one, about 16 ms an iteration in both. The switch count is unchanged, so the system bench should keep its pace. The dac bench first took about 23 minutes of CPU a corner, most of it in 30 operating points with gmin stepping and 12 us of transient. It now solves each code's operating point once and keeps it for every later search that steps to that code (20 distinct codes of the 30), which brought ss_cold from 1376 to 809 s, so its time limit of 60 minutes is more than 1.5 times its CPU.

## Comparator

### Dither levels

The preamplifier's dither source is one core mirror unit split into 32 equal 1 um by 8 um parts. Six of them (about 94 nA) steer into the tap of one load or the other for the half-LSB step, three do the same for the quarter-LSB step, and the other 23 are dumped. Each step is then a ratio of currents times I/gm of the pair times the tap's share of the load, so it follows no bias level. The level is 2·dither + dither_quarter quarters of an LSB. The rhigh leg below each tap is 30.5 um, which centres the half step with the 6 uA tail.

| Level (LSB of 1 mV), schematic comparator | 1/4 | 1/2 | 3/4 |
|---|---|---|---|
| tt | 0.254 | 0.512 | 0.770 |
| tt, five mismatch samples | 0.254 | 0.488 to 0.535 | 0.746 to 0.770 |
| ss_cold | 0.254 | 0.512 | 0.746 |
| ff_hot | 0.254 | 0.488 | 0.723 |

These come from `signoff sim signoff/gyrat.toml comparator --corner C` on commit 9274f6d (five samples with `--samples 5` at tt). The bench finds level 0 to 19.5 uV and the others to 23.4 uV, so the levels move in steps of about 0.02 LSB. The half level sits within the locked 0.35 to 0.65 LSB with 0.12 LSB to spare on either side, and the quarter and three-quarter levels are within 0.004 and 0.02 LSB of ideal on the samples, against the 0.1 LSB of their rows.

### Bandwidth and settling

A 37.5 fF MIM capacitor (5 um by 5 um) across the preamplifier outputs and a tail of twelve mirror units (6 uA) bring the white noise at the comparator input from 222.8 to 140.6 uV at tt (Noise). The preamplifier saturates near 120 mV of input, so after a large step it must recover before the latch fires. The comparator bench steps inn through 140 kohm from 128 and 64 mV away, both ways, to 0.1 mV past the threshold on the other side, and reads the latch input 244 ns later against its settled value, referred to the input (settle_residue_lsb). It reads 0.0115, 0.034 and 0.0062 LSB at tt, ss_cold and ff_hot, with no wrong decision. The residue referred to the input scales with I/gm of the pair, which stays put in weak inversion, so the larger tail does not slow it.

| Attempt, same steps | White at tt (uV) | Residue at ss_cold (LSB) |
|---|---|---|
| 54 fF, 4 uA tail | 141.0 | 0.104 |
| 73.5 fF, 4 uA tail (probe at tt) | | 0.12 at tt |
| 96 fF, 4 uA tail (probe at tt) | | 0.36 at tt |
| 37.5 fF, 4 uA tail | 153.6 | 0.026 |
| 45.4 fF, 4 uA tail | 147.0 | 0.053 |
| 37.5 fF, 6 uA tail (adopted) | 140.6 | 0.034 |

The comparator now draws 10.0 uA at tt, 7.9 uA at ss_cold and 14.7 uA at ff_hot (comparator bench). Each o1 and o2 output of the latch drives a chain of three identical inverters into the hold latch (Design failures, decision memory in the latch).

### Error at the decision

The decision bench (benches/decision.sp) drives VO1 from the extracted core with site A on its lines, and vdac from the DAC through nine up-shifters fed from 1 kohm sources with 2 ns edges and 100 fF gate loads, with the comparator biased from the core and its strobe through an up-shifter. Both reference taps ride on one bench source, so VO1 can be placed against a threshold while the core drives it. An operating point gives VO1, a DC sweep of the taps at each threshold code (256, 384 and 320) finds the chain's settled zero crossing, and a bisection of single strobes at code 256 finds the latch's own offset. VO1 is then set 0.1 LSB above or below each code's threshold, and seven runs follow the dac bench's timing: the preset first trial from either end (0 to 256, 511 to 256), the mid-scale carry (255 to 256), the 128 LSB step (384, 256, 384) and the 64 LSB step (320, 256, 384, 320), each both ways.

settle_error_lsb is the latch input (latch_p - latch_n) at the latch instant of each run's last trial against its settled value at the same code and taps, divided by the chain's gain there, in loaded LSB. It holds the DAC error, VO1's kick and both stages' memory together, which is the signal the latch decides on. vo1_vdac_error_lsb prints the VO1 - vdac part alone, and wrong_decisions counts every decision of every run against the side VO1 was placed on.

| Attempt (decision bench, worst of the seven runs) | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| First comparator, 2 pF on VO1 | 0.315 | 0.444 | 0.098 | commit 9695bbf |
| First comparator, 0.5 pF on VO1 | | 0.343 | | probe copy of a11e6a6 |
| First comparator, no MIM on VO1 | 0.177 | 0.286 | | probe copy of a11e6a6 |
| Bandwidth cut and 6 uA tail | 0.401 | 0.572 | 0.118 | commit 4d7405f |
| The same with cross-coupled overlap dummies (adopted) | 0.315 | 0.456 | 0.098 | commit 378fbdd |
| The same with the pair's well on vdda | 0.169 | | | probe copy of 378fbdd |

The figures are settle_error_lsb in loaded LSB from `signoff sim signoff/gyrat.toml decision --corner C --samples 0` (extracted core and site, DAC and comparator schematic), about 9 minutes of CPU a run. In every run at tt and ss_cold the worst case is the 128 LSB step from 256 to 384 with VO1 placed 0.1 LSB from the 384 threshold, and almost all of it is VO1 itself (VO1 - vdac 0.244 and 0.352 LSB with the adopted comparator), so the row is unmet at tt and ss_cold and one search there decides wrongly (step_search_decisions). The DAC alone is within 0.065 LSB (dac bench).

The kick does not decay with VO1's own time constant. Without any MIM on VO1 it peaked at 4 mV and still decayed with about 110 ns, the preamplifier's recovery, and VO1 without VDDL rose to 70.7 mV at ss_cold against the 50 mV of its row, so VO1 keeps its 2 pF. A probe of the 256 to 384 step at tt (one run of the decision deck writing the preamplifier's nodes) shows pre_p and pre_n swinging 0.33 V and the tail rising 88 mV, with VO1 1.53 mV high at its peak and 0.28 mV high at the latch. The input device's gate-drain overlap (5.5 fF from a small AC deck) carries about a quarter of that, and cross-coupled dummies (16 um by 1 um, off, well on vdda, gate on one input, drain and source on the opposite output) cancel it. The rest comes through the pair's gate-to-well capacitance, because the pair's well is tied to the tail: about 17 fF times the tail's 88 mV. Moving the well to vdda cut the error to 0.169 LSB at tt but gives up the tail cascode's headroom at 0.9 V common mode, so it was not adopted. A well held at the tail's DC level through a large RC, a clamp on the tail's travel, or an isolating input stage are the levers left. With the dummies the comparator bench keeps its levels at tt, works at both common modes, and its settling residue falls from 0.0115 to 0.0027 LSB; the white noise at tt falls from 140.6 to 137.7 uV.

## Real-number model

The model (model/gyrat_analog.sv) stands in for the core, the four sites, the DAC and the comparator in logic testbenches. Each site's VO1 is a whole-die term plus a site term, with x = T - T0 and T0 = 40 C:

VO1_i = VO1(T0) - Sdie·x + B·x² - r_i·S(Tdie + r_i/2) + offset_i, with S(T) = S0 + S1·x + S2·x²

where r_i is the site's rise above the die and the site term is the integral of S over the rise, taken at its midpoint. The offsets are constant, as the calibration assumes. Sites selected together (the power-up wait) share I2 as weakly inverted diodes in parallel, so VO1 = -n·Ut·ln Σ exp(-VO1_i/(n·Ut)), with n also a quadratic in x. The DAC gives VREFL + code·(VREFH - VREFL)/512. At the rising edge of strobe the comparator decides high when VO1 - VDAC is above its offset plus half the dither step, or minus half the step with dither high, and the decision follows 20 ns later and holds until the next strobe. With en_a low VO1 is 0 and the decision low.

The model bench (tools/model_bench.py) fits and checks the model at the corner signoff gives, on the extracted core and site:

- The fit runs are `.dc temp` sweeps at -20, 40 and 100 C: site A alone, site A with a site-only step of +5 C and -5 C (S by central difference), sites B, C and D alone (offsets against A at 40 C), and all four sites together (n from the drop, n·Ut·ln 4).
- Each fitted term is the quadratic through its three points.
- The check runs are a separate deck at -40, 0, 27, 85 and 125 C: each site alone, site A heated by 10 C (cooled by 10 C at 125 C, to stay in range) and all four together.
- The fitted parameters go into an Icarus testbench, which reads the model's VO1 at the same points and runs a dithered 9-bit search at each, whose codes must follow VO1.

The figure is the worst VO1 error of a single site, heated or not, over the five temperatures. The error with all four sites selected is printed but not judged, since the sequencer never converts in that state. The model has no settling, noise or DAC INL.

The conversion's parameters come from the same corner. The bench runs the comparator bench's own deck (benches/comparator.sp) with the corner's header and takes the comparator's signed offset and its dither step from it. A transistor search of site A at the die temperature (core, sites, DAC and comparator, the code set through 2 kohm at VDDA levels) then gives the loaded reference taps and each search's code. It tries the code that the model's equations give for the transistor VO1 and the code above it in one transient, each judged on the second of two strobes, and where those two do not bracket VO1 it walks on one code at a time, each from its own operating point. The bench prints both codes beside the model's (search_code_difference), and fails when no bracket is found within six codes.

| Corner | Sdie, S at 40 C (mV/C) | n | Error at -40, 0, 27, 85, 125 C (mV) | Heated site (mV) | Four sites (mV) |
|---|---|---|---|---|---|
| tt | 0.883, 1.174 | 1.487 | 0.03, 0.14, 0.11, 0.09, 0.39 | 0.37 | 0.39 |
| ss_cold | 0.949, 1.224 | 1.480 | 0.23, 0.09, 0.09, 0.07, 0.36 | 0.33 | 0.45 |
| ff_hot | 0.802, 1.116 | 1.515 | 0.11, 0.15, 0.10, 0.08, 0.33 | 0.32 | 0.26 |

These come from `signoff sim signoff/gyrat.toml model --corner C` (model against the extracted core and site), against the 2 mV of the specification. Each corner takes about 16 s of CPU. The largest error is at 125 C, where the quadratic is extrapolated furthest. A first fit that held n constant missed the four-site case by 4.2 mV at 125 C.

The planted fault draws site B's switch 4.5 um long instead of 0.45 um. Its drop moves site B by 6 mV at -40 C and 31 mV at 120 C against A (tt), which a constant offset does not follow, and the bench reads 17.5 to 22.0 mV at the three corners.

## Layout

The core and the site are drawn in Magic by one Tcl script each (layout/gyrat_core.tcl, layout/gyrat_site.tcl), which places the kit's device generators and wires them. `make layout` builds both GDS files into build/gds and the site's own extraction into build/site. doc/layout_site.png and doc/layout_core.png are drawn from those files by tools/layout_png.py (`make layout-png`).

### Site

M3 is eight 20 um fingers of 4 um length, with one finger-sized dummy on each side at a 0.6 um gap, all inside one substrate ring. Gate contacts sit on top only. A Metal1 bar joins the gates, a short bridge ties each drain column to it, and the sources and all dummy terminals drop to a Metal2 return strap below the devices. The finger width, finger count and length are set at the top of the script.

Magic's flat extraction carries no instance parameters, so an extracted site could not be heated. tools/site_extraction.py takes Magic's netlist (`signoff extract` on layout/magic_site.toml) and adds trise=0 to the subcircuit and trise={trise} to every MOS in it. It refuses a netlist whose MOS count differs from the schematic's finger count. Both signoff/gyrat_site.toml and signoff/gyrat.toml give this file through the `extracted` key. In signoff/gyrat_site.toml the site is the only cell, and the core, comparator, level shifter and VDDL detector enter the linearity bench as included schematics, so the row is judged on the extracted site.

### Core

Devices sit in ten rows: the three rhigh resistors, the start-up and curvature-correction NMOS, the switches with M1 and M2 in the middle of the NMOS rows, then the PMOS rows. Every terminal leaves its device on a vertical Metal2 stub (gates and resistor heads upwards, sources and drains downwards) to a Metal3 track of its net in the channel next to the row. Every track ends on a Metal4 spine of its net left of the rows, and the ports are labelled on the spines. The filter capacitors stand left of the spines and reach them on Metal5.

The mirror is split into half units (1 um by 4 um), so that each of two rows holds an output, a reference and an output half (B A B), with a dummy at both ends. The cascode rows repeat the pattern. The resistors are ten straight strips each (16.7 um for rdeg, 25 um for rbias and 17 um for rcorr), joined head to head and foot to foot. The NMOS rows sit in a substrate ring and the PMOS rows in one well with its own tie ring, and every channel holds a tie strip.

### Schematic changes for LVS

- The estimated wire loads cw_vo2, cw_vo1 and cw_vpb are removed from the core, because ideal capacitors fail LVS and the extraction now carries the wiring.
- The 36 um by 36 um VO1 capacitor is four 18 um by 18 um units in parallel. The kit's MIM generator stops at 30 um.

### Results

DRC (the kit's KLayout deck) finds no error in either block, and LVS matches both. Each figure below is from the typical, slow-cold and fast-hot corners of the named run.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Site nonlinearity, extracted site (at most 1.5 C) | 0.165 C | 0.187 C | 0.178 C | `signoff run signoff/gyrat_site.toml` |
| Site-only slope S, extracted site | 1.158 mV/C | 1.075 mV/C | 1.247 mV/C | `signoff sim signoff/gyrat_site.toml linearity --corner X` |
| Site-only slope S, schematic site | 1.158 mV/C | 1.075 mV/C | 1.247 mV/C | the same with `--schematic` |
| startup_settle, extracted core (at most 20 us) | 4.31 us | 5.61 us | 3.38 us | `signoff run signoff/gyrat_core.toml` |
| startup_settle, schematic core | 3.54 us | 5.97 us | 3.34 us | `signoff sim signoff/gyrat_core.toml startup --corner X --schematic` |
| Nonlinearity, extracted core and site | 0.309 C | no operating point | 0.369 C | `signoff sim signoff/gyrat.toml linearity --corner X --samples 0` |
| supply_shift, extracted core and site | 0.105 C | no operating point | 0.090 C | `signoff sim signoff/gyrat.toml supply --corner X` |

The extracted site holds 108 fF of wiring and the core 923 fF, and the blocks take 1,163 um2 and 22,484 um2. The site's own extraction keeps all of Magic's capacitors.

With the extracted core, the operating point of the linearity and supply benches at ss_cold is not found (gmin and source stepping fail, then the transient operating point), while the loop bench at ss_cold solves (-19.7 dB) and the startup bench's power-up reaches VO1 = 574 mV against 573 mV on the schematic. Hand-run copies of the supply deck at ss_cold isolate the cause. The schematic core solves, the schematic core with its resistors cut into the drawn ten strips solves, and the schematic core with the mirror and cascode units split into the drawn 1 um halves fails like the extracted one. The halves carry a different current per width from the 2 um units of the bias leg, the correction feed and the share mirror (narrow-width effect), so the drawn mirror is not the schematic's mirror in every respect that the model sees. The core's schematic must describe the units as drawn, with its other mirror units the same halves, and the design be checked again. Until then the rows stay listed as pending.

Further hand-run copies of the supply deck and of an operating point of the core alone with its four lines (kit models, ss, -40 C, 2.97 V, own decks outside signoff) narrow it down. Two 1 um by 4 um PMOS halves carry 15 % more current than one 2 um by 4 um unit at the same gate voltage at ss and -40 C, 8 % more at tt and 27 C and 3 % more at ff and 125 C (1 um by 1 um cascode halves alike). The correction's feed (xmf_p, xmf_c) is still a 2 um unit on vpb, so with the drawn halves it carries less than I1, ΔV falls from 153 to 143 mV at ss_cold and the share grows. With the halves and the 2 um feed, gmin and source stepping fail on the core alone, and with the eight drawn dummies the supply bench's operating point turns to NaN. With the feed also split into two halves of each kind, gmin stepping converges again, with and without the dummies, and the supply deck's sweep at ss_cold runs through. VO1 is then 615.14 mV against 615.13 mV with the 2 um units, where the halves with a 2 um feed gave 615.92 mV. The open loop, swept at M1's gate on the core alone, crosses VO2 once (1.495 V), with the 2 um units, the halves and the extracted core alike. The feed is now two halves of each kind in the schematic and in the drawing (DRC clean, LVS match and the planted LVS fault caught, `signoff run signoff/gyrat_core.toml`). With the drawn blocks at ss_cold the supply bench gives 0.029 C (`signoff sim signoff/gyrat.toml supply --corner ss_cold`) and the linearity bench 0.185 C, a slope error of 3.96 % and window margins of 204 and 151 mV (`signoff sim signoff/gyrat.toml linearity --corner ss_cold --samples 0`). The loop table (`make table`) and every bench of the whole circuit at every corner (the CI run of commit 61033da) have since been rerun on this change.

### Failures met while drawing

- **Gates left open in the site.** The generator centres its cell, so with gate contacts on top only the channel sits 0.095 um below the cell's centre. The first drain-to-gate bridges were placed from the cell's bounding box, missed the drain columns, and left three gate nets open (LVS) and a Metal1 notch (M1.b). The bridges are now placed from the channel's edge.
- **Thick-oxide ring.** A substrate ring of thick-oxide diffusion gave ThickGateOx strips under the 0.86 um minimum width (TGO.f). The rings are thin-oxide taps.
- **Generator's gate strap.** The generator's conn_gates option brings its Metal2 0.15 um from the contact columns (M2.b). The scripts join the gates with their own Metal1 bar.
- **Resistors not recognised.** Magic writes rhigh without EXTBlock and nSD, so the kit's LVS saw no resistor. tools/resistor_layers.py adds both layers over each resistor, grown by 0.18 um, when the core's GDS is built.
- **Stubs joined across a channel.** A net with a track in both halves of one channel (a resistor head below and a drain above) first had every stub run to both tracks, which put stubs 0.1 um apart (M2.b). Each track now takes only the stubs from its own side. Vias from the capacitor links to the Metal3 layer also shorted vo1, vo2 and vpb through tracks at the same height, so those links now land on Metal4 only.
- **Latch-up spacing.** The 110 um rows left diffusion more than 20 um from a tie (LU.a, LU.b). A tie strip runs across every channel.
- **Area rules.** The 0.3 um wide start-up PMOS, the resistor heads and spines with one tap broke the Metal1 to Metal4 minimum areas (M1.d to M4.d). The script enlarges each of them.
- **Row judged on the schematic.** With the other blocks listed as cells without layout, signoff judged the site's row on the schematic. They are included as schematics in the site's and core's configurations instead.
- **Half units in the mirror.** B A B in each of two rows needs the 2 um reference and output units split into 1 um halves. LVS merges the halves, but the model does not treat two 1 um devices as one 2 um device, and with the halves the extracted core loses its operating point at ss_cold (see Results). The fix is in the core's schematic and is still open.
- **Extraction before the file exists.** `signoff extract` refuses a configuration whose `extracted` file is missing, so the build step extracts through layout/magic_site.toml, which has no such key.

## Crossings

We ran each block's shortest bench once at the crossings that the specification's ranges allow (`make crossings`, crossings/gyrat_crossings.toml, drawn core and site, the other blocks schematic). The corners are ss at -40 C and 3.63 V, ff at -40 C and 3.63 V, ff at 125 C and 2.97 V, and the passives against the transistors both ways (ss, -40 C, 2.97 V with bcs resistors and capacitors, ff, 125 C, 3.63 V with wcs). Every block works at every crossing.

| Bench, figure | Least | Greatest | Crossings missed |
|---|---|---|---|
| startup, settling (us) | 2.66 | 4.83 | |
| startup, VO1 with VDDL absent (mV) | 15.2 | 20.1 | |
| loop, peak loop gain (dB) | -19.7 | -17.8 | |
| supply, VO1 shift for 2.97 to 3.63 V (C) | 0.029 | 0.217 | |
| linearity, bow (C) | 0.154 | 0.804 | stretch (0.75 C) at both passive crossings |
| linearity, site slope against the derived S (%) | -5.22 | +3.02 | ff at -40 C (5.22 % against 4 %) |
| linearity, offset drift on five mismatch samples (C) | 0.027 | 0.128 | ff at 125 C and 2.97 V (0.101 C), ss with bcs passives (0.128 C) |
| comparator, dither step (LSB) | 0.371 | 0.625 | |
| comparator, supply current (uA) | 6.7 | 11.7 | |
| dac, settling to 0.25 LSB (ns) | 21.4 | 34.7 | |
| levels, up-shifter delay (ns) | 4.4 | 7.5 | |
| levels, VDDL release level (V) | 0.61 | 0.92 | |

The first pass found three failures. At ss, -40 C and 2.97 V with bcs passives the operating point of the linearity and DAC benches did not converge (gmin and source stepping and the transient operating point all failed), although the startup and loop benches at the same crossing settled normally. The mismatch samples of the linearity bench at ss, -40 C and 3.63 V failed the same way. A 1 Tohm shunt on every node, now in the [spice] options of every bench, let all of them converge, and the reruns above come from it. The third failure was our own: two comparator runs shared one output folder and the second stopped at once, so each crossing run now has a folder of its own. The benches at ff, -40 C, ff, 125 C and 2.97 V and ff with wcs passives ran before the shunt was added, and the others after it.

The passive crossings bend VO1 most, because rhigh's spread moves the weakly inverted share of I2 against the transistors that set its exponent. They stay within the 1.5 C row but miss the 0.75 C stretch. The slope error at ff and -40 C and the offset drift at two crossings are project rows, and they stay listed in signoff/pending.

### Late enable and late VDDL

While the core is off, xoff_sh holds nsh, the gate of the curvature share's PMOS mirror, at VDDA. Once enabled, the weakly inverted share alone used to discharge it (tens of nA into nine PMOS gates), and VO1 reached its final value only 20 to 25 us after a late enable or a late VDDL at ss_cold, which was the whole 48-cycle wait. A small NMOS (xst_sh, 0.5 um by 0.5 um) now pulls nsh low while the start-up node nx is high. Once the start-up kill drops nx, the share's diode brings nsh up to its running value from below within a microsecond.

The startup bench raises enable into a VDDA that has been up for 20 us, and brings VDDL up 20 us after VDDA, and runs each case to 204 us after its edge. It prints the settling time to 1 mV (enable_settle_us, late_vddl_settle_us) and the largest distance of VO1 from its final value from the end of the wait (24 us after the edge) on, in LSB of 1 mV (enable_settle_error_lsb, vddl_settle_error_lsb, held at 0.1 LSB by the rows enable_settle_error and vddl_settle_error). The final value is the last sample, at least 200 us after the edge. A dead core is given its distance from the DAC window as a lower bound, so a flat 0 V cannot read as settled.

| Figure (extracted core and site) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Supply ramp of 1 us, settling (us) | 4.02 | 4.24 | 2.69 |
| Late enable, settling (us) | 4.73 | 4.85 | 3.98 |
| Late VDDL, settling (us) | 4.72 | 5.03 | 3.72 |
| Late enable, error from 24 us on (LSB) | 4e-7 | 7.7e-7 | 1.7e-7 |
| Late VDDL, error from 24 us on (LSB) | 3e-7 | 5.4e-7 | 1.5e-7 |
| VO1 with VDDL absent (mV) | 16.9 | 14.6 | 18.9 |
| Bench CPU, rusage (s) | 30.7 | 35.5 | 32.8 |

These come from `signoff sim signoff/gyrat.toml startup --corner C --samples 0` on commit a11e6a6, and `signoff run signoff/gyrat_core.toml` on the same commit ended SIGNOFF PASS (DRC, LVS, extraction, both rows and the planted LVS fault). The device sits at the end of the first NMOS row of the drawn core, whose area is unchanged at 22,484 um². The loop rows (peak loop gain -18.7, -19.7 and -17.9 dB) and the noise at tt did not move.

### Up-shifter supplies

The levels bench at VDDA 3.63 V with VDDL 1.08 V, the up-shifter's worst pair of supplies, gave an up-shift delay of 6.24 ns at ss, -40 C and 6.71 ns at ff, 125 C against 50 ns, and VDDL release levels of 0.924 V and 0.662 V (`signoff sim crossings/gyrat_crossings.toml levels --corner slow_cold_shifter` and `fast_hot_shifter`, schematic).

## Sequencer flow

The sequencer goes through the stock OpenROAD flow for ihp-sg13g2 with `make flow` (flow/config.mk, flow/gyrat_seq.sdc). The flow repairs setup and hold at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners in one session, with a 0.1 ns hold margin and fixed seeds. tools/flow_figures.py then times 6_final.odb with OpenSTA at each corner alone, with the flow's SPEF and the SDC's 5 % derate early and late, and checks the final database, fill cells included, with the detailed router's checker.

The SDC gives the microcontroller a fifth of the 500 ns period on each side of its interface. Timing exceptions are not used. The analog side is budgeted against the edges that use it:

| Ports | Budget | Reason |
|---|---|---|
| dac, dither, dither_quarter | 150 ns before the falling edge | up-shifter (50 ns) and DAC settling (100 ns) before the latch fires |
| strobe | 50 ns before the falling edge | the trial flag settles before the latch clock opens |
| decision | 150 ns after the falling edge | latch and down-shifter |
| sel, en_a | 100 ns before the rising edge | a site change settles over several cycles |

The run of `make -s flow` on commit 2032cf7, with averaging in the sequencer, gave these figures on the routed database (two cores, 4.4 minutes of wall time and 7.0 minutes of CPU, most of it in the detailed router):

| Figure | Slow | Fast | Limit |
|---|---|---|---|
| setup slack (ns) | 91.06 | 95.63 | at least 0 |
| hold slack (ns) | 0.370 | 0.097 | at least 0 |
| route violations | 0 in the router's report and in the final check | | 0 |

The die is 260 um square with 1546 cells at 45 % utilisation (161 flip-flops, 242 repair buffers). The same command on e966c6f, before averaging, gave 1425 cells on a 247 um die, setup slack of 93.35 and 96.65 ns and hold slack of 0.364 and 0.096 ns. The worst setup path runs from decision into gradient. dither_quarter carries the same 150 ns budget as dither.

The inverted clock gates strobe in an AND gate with the trial flag, and OpenSTA infers no clock-gating check there. At the first trial of a search the flag rises at the same rising edge at which the inverted clock falls, and the flag reaches the gate about 0.07 ns after the inverted clock at the fast corner and 0.18 ns after it at the slow corner (report_checks through the gate on 6_final.odb). No check in the flow holds that order.

`make flow-netlist` writes build/seq/gyrat_seq_routed.spice beside the synthesised netlist, with the same subcircuit pins. It holds 11,818 transistors against the synthesised netlist's 9,570, because of the clock tree, the port buffers and the hold buffers. The same mode test that runs on the synthesised netlist passed on the routed one in Icarus (202 checks). The current bench still simulates the synthesised netlist.

## Sequencer bench

The logic bench (tests/logic_bench.sv) runs the sequencer around the real-number model of the analog blocks, once on the RTL and once on the synthesised gate netlist. It sets the die temperature and each site's rise and mismatch offset in the model, takes each site's VO1 from a second copy of the model, and works out every search from the DAC taps and the comparator's two thresholds. The cases are:

- calibration at -40, 27 and 125 C, then gradients of both signs and equal sites at each;
- overrange at both rails, and with only one search of a conversion at a rail;
- reset and enable dropped in the middle of a reading, and enable dropped during site D's calibration;
- offsets written (at both ends of their range and from a calibration at another temperature) and read back;
- reads while busy, during the wait and while disabled.

A search is ten cycles. In the first (the preset) the DAC already holds code 256 and no strobe fires, and in the nine that follow each trial code is set at a rising edge and latched at the next falling edge. The ninth decision completes the result at the rising edge that ends the search, so the result comes from the trial logic and the DAC can hold the next search's preset in the same cycle. The preset gives the step into code 256, the slowest the DAC makes because a 255 to 256 carry moves every bit, 750 ns before its latch instead of 250 ns. The conversion stays 36 cycles, and the first latch after a site change now comes 17.5 cycles after it.

Monitors check every trial's DAC code against the decisions, the dither of each search, 16 settle cycles after a site is switched in, make-before-break switching, en_a and every output for unknown bits. The reset test (tests/logic_reset.sv) holds rst_n low from time 0 under four input settings and looks at every output bit in reset and for 80 cycles after each release.

The bench also runs the averaging modes: calibrations and readings at 8 searches (27 and -40 C) and at 32 (27 and 125 C), the reserved value of average, a count changed during a calibration and during a reading (it takes effect at the next), an exact half at 8 and at 32 searches, and an overrange that only the 3/4 LSB level reaches. Expected codes come from the model's four thresholds as floor(2·sum/N + 1/2) over the searches at levels 0, 1/2, 1/4 and 3/4 LSB, worked out in the bench and not taken from the RTL. The monitors check each search's level against its place in the conversion and the MSB preset after every search but the last. A reading of two sites takes 72, 192 and 672 cycles from read to idle at 2, 8 and 32 searches.

| `make logic`, model with its tt defaults | RTL | Gate netlist |
|---|---|---|
| logic bench failures (2610 checks, 1478 searches) | 0 | 0 |
| output bits unknown in the reset test | 0 | 0 |

The four runs take about 3 s of CPU (commit 2032cf7). The planted fault gradient_sign (site p less site q) gives 104 failures in each run of the bench, and average_truncate (the total of a conversion starts at zero instead of the rounding half, so the mean is truncated) gives 25 in each.

### Averaging

average selects 2, 8 or 32 searches a conversion, and the reserved value 3 acts as 2. The count is latched when a calibration or a reading starts. The two low bits of the search counter drive the dither legs, so the level runs 0, 1/2, 1/4, 3/4 LSB at 8 and 32 searches and 0, 1/2 at two, which is the conversion of the first design. The half leg alternates at every count, and every four searches use each level once. The code is the mean in half-LSB units, 2·sum/N, rounded half up: the total starts at half the weight of the lowest kept bit (2 at 8 searches, 8 at 32) and is shifted right by 2 or 4 bits. At two searches it is the plain sum.

The mean is rounded to half an LSB, so averaging does not shrink a conversion's quantisation below ±0.25 LSB, and four codes still span ±1 LSB. What the four levels remove is the error of the half-LSB step: with two levels a step of d leaves gaps of max(d, 1 - d), which grows the span to ±1.3 LSB at the row's 0.35 or 0.65, while four levels keep every gap near a quarter LSB before the rounding. The plan's ±0.65 LSB at 8 and 32 searches would need a quarter-LSB code. A calibration at one count and readings at another are consistent, because the fixed shift between the counts (a quarter of a half-LSB) cancels in the offsets, but each site's rounding can differ by one half-LSB; the datasheet tells firmware to calibrate at the largest count it reads with.

## Supply current

The current bench (tools/current_bench.py) measures one conversion in two transistor runs and adds them. The analog run is the system testbench's circuit with the sequencer through d_cosim, the firmware model's second run (skip_cal, offsets of zero written back) and one reading of site B against site A, so its first conversion (site B) starts two cycles after the power-up wait. It averages VDDA, the VDDL of the analog blocks (the up-shifters, the down-shifter and the VDDL sense) and the VDDL of the kit buffers that stand in for the sequencer's output cells, over the 36 cycles from a quarter period before rising edge 1 of the conversion, and reads the decision just ahead of every rising edge. Icarus then repeats that conversion on the gate netlist with those decisions (benches/current_window.sv, with its edge 0 checked against the analog run's) and writes every net's value as a .nodeset and the flip-flops' storage nodes as .ic at the start of the logic run. The logic run (benches/current_logic.sp) simulates the gate netlist alone from there over two settle cycles and the first search with its store (rising edges 15 to 26), fed the same decisions through 1 kohm and loaded by sixteen gyrat_level_up cells. The sequencer's share of the conversion is 16 times the mean charge of the two settle cycles plus twice that of the ten search cycles, over 36 cycles.

The logic run does not get through its window (Design failures), so the locked row supply_current has no figure. The same bench also runs the stock flow into its own folder, simulates the routed netlist in Icarus over the same conversion with the same decisions, and takes the sequencer's power from OpenSTA (`report_power` with the VCD of every cell pin, the flow's SPEF, the kit's typical Liberty). supply_sta_ua is the analog run plus that share, held by the project row supply_current_sta at the same 60 uA. Over the half periods that the logic run completes, the bench prints its transistor figure beside OpenSTA's for the same gate netlist and span.

| Figure at tt | uA |
|---|---|
| VDDA, analog blocks and the up-shifters' VDDA side | 12.70 |
| VDDL of the analog blocks | 0.018 |
| VDDL of the kit buffers in place of the sequencer's output cells | 0.043 |
| sequencer, OpenSTA on the routed netlist | 24.94 |
| supply_sta_ua | 37.71 |

The figures come from `signoff sim signoff/gyrat.toml current --corner tt --samples 0`, with the extracted core and site and the other blocks from their schematics, and an earlier run of the same steps gave the same figures. The analog run's codes were 262 and 263, as in the system bench. The buffers' share is counted twice, because the routed netlist has its own output cells, which is on the safe side by less than 0.1 uA. The sequencer's 24.9 uA is far above the 4 uA of the plan's budget. Most of it is the flip-flops (16.6 uW) and the clock tree (11.4 uW) in OpenSTA's report of the routed netlist.

The logic run stopped before the falling edge of its first cycle, so the comparison covers its first half period alone (75 to 325 ns, rising edge 15). There the transistors drew 5.89 uA and OpenSTA gives 14.76 uA for the same gate netlist with Icarus's activity (ratio 0.40). These two figures were computed with the bench's own functions from the earlier run's logic data, which stopped at the same 0.4459 us, because the sign-off run above predates the half-period comparison and printed none. OpenSTA spreads the mean of a clock pin's rise and fall energy over the span, while the transistor run holds the rising edge alone, so the two agree only if a flip-flop draws the same charge at both edges, and the ratio is no calibration of OpenSTA's figure.

The sign-off run took 2055 s of CPU (rusage of `signoff sim`, 35 minutes of wall time): 605 s for the analog run, 852 s for the logic run up to its stop, most of it in the operating point's gmin stepping, and 589 s for the flow on one core, Icarus and OpenSTA. The earlier run took 2480 s (595, 1147 and 738 s) on a busier machine, so the bench's time limit is 70 minutes.

## Run time

signoff's `minutes` is wall time, so each bench keeps at least 1.5 times the CPU that it was measured to take. The CPU comes from rusage (`/usr/bin/time -v` around `signoff sim signoff/gyrat.toml BENCH --corner C --samples 0`, which counts ngspice as a child), one run a corner, with six to eight other simulations on the same 8 cores, in seconds:

| Bench | tt | ss_cold | ff_hot | minutes |
|---|---|---|---|---|
| system (commit e05ca5a, busy host) | 3805 | | | 100 |
| system (commit 5e7f5b7, two other simulations beside it) | 2572 | | | 100 |
| dac (with each code's operating point kept) | | 809 | | 60 |
| comparator, one run or mismatch sample (commit 9274f6d, four levels and the settling steps) | 232 | 237 | 219 | 30 (default) |
| decision (commit 4d7405f) | 516 | 561 | 502 | 14 |
| noise (commit 00aab77, with the two sweeps of the split) | 34.6 | 51.2 | 36.1 | 30 (default) |
| startup (commit 4d7405f, late cases run to 204 us after the edge) | | 38.3 | | 30 (default) |
| loop | 26.5 | 22.3 | 17.3 | 30 (default) |
| linearity | 19.9 | 22.2 | 18.4 | 30 (default) |
| supply | 7.7 | 8.7 | 7.5 | 30 (default) |
| levels | 6.0 | 5.4 | 7.7 | 30 (default) |
| model (commit 1d8c65a, with the noise run, before the decision run was added) | 348 | 401 | 415 | 30 |
| model (clean-clone CI run of commit 36e3123, fit, comparator deck, search and check; wall time of each corner from its logs, an upper bound on its one-thread CPU) | 391 | 391 | 386 | 13 |
| gradient (same run; fit, comparator deck, search, noise and decision decks) | 955 | 978 | 920 | 34 |
| current (analog run, logic run to its stop, flow, Icarus, OpenSTA) | 2055 | | | 70 |
| flow (commit 2032cf7, two cores) | 421 | | | 11 |

The system run of commit e05ca5a took 63 minutes of CPU and 72 minutes of wall time with every core busy. On commit 5e7f5b7, with the square-segment string, the preset first trial, the new comparator and only two other simulations on the 8 cores, it took 43 minutes of CPU and 43 minutes of wall time (gradient 9.76 C, 23 half-LSB, no wrong codes), so CPU time itself grows by about half when every core is busy. The dac and current benches have their CPU in their own sections.

In the CI run of commit b29d3f1 the rows took 75 minutes of wall time, and then the planted fault of model_agreement reran the model bench at its three corners one after another, 15 minutes each with the noise and decision decks, so CI took 122 minutes against its 120. The noise and decision decks and the bound over quantisation phase therefore moved into a bench of their own, the gradient bench, which makes the same fit first, so that the fault reruns only the model bench's 5.6 minutes a corner (335 s of CPU at tt from rusage, both benches run by hand at tt on commit 36e3123); the gradient bench's 883 s there repeats the fit, comparator deck and search, about 250 s a corner. The table's rows for both come from the clean-clone CI run of commit 36e3123. The minutes of both are 1.5 times the times of their steps in that CI run, where each corner of the model bench took 19.4 to 22.6 minutes, 7 to 8.2 of them before the noise deck. The clean-clone CI run of commit 36e3123, with the split, took 89 minutes of wall time (5363 s) and 541 minutes of user CPU: the rows 73 minutes and the planted faults 15.5.

Two benches grow by more than a tenth. The gradient bench is new: it runs the noise deck (about 40 s) and the decision deck (about 520 s) at its own corner after the model's fit, because the worst gradient over quantisation phase needs that corner's noise and error at the decision and benches share no results. The model bench, without them, is back at 386 to 391 s a corner, within a tenth of its 348 to 415 s of commit 1d8c65a. The comparator bench at 232 s is the same as the first comparator's on an idle host (223 s, the same deck run by hand on commit e966c6f), although the table's older 479 s was taken on a busy one. The decision bench is new, at about 9 minutes a corner. The comparator's quarter leg, its up-shifter and the longer hold chain add 26 PSP devices to the 1200 of the system bench.

## Design failures

We keep each failure that cost a rerun, with its cause and the fix that stands now.

- **Slow share gate after a late edge.** VO1 reached its final value only 20 to 25 us after a late enable or a late VDDL at ss_cold, because nsh was held at VDDA while off and discharged by tens of nA. xst_sh now pulls nsh low while the start-up node is high (startup bench, extracted, commit a11e6a6).
- **Decision memory in the latch.** The comparator bench read the three-quarter level at 0.840 LSB at tt against 0.755 LSB from DC. With identical latch inputs at each strobe a probe gave alternating decisions over a band about 0.1 LSB wide: the single inverter on o1 and o2 was loaded differently with the hold latch's state, so each decision leaned against the last. Three identical inverters on each side isolate it (comparator bench, runs before and after commit 9274f6d). This is likely the 0.1 LSB between the transient and DC dither step that was left unexplained before.
- **Bandwidth capacitor too slow.** 54 fF across the preamplifier outputs left 0.104 LSB at ss_cold after a 128 LSB step, because the saturated preamplifier recovers with about 2RC. 37.5 fF with a 6 uA tail leaves 0.034 LSB (comparator bench, commit 9274f6d).
- **Wider input pair for noise.** Pairs of 48 and 64 um met the averaged noise at ff_hot (0.152 and 0.150 C), but every settling decision of the comparator bench at ss_cold was wrong (0.24 and 0.33 LSB of residue), probably from the pair's gate and Miller capacitance on the DAC's 140 kohm (not checked). Not adopted.
- **Latch offset in the decision bench.** Taps placed on the chain's settled zero crossing gave wrong decisions at tt with the input settled, because the latch adds its own 0.05 to 0.11 LSB. A bisection of single strobes now finds it (decision bench, commit 9695bbf). With the longer hold chain it is 0.004 LSB.
- **Timestep too small in the decision bench.** A copy without MIM on VO1 stopped at a latch decision with xtrtol 7 and chgtol 1e-13; the bench keeps ngspice's default truncation test.
- **Sign list in the decision bench.** `compose signs values 1 -1` is read as an expression, so the first run's side was 0. Sides are written as 1 and 0.
- **Model's four-level compare.** `$isunknown({dither, dither_quarter})` returned unknown for known bits in Icarus 13, and every decision of the logic bench was x (317 failures). A reduction XOR compared with 1'bx replaced it (make -s logic before commit 2032cf7).
- **Enable edge in the core's own configuration.** With the new comparator loading VO1, `signoff run signoff/gyrat_core.toml` stopped the startup bench's late-enable case at ff_hot with "timestep too small" at node ena, 8 ns into the 2 ns enable edge, while the same bench in signoff/gyrat.toml ran through (first clean-clone CI run of commit f68f9c8). The enable edge is now 10 ns, and both configurations settle at every corner (4.15, 4.27 and 2.85 us after a supply ramp, `signoff sim signoff/gyrat_core.toml startup --corner C`).
- **Noise arithmetic.** The first averaged noise figure took the common low band as independent in all four conversions of a gradient, which alone gave 0.150 C at tt and made the 0.15 C row unreachable. The common part is now weighted by the spacing of the paired conversions from the noise density (commit 00aab77).

- **Last decision of the search read after the run.** The dac bench read each decision 480 ns after its trial's rising edge, but its transient ended 255 ns after the last one, so the measure of the last trial (257) failed and ngspice's vector still held the trial before it; the count of wrong decisions took that stale value. signoff refused the figure because the measure had failed. The run now ends 490 ns after the last rising edge, and each measure's vector is cleared before it runs, so a measure that finds nothing can only count as a wrong decision (ss_cold: nine decisions, none wrong, result 256 for VO1 at code 256.8).

- **Loop gain above 100 MHz.** The first core had no capacitor at VO2. The Middlebrook probe at M1's gate showed the loop gain rising to +16 dB above 100 MHz, where the mirror's and M2's capacitances stop loading VO2 and M1 sees VO2 almost unattenuated. A 20 um by 20 um MIM capacitor (about 0.6 pF) on VO2 holds the loop gain under its DC value at every frequency. The loop bench now reports the peak over 1 Hz to 10 GHz.
- **Start-up stall.** The kill device of the start-up first had its gate on VO2. The injector raises VO2 itself, so the kill device turned the injector off as soon as it acted. The startup bench settled in 18 us at tt and 29 us at ss_cold (schematic), over the 20 us limit. The kill device then sensed VO1, which only rises once the selected M3 conducts, and now senses the correction's diode md, which only conducts once the mirror runs. Settling takes 3.5, 6.0 and 3.3 us at tt, ss_cold and ff_hot (`signoff sim signoff/gyrat.toml startup --corner tt`, schematic). The planted start-up fault puts the kill device back on VO2. On the extracted core it settled in 10.9 us at tt and had not settled by the end of the 40 us run at ss_cold, after a 1 us supply ramp, and did not start at all when enable or VDDL rose into a settled supply (`signoff sim signoff/gyrat.toml startup` on a patched copy, with the startup bench as of the fault-bench repair below).
- **VO1 noise.** With only the line and device capacitance on VO1 the noise bench gave 170 uV rms of white noise there. About 2 pF of MIM on VO1 brings it to 65 uV. A site change still settles to 0.2 mV within 2 us of the 8 us settle period.
- **Second transient in Icarus.** libvvp cannot be started twice in one ngspice process, so the second system transient after `reset` stopped. The system bench loads a Verilator build of the same gate netlist through d_cosim instead. The Icarus mode test still runs on the RTL and on the gate netlist.
- **System run CPU.** With the default charge tolerance a probe of the first search ran 2.2 times slower, which puts the whole run near an hour. The DAC's 1022 switches take 85 % of every Newton iteration (a probe with the 512 rppd segments replaced by plain resistors ran no faster), and a search cycle needs about 200 time points at its two clock edges. KLU and a charge tolerance of 0.1 pC bring the whole run to about 28 minutes of CPU at tt. A probe search with chgtol = 1e-12 gave wrong decisions, so we stopped there. This misses our aim of 20 minutes.
  The committed deck (xtrtol 7) then took 40 minutes of CPU at tt (2394 s, extracted core and site with the other blocks from their schematics, `signoff sim signoff/gyrat.toml system --corner tt --samples 0` on a copy of the deck with `rusage all` after each run). Its first run took 44,091 time points, 10,249 of them rejected, and 157,000 Newton iterations of about 11 ms, 83 % of that in device load. The second took 16,386 points and 57,000 iterations. A clock cycle without a search takes 30 points, because the step is cut after each breakpoint of the clock source's 2 ns edges. A search cycle takes 225, nearly all within 10 ns after its two edges, where the buffers, up-shifters and latch switch. The 168 search cycles hold 81 % of the points. Each attempt since changed only the settings after the supply ramp, on copies of the deck run the same way at tt:
  - xtrtol 20 and itl4 50: 31 minutes (1852 s), 165 points a search cycle, and the same codes and figures (gradient 23 half-LSB, 9.85 C). Mismatch sample 1 of this deck, run by hand from the deck that signoff wrote, stopped with "timestep too small" at 44.005 us in site A's dithered search, where a sample stopped at xtrtol 20 before.
  - xtrtol 20, itl4 50 and chgtol 3e-13: the pace of the run without the charge change through 62.5 us, where we stopped it.
  - chgtol 1e-12 at xtrtol 7: the first search read 262 as before, at the committed pace (225 s to its end), and we stopped it at 40 us.
  - xtrtol 40 and itl4 50: 26 minutes (1589 s), 123 points a search cycle, and the same codes and figures. Newton now needs 4.0 iterations a point against 3.6 at xtrtol 7. Its sample 1 read 262 in site C's dithered search, where the committed deck reads 263, and stopped with "timestep too small" at 97.505 us, in site D's dithered search, after 15 minutes.
  - xtrtol 70 and itl4 50: "timestep too small" at 112.005 us of the first run, at a latch decision in site B's search for the reading, after 13 minutes. Up to there it kept the pace of xtrtol 40.
  - xtrtol 35, itl4 50, reltol 2e-4 and vntol 1e-5: "timestep too small" at 39.005 us, in the last trial of site A's first search, after 3 minutes and no faster than xtrtol 70 up to there.
  - maxord above 2 was not run, because ngspice raises the order of gear only from 1 to 2.
  Every stop came about 5 ns after a falling clock edge, when the latch fires, with the time step down to 1.25e-19 s. The committed deck, run by hand on the same sample 1, ran through with no wrong code and a gradient of 23 half-LSB, in 47 minutes of CPU on a busier machine (2811 s). The stops move with the settings and the mismatch draw, and a looser test can also turn a close decision. The 30 points of every clock cycle stay and each point costs more iterations, so none of these settings came near 20 minutes and the deck keeps xtrtol 7.
- **Timestep too small in the supply ramp.** With the loose charge tolerance from t = 0, two of five mismatch samples stopped at about 0.37 us, while the supplies ramp, and one more stopped at 62 us. ngspice's defaults through the first 1.2 us, and the loose tolerance after it, ran all five samples through 65 us. XSPICE forces trtol to 1, which ngspice only lifts through the xtrtol variable, so the deck sets it there. Holding the sequencer's outputs low until VDDL was up, so that no kit buffer saw an input above its supply, stopped the ff_hot run at the release of the outputs, so the outputs are released after 1 ns as before and the buffers see the fixed 1.2 V of the output bridges during the 1 us ramp.
- **Offsets across the reset.** The firmware model first saved the offsets with $fopen, which aborts ngspice with a double free inside the Verilator shim at the end of the first run. They now travel through $writememh and $readmemh. A $finish in the firmware model's error path left ngspice waiting on the d_cosim thread until the bench timed out, so the model now reports and idles, and an ngspice run that stops early quits with an error instead of going on to the second run.
- **Start-up at 2.97 V.** At the slow corner the supply ends exactly at 2.97 V. The 1 ms ramp of the startup bench ended at 940 us, before such a supply reached its level, and the measurement looked for a strict crossing. The slow run now lasts 1040 us and the crossing is found within 0.1 mV of the level.
- **Latch decisions in the system bench.** On the corrected core the system bench at tt stopped with "timestep too small" at 62.5 us of its second run, in site A's dithered search, and with a 1 Tohm shunt on every node one of three runs (tt and two mismatch samples) stopped at 44.0 us of its first run, in the same search. Without a decision inverter a hand-run copy stopped at 98 us. With the shunt and the truncation test tightened from xtrtol 20 to 7, the nominal run and mismatch sample 1 at tt ran through, and xtrtol 7 without the shunt ran through at tt as well (`signoff sim signoff/gyrat.toml system --corner tt` on copies of the deck). Every run read a gradient of 23 or 24 half-LSB (9.9 to 10.3 C). The tighter test costs about a quarter more CPU, about 40 minutes a run on a loaded machine, so the bench's time limit is 60 minutes.
- **Shunt missing from the drawn blocks' configurations.** The first CI run with the node shunt had it only in signoff/gyrat.toml, and the site's own configuration failed at tt: the linearity bench's operating point with the schematic core did not converge (gmin and source stepping and the transient operating point all failed). signoff/gyrat_site.toml and signoff/gyrat_core.toml now carry the same shunt, and both pass (`signoff run`, and the CI run of commit ccae37a).
- **Current bench start.** The current bench simulates the sequencer's 8000 transistors with the analog blocks, 46,000 equations at about 58 ms a Newton iteration. The first bench simulated the power-up wait at transistor level and stopped with "timestep too small" at a clock edge in it (18 us in CI) whatever its tolerances. The bench now starts at the end of the wait, from the flip-flop states that Icarus gives for the same gate netlist (benches/current_state.sv, since replaced by benches/current_window.sv, and tools/seq_state.py), with the operating point holding the settled analog blocks, and averages the supplies over the one conversion during which busy is high (tools/figures.py current). Each attempt since, at tt with `signoff sim signoff/gyrat.toml current --corner tt` or a hand-run copy of its deck:
  - reltol 1e-3 and a maximum step of 100 ns: stopped at the second rising clock edge (0.63 us, "trouble with node clk"), after 7 minutes of CPU, most of it in the operating point.
  - a maximum step of 20 ns: stopped at 8.62 us, at the first DAC code change ("vrefl"), after 10 minutes. Probes from a later state ran through with reltol 1e-3, stopped at once with 1e-4, and stopped at the second edge with a 5 ns maximum step or with a looser charge tolerance alone.
  - a 1 Tohm shunt on every node: stopped at 5.13 us on the first-cut core and at 0.88 us on the corrected core, both at clock edges.
  - absolute tolerances of 1e-10 A and 1e-5 V: 14.1 us. With 1e-9 A and 1e-4 V: stopped at the first edge. With 1e-9 A, 1e-4 V and a charge tolerance of 1e-13 C a hand-run copy ran the whole 18.6 us in 17 minutes of CPU, but the same settings through signoff on the next commit stopped at 18.12 us, at the conversion's last edge.
  - backward Euler (gear of order 1) on the same settings: stopped at 15.62 us, at a rising clock edge.
  - 10 ns clock edges in place of 2 ns: stopped at the first edge (0.126 us). With gmin raised to 1e-10 as well: stopped at the second rising edge (0.623 us).
  - the committed settings in both CI runs (commits 61033da and ccae37a): stopped at 8.37562 us both times, at the first latch firing of the conversion's first search, naming node clk. The stop is repeatable for a given circuit and deck.
  - from the same deck, hand-run: trapezoidal integration stopped at 0.051 us (the edge of read, node clk), a relative tolerance of 3e-4 at 2.38 us (vrefl), and a truncation tolerance of 3 ran past the first decision to 12.13 us (vrefl).
  - a transient Newton limit of 100 iterations a point (itl4): stopped at the same 8.37562 us.
  - reltol 1e-4 with the loose absolute tolerances and itl4 100: ran past the first latch firing and stopped at 8.624 us, at the first DAC code change, after 26 minutes of CPU. With a pivot threshold (pivrel) of 0.1 as well: 6.1256 us.
  - the system bench's tolerances (reltol 1e-4, ngspice's absolute tolerances, chgtol 1e-13): 0.8754 us. reltol 1e-3 with ngspice's absolute tolerances: 6.3754 us. The committed settings with pivrel 0.1: 8.1254 us.
  - the clock as a PWL with a corner every 0.1 ns along each 2 ns edge, which holds the step there to 0.1 ns: 7.624 us, after 28 minutes of CPU.
  - a truncation tolerance (trtol) of 1: 1.1256 us. trtol 3 with itl4 50: 12.1254 us, after 25 minutes of CPU. trtol 3 with backward Euler: 8.624 us, after 29 minutes.
  - the Sparse solver in place of KLU spent over 30 minutes in the operating point and was stopped there. Source stepping in place of gmin stepping drove the DAC segments beyond their model's voltage range and was stopped after 10 minutes. A transient operating point (optran) failed at its first point.
  Every stop since the shunt was added names node vrefl or clk with a time step of 2.5e-20 s, at a clock edge. The stops move with every small change of the circuit or the solver settings. The last stops fell 1.4 to 1.6 ns into an edge, both rising and falling, in the settle cycles as well as in the searches, where the sequencer draws up to 3 mA from VDDL for about a nanosecond. Probe decks made from the same run at tt gave no cause. The sequencer alone ran 4 us, and the whole circuit ran 2 us both with the analog inputs tied off and with the conversion held off. But the deck that stopped at 0.8754 us also ran past that edge when only its stop time was cut to 0.9 us, so a short probe that runs through proves little. A run saved at every node showed the analog nodes moving by less than 1 mV at a clock edge. The step falls from about 0.6 ns to 2.5e-20 s at one time point, which suggests that the retries never restart from a converged solution, but we have not traced this in ngspice. The operating point alone takes 7 to 12 minutes of CPU in dynamic gmin stepping, so even a run that goes through would miss the 20 minute aim without a faster start. The bench keeps the settings of the 18.12 us run, and supply_current stays open with no figure.
- **Logic run of the current bench.** The two-run current bench simulates the sequencer's gate netlist alone (878 kit cells, 34,700 equations) from every net's value in Icarus, 200 ns ahead of rising edge 15 of the conversion, over 12 cycles to 6.075 us. Three attempts, each a hand-run copy of benches/current_logic.sp at tt with KLU and the project's options (reltol 1e-4, gear, a 1 Tohm shunt), decisions of codes 262 and 263, and CPU from /usr/bin/time:
  - A sine clock through sg13g2_buf_1 and sg13g2_buf_4 on a supply of their own, so that no source breakpoint falls on a clock edge. The operating point converged from the nodesets in about 6 minutes. The run passed two rising edges and one falling edge and stopped at 0.9457 us, at the second falling edge, with a step of 6.25e-21 s and "trouble with node xclk1.net1", the inner node of the first clock buffer, which the sine holds near mid-rail for tens of nanoseconds. 790 s of CPU, 502 time points accepted and 164 rejected.
  - A capacitance of 1 fF from every node to ground (ngspice's cshunt, 4994 nodes) with the clock as a pulse through 1 kohm: stopped at 0.7002 us, at the second rising edge ("trouble with node clk"), after 577 s. The last time point alone took 1313 Newton iterations.
  - The sine clock with the loosest tolerances of the one-deck runs (reltol 1e-3, abstol 1 nA, vntol 0.1 mV, chgtol 0.1 pC), on the netlist with the preset cycle: the operating point needed dynamic gmin stepping (about 9 minutes), and the run stopped at 0.4455 us, at the first falling edge, inside a NAND gate (xseq.x1.net2), after 1096 s.

  The bench keeps the sine clock. In the bench's own runs on the netlist with the preset cycle and the analog run's decisions (Supply current) the operating point needed gmin stepping as well, and the logic run stopped at 0.4459 us, at the first falling edge, in the clock buffer again (852 and 1147 s). Every stop lies at a clock edge, inside a kit cell, where the step falls to 6.25e-21 s after more than 1300 Newton iterations at one time point. The stops move with the clock's shape, the node capacitance and the tolerances, and none passed a second falling edge, so a clock edge at which thousands of PSP devices switch together is where Newton fails, not a source's breakpoint. supply_current stays open, and the bench prints supply_sta_ua (Supply current).
- **Noise bench at ss_cold.** The bench first ran two .noise analyses, one for each band. At ss_cold the second one's operating point spent over ten minutes in gmin stepping. One sweep from 1 mHz to 1 GHz is now split at 1 kHz by a trapezoidal sum of the output density, which agrees with ngspice's own integral within 0.5 % at tt.
- **Start-up left on with the larger M3.** With M3 at 160 um / 4 um, VO1 sits about 0.1 V lower, and the first kill device on VO1 (10 um / 1 um) lost to its pull-up. The injector stayed on and fed VO2, so a site-only step at -40 C moved VO1 by only 0.13 mV/C (own probe deck, tt). With four sites selected at ff, -40 C and 3.63 V a 100 um / 1 um kill device still lost, and the injector carried 11.6 % of I2. The short kill devices also proved four times weaker per square than an L = 4 um copy of M3 at ss and -40 C, where their threshold is higher.
- **Slow pull-up.** Six 0.3 um / 100 um PMOS devices in series brought the pull-up under 0.09 uA, so that an L = 4 um kill device on VO1 won by 3.4 times, but the 600 um of channel charges so slowly that the core settled in 16.6 us at tt and the ss_cold run stopped with "timestep too small". The kill device now senses md instead, whose current does not fall with the number of sites selected, so the pull-up could go back to two such devices.
- **Timestep too small in the slow ramp.** At ss_cold the 1 ms supply ramp stopped at 478 us, with VDDA at 1.42 V, where the mirror first turns on and vpb falls quickly. A maximum step of 0.2 us instead of 1 us runs it through (startup bench), at about 7 s of CPU instead of 2 s.
- **Falling current in weak inversion.** The plan's ideal-current probe found I2 = I0·exp(-0.5x + 0.2x²) good for 0.3 to 0.6 C with the 5/1 M3. With M3 deep in weak inversion the same current bowed 4.8 mV (3.3 C), because n·Ut·ln I2 then turns a falling current into a concave term. A first estimate also showed that a share of the form exp(ΔV/(n·Ut)) alone is cancelled by M3, which led to the two-share form of the correction.
- **Bit sources in the DAC bench.** Code steps first drove the DAC gates from B sources that took each bit from a code voltage with floor(). A 200 ns transient then ran for over five minutes against 13 s with plain pwl sources, so the bench keeps one pwl source a bit. A settling measure of the DAC and preamplifier together, with the mid-scale carry from 255 to 256, did not yet give a figure and is not in the bench.
- **Dither step with core bias.** Biased from the core with site A selected, at 0.606 V common mode (comparator bench, schematic), the dither step is 0.371 LSB at ss_cold, 0.469 LSB at tt and 0.645 LSB at ff_hot against 0.35 to 0.65. The spread of 1.74 times is close to the window's 1.86, so no tap ratio gives margin at both ends. The step follows I/gm of the input pair, which grows with temperature, and a step that tracks the pair's gm is needed. The comparator draws 6.6, 8.4 and 11.2 uA at the three corners.
- **Loop bench on a dead core.** The loop bench first took the loop gain at a plain operating point and judged only its peak. With enable tied low it printed -26.9 dB, better than the working core, because a dead core's loop gain at 10 Hz is about -150 dB and its peak comes from coupling above 100 MHz. The bench now starts the core from a supply ramp, holds the operating point to the start-up's VO1 and to the DAC window, and fails below -70 dB at 10 Hz (Loop bench, above). The all-sites case of the power-up wait had no figure before and now prints -18.5 to -19.7 dB.
- **Dither step under mismatch.** Five mismatch samples at ss_cold (`signoff sim signoff/gyrat.toml comparator --corner ss_cold --samples 5`, schematic comparator) gave 0.371, 0.391 and 0.273 LSB on samples 1 to 3, so one sample fell below 0.35 LSB, and the last two were stopped. The step was 0.371 LSB nominal at ss_cold, 0.469 at tt and 0.625 at ff_hot, because it follows the pair's I/gm, which grows with temperature, and a single 2/4 PMOS split from seven sets the dither current. Two changes mend it. The leg of each load below the dither tap is now rhigh (2 um by 34 um), whose resistance falls about 0.23 %/K, against rppd above it, so the tap's share of the load falls as the pair's I/gm rises. The dither source and its 1:7 split are four times a unit's area at the same W/L. A DC probe of the preamplifier and second stage (own deck, threshold shift at the second stage's outputs) read 0.361, 0.458 and 0.631 LSB at ss_cold, tt and ff_hot for the old circuit, 0.479, 0.477 and 0.449 LSB with a 30 um rhigh leg, and 0.494, 0.502 and 0.483 LSB for the committed one. At the crossings the same probe reads 0.404 LSB (ff, bcs, -40 C, 3.63 V) to 0.602 LSB (ss, wcs, 125 C, 2.97 V). The comparator bench on the committed circuit (schematic comparator, extracted core) gives 0.508 LSB at tt and 0.488 LSB at ff_hot, 0.488 LSB at ss_cold, 0.488, 0.449, 0.430, 0.488 and 0.488 LSB on the five samples at ss_cold, and 0.508 and 0.625 LSB on two samples at tt, all within 0.35 to 0.65 LSB. The second tt sample sits 0.025 LSB under the ceiling, and the DC probe with that sample's seed reads only 0.513 LSB, so under mismatch the transient step can differ from the DC one by about 0.1 LSB. We have not found why, and ff_hot has not been run with mismatch.
- **Comparator current.** The comparator bench takes the current from a 4 us transient with the decision flipping every strobe, so the hold latch is resolved. The committed circuit draws 8.17 uA at tt, 6.43 uA at ss_cold (6.10 to 6.61 uA on five samples) and 11.98 uA at ff_hot. The budget of 10 uA is met at tt, and ff_hot exceeds it by 2 uA.
- **Hold latch at the operating point.** The comparator's NAND hold latch has a metastable solution with both strobe inputs idle, which the design review found drawing 114 uA at ss, -40 C and 2.97 V. Every bench that starts the comparator from an operating point (comparator, loop, linearity, supply, noise) now gives a nodeset of 0 V on the hold node and the supply on outb. Our own operating-point probe of the comparator bench at ss_cold resolved the latch with and without the nodeset (6.05 uA from VDDA), so the nodeset guards against a solver path rather than changing these runs. The startup bench starts from a zero supply and holds en low until VDDL is present, which forces outb high, and the levels bench has no comparator.
- **Strobe after enable falls.** The abort case during site D's conversion dropped enable in the middle of a trial, and the mode test saw one more strobe with en_a low, because strobe followed the trial flag until the next rising edge. The comparator gates its own latch clock with en, so no decision was affected, but strobe is now also gated by enable in the sequencer.
- **Wait after reset release.** The mode test's exact count found that busy falls 49 rising edges after a reset release with enable high, not 48. The first edge sees enable rise against the cleared enable_q and restarts the wait, so the wait is 48 cycles after the edge that samples the release, the same as after a rise of enable. We kept the behaviour and the test holds both counts exactly.
- **Dither step at the new window.** With the comparator biased from the corrected core and its inputs at 0.51 V, the middle of the new window, the step read 0.664 LSB at ff_hot against 0.65 (comparator bench, schematic). The dither tap moved from 14 % to 13.7 % of each load, and the step is now 0.371, 0.469 and 0.625 LSB at ss_cold, tt and ff_hot (`signoff sim signoff/gyrat.toml comparator --corner C`). The margin at the slow end is 0.02 LSB, so a step that follows the pair's gm is still the better fix.
- **Open outputs in the routed netlist.** The clock tree's dummy loads (sg13g2_inv_1 with only A connected) in OpenROAD's 6_final.v came out of write_spice with one pin too few, so every later pin of the instance line would have been shifted. The pin check against the kit's subcircuits (tools/spice_supply_pins.py) stopped it. tools/routed_netlist.py now gives each open output a net of its own and puts the ports in the synthesised netlist's order, which OpenROAD writes sorted by name.
- **Reset from time 0 in the RTL.** The reset test first declared rst_n with an initial value of 0. An initial value gives no falling edge, so the RTL's flip-flops (asynchronous reset on the falling edge of rst_n) stayed unknown until the first rising clock edge, and 56 output bits read x at 1 ns while the gate netlist read none. Silicon resets on the level, so the test now drives rst_n from x to 0 at time 0, and the RTL then reads no unknown bit either.
- **Runt strobe in the gate netlist.** The logic bench first dropped enable exactly at a falling clock edge. In the zero-delay gate netlist the strobe then rose and fell in the same instant, and the model's latch fired once with en_a already low. The RTL showed nothing, and in silicon the comparator gates its own latch with en, so the bench now drops enable inside the strobe, away from the clock edges, and checks that strobe and en_a end with it.
- **DAC settling at the latch.** The first-cut string (1 um by 4 um segments, 563 kohm) left the DAC far from its code at the latch. On the dac bench at ss_cold (schematic, `signoff sim signoff/gyrat.toml dac --corner ss_cold --samples 0`) the errors were -1.45 LSB after 256 to 384, -1.31 after 256 to 128, -1.14 after 256 to 320 and -0.77 after 128 to 192, and -0.11 to -0.20 LSB for the first trials into 256 with their 750 ns. That run was stopped before its last two steps (511 to 256 to 192), after 19 minutes of CPU. Square segments of the same area (2 um by 2 um, about a quarter of the resistance) brought the worst error to 0.051, 0.038 and 0.065 LSB at ss_cold, tt and ff_hot, and are the fix that stands. Break-before-make drive and other switch sizes were not tried.
- **Four sites in the model.** The model's first fit held M3's slope factor n at the mean of its three fit points. With all four sites selected it then missed VO1 by 4.2 mV at 125 C (model bench, tt), because the drop of the four diodes in parallel grows faster than n·Ut with temperature. n is now the quadratic through its three points, like every other fitted term, and the four-site error is 0.26 to 0.45 mV at the three corners.
- **CI over its 120 minutes.** The clean-clone CI run of commit b29d3f1 passed but took 122 minutes: the planted fault of model_agreement reran the model bench, which then also ran the noise and decision decks, at three corners one after another (46 minutes of faults). The decks and the phase bound moved into the gradient bench, and the CI run of commit 36e3123 took 89 minutes with 15.5 minutes of faults (Run time).
- **Faults that stopped a bench instead of failing a row.** In the CI run of commit 1c2225f signoff's faults check failed on two planted faults that the benches did see. Under mirror_off_on_enb the loop bench printed an error and no figure, because its DC gain (-135.2 dB) was under the floor, and under startup_kill_on_vo2 the startup bench's script stopped because VO1 ended the enable case at 43 mV, outside the DAC window. signoff counts a run that gives no value as not measured, not as a failed row, so neither fault went from pass to fail. The loop bench now prints VO1 and the DC gain of each case, held by the project rows loop_window and loop_dc_gain, and the peak loop gain only for a running core. The startup script gives a core that has not settled, or has settled outside the window, by the end of a run the run's length after its start as its settling time, a lower bound of 39 us or more (tools/figures.py, core_settle_us). The next CI run (commit 496338c) still failed the loop fault at ff_hot, where the bench stopped with an error because the operating point put VO1 at 0.644 V against 0.639 V at the end of the start-up: with the mirror held off, VO1 is still drifting at 40 us. The bench now prints the DC gain at the operating point before it compares the two, and stops with that error only for a core whose DC gain clears the floor. On patched copies (`signoff sim`, extracted core and site) the loop fault now misses loop_dc_gain at all three corners (-135.2, -134.1 and -88.7 dB at tt, ss_cold and ff_hot against -70 dB), the unpatched bench meets it (-36.1 to -23.2 dB), and the start-up fault misses startup_settle at ss_cold (39 us against 20 us).
