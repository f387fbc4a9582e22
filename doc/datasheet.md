# Gyrat datasheet

Gyrat reads the temperature difference between any two of four sites on an IHP SG13G2 die. It calibrates the offsets of sites B, C and D against site A at power-up, with the die isothermal, and returns each later reading as a signed gradient in half-LSB counts of a 1 mV DAC step. This is the first-cut circuit. Every figure below is from ngspice on the schematic with estimated wire loads, at the corner named, from the run named with it. No figure is from an extracted layout or from the model yet.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 2.97 | 3.3 | 3.63 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| Die temperature | -40 | | 125 | C |
| Clock | | 2 | | MHz |
| VREFL, VREFH (1 kohm source each) | | 0.350, 0.862 | | V |

## Conversion

| Parameter | Value | Source |
|---|---|---|
| Conversion (16 settle cycles, two 10-cycle searches) | 18 us | sequencer RTL |
| Wait after reset release or enable | 48 cycles, 24 us | sequencer RTL |
| Power-up calibration, four sites | 4 conversions after the wait | sequencer RTL |
| Code of one conversion | 0 to 1022 half-LSB | sequencer RTL |
| Gradient output | (code_q - off_q) - (code_p - off_p), positive when p is hotter | sequencer RTL |

A gradient in degrees is the count times 0.5 mV divided by the site slope S at the die temperature:

| Die temperature (C) | -40 | 27 | 125 |
|---|---|---|---|
| S, one site heated (mV/C) | 0.722 | 0.903 | 1.204 |
| Sdie, whole die (mV/C) | 0.620 | 0.775 | 1.029 |

These are derived from the loop equations at the typical corner. The kit's thick-oxide NMOS bends VGS(T) at fixed current, so S must be taken at the die temperature, which the customer's one-point trim provides.

## Characteristics

From the CI run of `signoff run signoff/gyrat.toml` on commit 131f352 (schematic).

| Parameter | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Gradient, site B 10 C above site A | 8 to 12 C | 9.93 C | 10.35 C | 9.51 C | system |
| Wrong codes in calibration and readings | 0 | 0 | 0 | 0 | system |
| VO1 change, VDDA 2.97 to 3.63 V | at most 4 C | 0.16 C | 0.53 C | 0.10 C | supply |
| Core settling after VDDA reaches 2.97 V | at most 20 us | 2.31 us | 2.47 us | 2.42 us | startup |
| Peak loop gain of the core | at most -6 dB | -17.4 dB | -21.4 dB | -13.3 dB | loop |
| Deviation of VO1 from its best-fit line | at most 1.5 C | 6.07 C | 6.07 C | 6.07 C | linearity |
| Three-sigma gradient noise, an estimate from .noise | at most 0.15 C | 1.18 C | 4.30 C | 1.30 C | noise |
| Offset drift, stored and used at different temperatures, five mismatch samples | at most 0.1 C | 0.39 to 0.96 C | | | linearity |
| Supply current while converting, references excluded | at most 60 uA | not measured yet | | | current |

The last four rows are not met. The current bench stops with "timestep too small" during the power-up wait.

## Curves

![VO1 against die temperature](vo1_temperature.png)

VO1 of each site selected alone against the die temperature, at the process and supplies of each corner, from the linearity bench of the CI run on commit 131f352. The four sites lie on one another without mismatch.

![VO1 through the system bench](system_vo1.png)

VO1 through both transients of the system bench at tt, from the same CI run. The first run waits, calibrates sites A to D and reads B against A. The second run heats site B by 10 C, skips the calibration, writes the stored offsets back and reads B against A again.

The plots are written by `python3 tools/plots.py --runs build/signoff/gyrat/spec` after a whole sign-off run.
