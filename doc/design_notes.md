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

## Design failures

