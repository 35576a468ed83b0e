# C_a sweep

The compensation branch's C_a cancels the excess phase of the amplifiers, so its best value moves whenever the amplifier's bandwidth moves. `make ca-sweep` scales the C_a of all three slices by 0.92 to 1.08 about its built value and, at each of the five corners, trims the wide and the narrow range and reads the image rejection at the wide range's code (no mismatch). Its configuration is benches/sweeps.toml, outside CI; the printout goes to build/ca_sweep.log.

This sweep predates the drawn banks and bias. With every block extracted, C_a is now 2.132 times the one-pole value (1.04 on the scale below), chosen from the wide and narrow benches at the slow corners (doc/design_notes.md, Filter), and `make ca-sweep` was not run again.

Printed by `make ca-sweep` on commit 1234a0e, with fx_amp extracted (Magic's netlist with its identical fingers merged, as in the sign-off) and the banks and the bias on their schematics. The spread is one trimmed code's lower edge error less its upper edge error.

| Corner | C_a factor | Wide code | Wide ripple (dB) | Wide spread (%) | Narrow code | Narrow ripple (dB) | Narrow spread (%) | Image rejection (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.92 | 7 | 0.77 | +1.75 | 7 | 0.65 | +0.10 | 32.07 |
| tt | 0.96 | 7 | 0.64 | -0.89 | 7 | 0.67 | +0.40 | 31.98 |
| tt | 1.00 | 7 | 0.57 | -1.72 | 7 | 0.72 | +0.73 | 31.90 |
| tt | 1.04 | 7 | 0.67 | -1.70 | 7 | 0.76 | +1.09 | 31.81 |
| tt | 1.08 | 6 | 0.66 | -1.36 | 6 | 0.78 | +1.70 | 31.24 |
| ss_cold | 0.92 | 3 | 1.74 | +16.48 | 2 | 0.69 | +0.42 | 32.77 |
| ss_cold | 0.96 | 3 | 1.76 | +7.57 | 2 | 0.74 | +0.81 | 32.67 |
| ss_cold | 1.00 | 2 | 0.86 | +5.81 | 2 | 0.79 | +1.25 | 32.05 |
| ss_cold | 1.04 | 2 | 0.71 | +1.80 | 1 | 0.81 | +1.99 | 31.95 |
| ss_cold | 1.08 | 2 | 0.57 | -1.23 | 1 | 0.81 | +2.70 | 31.85 |
| ss_hot | 0.92 | 2 | 1.39 | +8.85 | 1 | 0.67 | +1.94 | 32.56 |
| ss_hot | 0.96 | 2 | 1.41 | +4.21 | 1 | 0.71 | +2.47 | 32.45 |
| ss_hot | 1.00 | 1 | 0.80 | +3.26 | 1 | 0.75 | +3.12 | 31.82 |
| ss_hot | 1.04 | 1 | 0.65 | -0.03 | 1 | 0.80 | +4.00 | 31.71 |
| ss_hot | 1.08 | 1 | 0.61 | -0.14 | 1 | 0.85 | +5.85 | 31.61 |
| ff_cold | 0.92 | 14 | 0.61 | -2.60 | 14 | 0.64 | -0.86 | 31.81 |
| ff_cold | 0.96 | 14 | 0.58 | -2.59 | 14 | 0.65 | -0.64 | 31.74 |
| ff_cold | 1.00 | 14 | 0.57 | -1.98 | 14 | 0.66 | -0.40 | 31.67 |
| ff_cold | 1.04 | 14 | 0.57 | -1.26 | 14 | 0.67 | -0.15 | 31.60 |
| ff_cold | 1.08 | 14 | 0.67 | -0.41 | 14 | 0.68 | +0.11 | 31.53 |
| ff_hot | 0.92 | 13 | 0.62 | -1.30 | 13 | 0.65 | +0.16 | 31.83 |
| ff_hot | 0.96 | 13 | 0.59 | -1.28 | 13 | 0.65 | +0.40 | 31.76 |
| ff_hot | 1.00 | 13 | 0.57 | -1.17 | 13 | 0.65 | +0.66 | 31.69 |
| ff_hot | 1.04 | 13 | 0.63 | -0.42 | 13 | 0.65 | +0.94 | 31.61 |
| ff_hot | 1.08 | 12 | 0.71 | +0.32 | 13 | 0.66 | +1.25 | 31.13 |

At the built value (1.00) the wide-range ripple stays under the 1.5 dB of its row at every corner, 0.86 dB at ss_cold the largest, and the narrow-range ripple under 0.8 dB. Raising C_a by 4 % would centre the slow corners' wide-range edges (spread 1.80 % at ss_cold and -0.03 % at ss_hot, against 5.81 % and 3.26 %) and lower their ripple to 0.71 and 0.65 dB, but it widens the narrow-range spread at ss_hot from 3.12 % to 4.00 % and takes 0.09 dB of image rejection at tt, where the worst of 30 mismatch samples is 30.85 dB against the 30 dB row (README). Below the built value the slow corners' wide-range ripple rises to 1.39 to 1.76 dB. C_a stays at its built value, where the slow corners keep their ripple and image rejection keeps the most of its margin.

Some narrow-range sessions found no operating point after a code change and settled again (for example at tt with C_a at 1.08, twice); every operating point converged without the transient fallback.
