# Filter model

The model (foulex/model.py) solves the complex leapfrog of doc/synthesis.md as nodal equations at every frequency, code and mismatch sample at once, with numpy's batched solver. Its element values come from the corner's own netlist and its amplifier from a block bench at the same corner, so you can run it over all 32 codes and over long mismatch sets that the transistor benches cannot afford.

## Equations

Each channel has the three integrators of doc/synthesis.md. With y_k the differential output of stage k, e_k its virtual-ground voltage and c the channel (I or Q), Kirchhoff's current law at each virtual ground reads

```
Y_fwd,k x_k - g_loss,k y_k - g_back,k y_k+1 -+ Y_cross,k y_k,twin - Y_bank,k y_k - Y_total,k e_k = 0
e_k = y_k / A(s)
```

where x_k is the source (stage 1) or y_k-1, and the sign of the cross term is negative for Q into I and positive for I into Q. The admittances are:

| Term | Admittance |
|---|---|
| Y_fwd, stage 1 | 1 / (1 kOhm + R_in / (1 + s R_in C_p)), the bench source in series with the on-chip resistor and its C_p |
| Y_fwd, stages 2 and 3 | 1 / R + s C_p |
| Y_cross | 1 / R0 + s C_a |
| Y_bank | s C_fix plus, for each closed segment, s C_seg / (1 + s R_on C_seg) |
| Y_total | every branch above plus s (C_in + open-switch capacitance) + G_in |
| A(s) | A0 / ((1 + s A0 / omega_t)(1 + s / omega_2)) |

Every element is kept per channel, pin and stage, and the differential admittance is the mean of the P and N pins. The source is 1 V differential on I and -j V on Q for a positive frequency (+j for a negative one), as in the filter benches. With the amplifiers ideal (1/A = 0) the model gives the doubly terminated 0.6 dB Chebyshev of the synthesis to within 0.5 mdB of scipy's, with its edges at 4.7 and 21.3 MHz.

Noise is solved at the range's centre from the same matrix. Each resistor injects 2 x 4kT/R into its virtual ground (one resistor per pin), the on-chip input resistor its 4kT Re(Z) through the source, and each amplifier its differential input noise v_n as Y_total v_n. The figure is sqrt(2) times the I output density over the gain, as the noise bench reports it.

## Parameters

| Quantity | Source |
|---|---|
| R_in, R, R0, loss and feedback resistors | r_dc of each rppd instance at the operating point (the 35 ohm ends included) |
| C_p, C_a, C_fix and every unit capacitor of each segment | the capacitance of each cap_cmim instance |
| R_on of each switch | 1 / gds with every segment closed (RANGE 1, CODE 15) |
| open-switch capacitance | cdd of each switch with every segment open (RANGE 0, CODE 0) |
| A0, omega_t, omega_2 | benches/model_amp.sp: DC gain, and a two-pole fit through the complex gain at 20 MHz |
| C_in, G_in | the same deck: input admittance of one pin at 13 MHz, differential drive |
| v_n | .noise of the same deck at 13 MHz over the gain there, with its load resistors noiseless |

The netlist values are printed by ngspice from the filter deck of the benches at the corner (the session that the trim search uses), by instance name, and kept in model_values.json in the run's folder. The amplifier deck (benches/model_amp.sp) runs fx_amp from fx_bias open loop into the load of the amp bench's amplifier A. A run that ends in an ngspice error or a transient operating point, or prints a figure missing, empty or garbled, fails the bench.

Mismatch draws every pin and every unit capacitor on its own, with a fixed seed, from the kit's local variation for each device as drawn:

| Device | Relative sigma | Kit section |
|---|---|---|
| cap_cmim | 1 % over the plate side in um | capacitors_mod_mismatch.lib, subckt cap_cmim (cap_carea_mm) |
| rppd | sheet 1.5 % um over sqrt(l w), width 0.01 um^1.5 over sqrt(l), length 0.01 um^1.5 over sqrt(w) | resistors_mod_mismatch.lib, subckt rppd (smm_rsh, smm_w, smm_l of res_rppd) |

MOS mismatch (the amplifiers' gain and bandwidth, the switches' R_on) is not drawn.

## The model bench

The model bench runs at each corner with `signoff sim signoff/foulex.toml model --corner CORNER -j 2`. It trims the transistor filter in the wide range as the image bench does, reads its I gain at +13 MHz, runs the amplifier deck, reads the netlist values, and evaluates the model at the same code. The row model_agreement holds the model's gain less the transistors' within 0.5 dB. fx_amp is the merged extraction and the rest is schematic, so signoff labels the row "on the schematic". These runs were made one corner at a time on commit 5bcb191 (ss_cold on the same files before that commit):

| Corner | Code | Transistors (dB) | Model (dB) | Error (dB) | Run (s) |
|---|---|---|---|---|---|
| tt | 7 | 6.050 | 5.899 | -0.151 | 47 |
| ss_cold | 2 | 6.434 | 6.276 | -0.158 | 58 |
| ss_hot | 1 | 6.455 | 6.303 | -0.152 | 39 |
| ff_cold | 14 | 5.604 | 5.466 | -0.138 | 55 |
| ff_hot | 13 | 5.685 | 5.548 | -0.137 | 30 |

The block figures from the same runs:

| Corner | A0 (dB) | omega_t, fit (MHz) | omega_2, fit (MHz) | Unity crossing (MHz) | C_in (fF) | G_in (uS) | v_n (nV/rtHz) |
|---|---|---|---|---|---|---|---|
| tt | 58.97 | 321.2 | 1679 | 418.6 | 957 | 29.1 | 4.87 |
| ss_cold | 57.62 | 254.8 | 1454 | 321.8 | 921 | 23.7 | 4.47 |
| ss_hot | 53.26 | 252.2 | 2947 | 338.3 | 921 | 26.2 | 6.01 |
| ff_cold | 63.32 | 415.7 | 1210 | 514.0 | 1008 | 33.3 | 4.00 |
| ff_hot | 56.44 | 401.3 | 1319 | 497.2 | 1003 | 35.9 | 5.35 |

The fitted omega_t is the gain-bandwidth at 20 MHz, which sets the frequency shift, and the unity crossing sits above it because of the nulling resistor's zero (doc/amplifier.md).

## Where the model and the transistors part

The gain at +13 MHz agrees within 0.16 dB at every corner, with the model low. The shape of the band does not agree as well. At 21.3 MHz the model is 0.4 to 0.6 dB under the transistors (tt, ss_cold, ss_hot), so its passband maximum is lower and the edge threshold moves with it. At the transistors' code the same runs give:

| Corner | Transistor ripple (dB) | Model ripple (dB) | Transistor edges (%) | Model edges (%) | Model image (dB) | Model noise (nV/rtHz) |
|---|---|---|---|---|---|---|
| tt | 0.57 | 1.01 | -1.44, +0.29 | -2.05, -2.59 | 31.73 | 23.12 |
| ss_cold | 0.86 | 0.73 | +6.29, +0.47 | -2.30, -0.57 | 31.91 | 20.56 |
| ss_hot | 0.80 | 0.64 | +4.52, +1.26 | -0.54, -0.22 | 31.69 | 27.25 |
| ff_cold | 0.57 | 0.88 | -0.81, +1.17 | -0.77, -3.07 | 31.51 | 19.96 |
| ff_hot | 0.57 | 0.95 | -0.59, +0.58 | -0.55, -3.45 | 31.53 | 26.29 |

The transistor columns are the wide-range trim sweep of the same model runs. The sign-off figures in the Results table of README.md come from the `.ci/run` on commit 1234a0e, on the same extraction of fx_amp: the worst noise there is 26.83 nV/rtHz at ss_hot against the model's 27.25, and the image rejection over 30 samples at tt has a mean of 31.53 dB against the model's 31.02 dB over 10,000 samples. The model's edges and ripple are therefore not held against the transistors. A likely cause is that each amplifier is a voltage gain fitted on one load, so its output impedance into each position's own load is left out. Switch noise, the rppd body capacitance and the frequency dependence of G_in are left out as well.

## All 32 codes

`make codes` runs the codes bench of benches/sweeps.toml at the five corners and writes build/model/codes.csv (corner, range, code, ripple, edges, image, gain, noise and the code that the trim rule takes on the model) and doc/model_codes.png. The run on commit f4a4b96 took 1.6 minutes and printed these trimmed codes:

| Corner | Range | Code | Ripple (dB) | Edges (%) | Image (dB) | Noise (nV/rtHz) |
|---|---|---|---|---|---|---|
| tt | wide | 6 | 0.67 | +1.23, +1.24 | 31.27 | 23.09 |
| tt | narrow | 6 | 0.78 | +3.29, +0.12 | 31.38 | 22.59 |
| ss_cold | wide | 2 | 0.73 | -2.30, -0.57 | 31.91 | 20.56 |
| ss_cold | narrow | 3 | 1.96 | -4.03, -8.29 | 32.37 | 20.22 |
| ss_hot | wide | 1 | 0.64 | -0.54, -0.22 | 31.69 | 27.25 |
| ss_hot | narrow | 0 | 0.92 | +5.65, -19.31 | 31.05 | 26.72 |
| ff_cold | wide | 13 | 0.70 | +1.93, +0.07 | 31.12 | 19.95 |
| ff_cold | narrow | 14 | 0.72 | +0.67, -0.32 | 31.72 | 19.51 |
| ff_hot | wide | 12 | 0.72 | +2.23, -0.20 | 31.14 | 26.27 |
| ff_hot | narrow | 13 | 0.72 | +1.02, -1.30 | 31.71 | 25.70 |

In the narrow range at ss_cold and ss_hot the model misses the edge limits, while the narrow bench on transistors meets them at every corner (README.md). The model's narrow response at the slow corners droops at its upper edge far more than its wide one, and the cause has not been found, so treat its narrow figures at those corners as a failure of the model, not of the filter.

![Model figures against the code at the five corners](model_codes.png)

The plot was drawn by `make codes` (commit f4a4b96). Solid lines are the wide range and dotted ones the narrow range. The edge panel shows both edges of each case in one colour.

## Mismatch yield

`make yield` runs the yield bench at tt: 10,000 samples of capacitor and resistor mismatch (seed 20261219), each trimmed by the trim rule over its 16 wide-range codes. It writes build/model/yield_tt.csv with the header `sample,code,irr_db,ripple_db,edge_low_pct,edge_high_pct` and doc/model_yield.png. The run on commit f4a4b96 took 5.3 minutes (4.7 minutes of it for the samples, while `make codes` shared the machine) and printed:

| Figure | Value |
|---|---|
| image rejection at least 30 dB | 99.99 % of samples |
| image rejection at least 34 dB | 0 % |
| worst image rejection | 29.97 dB |
| mean and sigma of image rejection | 31.02 dB, 0.19 dB |
| ripple median, 99th percentile, worst | 0.668, 0.722, 0.755 dB |
| worst edges | +2.80 % low, +1.82 % high |
| codes taken | 6 in every sample |

One sample in 10,000 reads under 30 dB on the model. The model's mean image figure sits 0.5 dB under the transistors' 30-sample mean, and its spread leaves out MOS mismatch, so this yield is an estimate from the model and says nothing that the image row on transistors does not.

![Image rejection and ripple over 10,000 mismatch samples](model_yield.png)

The plot was drawn by `make yield` (commit f4a4b96).

## Planted fault

tests/faults/narrow_extra_decade.patch writes the narrow-range extra capacitance of xs3 as 4.10p instead of 0.410p. The [[fault]] entry narrow_extra_decade of signoff/foulex.toml expects the row edge_high_narrow to fail. On a copy of commit 5bcb191 with the patch applied, `signoff sim signoff/foulex.toml narrow --corner tt -j 2` read code 0 with edges of +18.76 % and -22.57 % (both narrow edge rows missed), and the codes bench at tt (`signoff sim benches/sweeps.toml codes --corner tt -j 2`) moved the model's trimmed narrow range from code 6 at +3.29 % and +0.12 % to code 0 at +18.55 % and -22.93 %. The fault was run at tt only. signoff reruns it at every corner.
