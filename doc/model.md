# Filter model

The model (foulex/model.py) solves the complex leapfrog of doc/synthesis.md as nodal equations at every frequency, code and mismatch sample at once, with numpy's batched solver. Its element values come from the corner's own netlist and its amplifier from a block bench at the same corner, so you can run it over all 32 codes and over long mismatch sets that the transistor benches cannot afford.

## Equations

Each channel has the three integrators of doc/synthesis.md. With e_k the differential virtual-ground voltage of stage k, x_k its amplifier's first-stage node and y_k its output, Kirchhoff's current law at each virtual ground reads

```
Y_fwd,k x_in - Y_back,k y_k+1 - g_loss,k y_k -+ Y_cross,k y_k,twin - Y_bank,k y_k - (Y_branches,k + Y_node,k) e_k - i_amp,k = 0
```

where x_in is the source (stage 1) or y_k-1, and the sign of the cross term is negative for Q into I and positive for I into Q. Every fx_amp is two transconductance stages with Miller compensation, per pin:

```
first stage:  -gm1 e + s C_gd (e - x) - (g1 + s C1) x + Y_M (y - x) = 0
output:       -gm2 x - (g_out + s C_out) y + Y_M (x - y) + sum of the output's branches and loads = 0
input:        i_amp = s C_in e + s C_gd (e - x)
Miller branch: Y_M = s C_c / (1 + s R_z C_c) + s C_f
```

C_f is the second stage's own gate-drain capacitance. An output's branches run to virtual grounds only (its own bank, the twin's R0 and C_a, the next stage's forward resistor and C_p, the loss and feedback resistors), and its loads run to ground, so the output equation gives y_k in terms of the six e alone. Putting that into the virtual-ground rows leaves six equations in e, solved with numpy's batched solver at every frequency, code and mismatch sample at once. The admittances are:

| Term | Admittance |
|---|---|
| Y_fwd, stage 1 | 1 / (1 kOhm + R_in / (1 + s R_in C_p)), the bench source in series with the on-chip resistor and its C_p |
| Y_fwd, stages 2 and 3 | 1 / R + s C_p |
| Y_cross | 1 / R0 + s C_a |
| Y_bank | s C_fix plus, for each closed segment, s C_seg / (1 + s R_on C_seg) |
| Y_node | s times the closed switches' capacitance, the open switches' drain capacitance and the rppd ends on the node, plus each closed segment's 200 kOhm hold and its end capacitance |
| output load | bottom plates of the banks, C_a and C_p, the rppd ends on the output, the 1 pF ADC load on the last stage, and for each open segment s C_seg in series with its hold and the switch's source capacitance |

Every element is kept per channel, pin and stage, and the differential admittance is the mean of the P and N pins. The source is 1 V differential on I and -j V on Q for a positive frequency (+j for a negative one), as in the filter benches. With the amplifiers ideal the model gives the doubly terminated 0.6 dB Chebyshev of the synthesis to within 0.5 mdB of scipy's, with its edges at 4.7 and 21.3 MHz. The older voltage-gain form, e = y / A(s), is kept for that case and for the tests. With a stiff output stage the transconductance form gives the same response within 1e-4 (tests/test_model.py).

Noise is solved at the range's centre from the same matrix. Each resistor injects 2 x 4kT/R into its virtual ground (one resistor per pin), and the on-chip input resistor its 4kT Re(Z) through the source. Each amplifier's differential input noise v_n sits in series with its input, so it drives the input port and, through gm1, the output. The figure is sqrt(2) times the I output density over the gain, as the noise bench reports it. The resistor noise enters at the virtual ground only, which leaves out the small share that reaches an output node through the amplifier's output impedance.

## Parameters

| Quantity | Source |
|---|---|
| R_in, R, R0, loss, feedback and hold resistors | r_dc of each rppd instance at the operating point (the 35 ohm ends included) |
| rppd body capacitance | a1 x 90 aF/um2 + p1 x 25 aF/um at each end, with a1 and p1 as r3_cmc prints them (resistors_mod.lib, subckt rppd, cax and cpx) |
| C_p, C_a, C_fix, every unit capacitor of each segment and every bottom plate | the capacitance of each cap_cmim and cparasitic instance |
| R_on of each switch | 1 / gds with every segment closed (RANGE 1, CODE 15) |
| closed-switch capacitance | cdd + css + cgdol + cgsol + cjd + cjs - cds - csd in the same state |
| open-switch capacitance | cdd + cgdol + cjd on the virtual ground and css + cgsol + cjs on the segment, with every segment open (RANGE 0, CODE 0) |
| gm1, C_gd, g1, C1, C_c, R_z, C_f, gm2, g_out, C_out, C_in | benches/model_amp.sp: a least-squares fit to two AC runs from 100 kHz to 300 MHz |
| v_n | .noise of the same deck at 13 MHz over the gain there, with its load resistors noiseless |

PSP's cdd is the intrinsic drain capacitance alone, about 1e-23 F on an open switch, so the overlap and junction terms must be added. A drain driven alone sees cdd + cgdol + cjd, and a closed switch, whose two sides move together, sees the sum of both sides less the mutual terms. Both sums, and the rppd end capacitance, were checked against the AC current of one 26 um switch and one 391 um hold at tt (tests/test_model.py).

The netlist values are printed by ngspice from the filter deck of the benches at the corner (the session that the trim search uses), by instance name, and kept in model_values.json in the run's folder with the fitted amplifier. The amplifier deck (benches/model_amp.sp) runs fx_amp from fx_bias open loop into the load of the amp bench's amplifier A. Its first AC run drives the input and its second drives 1 A of differential current into the output with the input held. The fit matches the first-stage node (xa.x1p, xa.x1n), the output and the input current of both runs, with the deck's load (BLOCK_LOAD in benches/model.py) in the output equation. A fit whose RMS error is 2 % or more fails the bench, and so does a run that ends in an ngspice error or a transient operating point, or prints a figure missing, empty or garbled. Above 300 MHz further poles of fx_amp take over, and fitting them moved the passband's phase by 0.2 degrees. The deck's ngspice log warns of a singular matrix at one CMFB node of the extraction (net_n38_2_5_16) in the first operating point, and the runs go on.

Mismatch draws every pin and every unit capacitor on its own, with a fixed seed, from the kit's local variation for each device as drawn:

| Device | Relative sigma | Kit section |
|---|---|---|
| cap_cmim | 1 % over the plate side in um | capacitors_mod_mismatch.lib, subckt cap_cmim (cap_carea_mm) |
| rppd | sheet 1.5 % um over sqrt(l w), width 0.01 um^1.5 over sqrt(l), length 0.01 um^1.5 over sqrt(w) | resistors_mod_mismatch.lib, subckt rppd (smm_rsh, smm_w, smm_l of res_rppd) |

MOS mismatch (the amplifiers' gain and bandwidth, the switches' R_on) is not drawn.

## The model bench

The model bench runs at each corner with `signoff sim signoff/foulex.toml model --corner CORNER -j 2`. It trims the transistor filter in the wide range as the image bench does, reads its I gain at +13 MHz, runs the amplifier deck, reads the netlist values, and evaluates the model at the same code. The row model_agreement holds the model's gain less the transistors' within 0.5 dB. The bench also prints the model's wide-range ripple and edges beside those of the transistors' own trim sweep at that code (transistor_*, model_* and *_error_*), which no row holds. fx_amp is the merged extraction and the rest is schematic, so signoff labels the row "on the schematic". These runs were made one corner at a time on commit faf7f06, and tt and ss_hot printed the same figures again on commit ba00306:

| Corner | Code | Transistors (dB) | Model (dB) | Error (dB) | Run (s) |
|---|---|---|---|---|---|
| tt | 7 | 6.050 | 6.054 | +0.004 | 56 |
| ss_cold | 2 | 6.434 | 6.434 | +0.001 | 66 |
| ss_hot | 1 | 6.455 | 6.456 | +0.001 | 56 |
| ff_cold | 14 | 5.604 | 5.607 | +0.003 | 68 |
| ff_hot | 13 | 5.685 | 5.689 | +0.004 | 46 |

The band shape at the transistors' code from the same runs, both sides from the wide trim sweep (transistor figure first):

| Corner | Ripple (dB) | Lower edge (%) | Upper edge (%) | Ripple error (dB) | Edge errors (%) | Model image (dB) | Model noise (nV/rtHz) |
|---|---|---|---|---|---|---|---|
| tt | 0.570, 0.571 | -1.44, -1.46 | +0.29, +0.29 | +0.002 | -0.03, +0.01 | 31.90 | 22.50 |
| ss_cold | 0.862, 0.854 | +6.29, +5.90 | +0.47, +0.44 | -0.008 | -0.39, -0.04 | 32.05 | 19.91 |
| ss_hot | 0.799, 0.799 | +4.52, +4.52 | +1.26, +1.22 | -0.000 | +0.00, -0.04 | 31.82 | 26.33 |
| ff_cold | 0.574, 0.575 | -0.81, -0.83 | +1.17, +1.19 | +0.001 | -0.02, +0.02 | 31.67 | 19.47 |
| ff_hot | 0.569, 0.569 | -0.59, -0.59 | +0.58, +0.64 | +0.000 | +0.01, +0.06 | 31.70 | 25.59 |

The fitted amplifier from the same runs (Fit error is the RMS relative error over both AC runs):

| Corner | gm1 (mS) | g1 (uS) | C_c (pF) | R_z (ohm) | gm2 (mS) | g_out (mS) | C_out (fF) | C_in (fF) | C_gd (fF) | Fit error (%) | v_n (nV/rtHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.18 | 27.3 | 1.14 | 594 | 8.22 | 0.64 | 454 | 722 | 107 | 0.26 | 4.87 |
| ss_cold | 2.76 | 27.0 | 1.28 | 633 | 6.89 | 0.49 | 486 | 691 | 107 | 0.30 | 4.47 |
| ss_hot | 2.81 | 39.3 | 1.28 | 643 | 7.22 | 0.68 | 490 | 694 | 105 | 0.29 | 6.01 |
| ff_cold | 3.67 | 22.2 | 1.01 | 553 | 9.31 | 0.61 | 418 | 759 | 110 | 0.24 | 4.00 |
| ff_hot | 3.65 | 41.9 | 1.01 | 558 | 9.35 | 0.78 | 423 | 754 | 107 | 0.26 | 5.35 |

The fitted C_c and R_z sit near the drawn 1.2 pF and 540 ohm (the fit also takes up the wiring of the extraction), which says that the two-pole form describes fx_amp well up to 300 MHz.

## Where the model and the transistors part

Before these changes the model's gain at 21.3 MHz was 0.4 to 0.6 dB under the transistors', its wide ripple at tt 1.01 dB against 0.57 dB, and in the narrow range at ss_hot its upper edge -22 % against -1.8 % (doc/design_notes.md). The causes were found with scratch runs that took the phasors of every virtual ground, first-stage node and output from a transistor AC sweep at the trimmed code in both ranges, and balanced the current at each virtual ground with the model's branches. They ran as a command bench of an uncommitted configuration under build/ (`signoff sim CONFIG diag --corner CORNER -j 2`, one corner at a time) on the same cells as the model bench, fx_amp extracted and the rest schematic:

| Cause | What the runs showed (ss_hot, fx_amp extracted) |
|---|---|
| switch capacitance | PSP's cdd read about 1e-23 F, and the virtual ground carried 220 fF (wide) and 700 fF (narrow) more than the model held, most of it the closed FN switch in the narrow range |
| amplifier in place | y / e of each position was 1 to 3 degrees behind the voltage gain fitted on the block deck, more so in the narrow range and on the last slice |
| holds and rppd ends | with the first two fixed, every closed segment still left 4.3 uS and about 19 fF on its virtual ground, which is its 200 kOhm hold and the hold's body capacitance (18.6 fF at one end of a 391 um rppd) |

Putting the measured in-place y / e into the model with the switch capacitance added brought the narrow upper edge at ss_hot to -2.06 % against -1.82 %, so the first two causes account for the narrow-range failure. With the first two fixed (commit 8d9515e) the wide lower edge was still 1.9 % (ss_hot) and 2.7 % (ss_cold) low. With all three in the model the in-place gain of every position at ss_hot agrees within 0.1 degree up to 22 MHz, and those edges come within 0.4 %.

The narrow range was compared on scratch runs of the transistors' own narrow trim, with the model at the same code from the codes bench below (commit faf7f06):

| Corner | Code | Transistor edges (%) | Model edges (%) | Transistor ripple (dB) | Model ripple (dB) |
|---|---|---|---|---|---|
| tt | 7 | -0.19, -0.92 | -0.23, -0.88 | 0.716 | 0.714 |
| ss_cold | 2 | -0.27, -1.52 | -0.30, -1.45 | 0.785 | 0.778 |
| ss_hot | 1 | +1.30, -1.82 | +1.27, -1.69 | 0.755 | 0.748 |
| ff_cold | 14 | +0.59, +1.00 | +0.57, +1.01 | 0.657 | 0.657 |
| ff_hot | 13 | +0.93, +0.27 | +0.90, +0.31 | 0.651 | 0.649 |

The transistor figures come from those scratch runs, on the circuit as it stands at commit faf7f06 (no commit here changed a circuit).

Every wide and narrow figure is now within 0.4 % and 0.02 dB of the transistors' at their trimmed code. The noise bench on transistors read 26.83 nV/rtHz at ss_hot in the `.ci/run` on commit 1234a0e (README.md), against the model's 26.33 here, and the model's noise is not held against it. What is still left out: the model draws no MOS mismatch, the resistors' noise enters at the virtual grounds only, and switch noise is not modelled.

## All 32 codes

`make codes` runs the codes bench of benches/sweeps.toml at the five corners and writes build/model/codes.csv (corner, range, code, ripple, edges, image, gain, noise and the code that the trim rule takes on the model) and doc/model_codes.png. The run on commit faf7f06 took 1.6 minutes and printed these trimmed codes:

| Corner | Range | Code | Ripple (dB) | Edges (%) | Image (dB) | Noise (nV/rtHz) |
|---|---|---|---|---|---|---|
| tt | wide | 7 | 0.57 | -1.46, +0.29 | 31.90 | 22.50 |
| tt | narrow | 7 | 0.71 | -0.23, -0.88 | 31.93 | 22.61 |
| ss_cold | wide | 2 | 0.85 | +5.90, +0.44 | 32.05 | 19.91 |
| ss_cold | narrow | 2 | 0.78 | -0.30, -1.45 | 31.92 | 20.00 |
| ss_hot | wide | 1 | 0.80 | +4.52, +1.22 | 31.82 | 26.33 |
| ss_hot | narrow | 1 | 0.75 | +1.27, -1.69 | 31.72 | 26.43 |
| ff_cold | wide | 14 | 0.57 | -0.83, +1.19 | 31.67 | 19.47 |
| ff_cold | narrow | 14 | 0.66 | +0.57, +1.01 | 31.78 | 19.52 |
| ff_hot | wide | 13 | 0.57 | -0.59, +0.64 | 31.70 | 25.59 |
| ff_hot | narrow | 13 | 0.65 | +0.90, +0.31 | 31.78 | 25.66 |

The trim rule takes the transistors' own code on the model in both ranges at every corner, and every trimmed figure meets the specification's limits. Each corner's figures are at the code chosen at that corner, as the receiver must choose it (doc/datasheet.md, Choosing the range and the code). The lower wide edge at ss_cold (+5.90 %) has the least margin, as on transistors (+6.29 %).

![Model figures against the code at the five corners](model_codes.png)

The plot was drawn by `make codes` on commit faf7f06 and comes from the model. Solid lines are the wide range and dotted ones the narrow range. The edge panel shows both edges of each case in one colour.

## Mismatch yield

`make yield` runs the yield bench at tt: 10,000 samples of capacitor and resistor mismatch (seed 20261219), each trimmed by the trim rule over its 16 wide-range codes. It writes build/model/yield_tt.csv with the header `sample,code,irr_db,ripple_db,edge_low_pct,edge_high_pct` and doc/model_yield.png. The same target runs the dual receiver's bench beside it (see Dual receiver). The run on commit d47d2d4, whose circuit is that of commit e942517, took 10.0 minutes for both benches side by side on 2 cores (9.0 and 8.6 minutes of samples). The run on commit 310c05c wrote the same two sets, byte for byte, in 11.1 minutes while the machine carried other work. The run on commit cb2dfa6, after fx_sum's holds became a switch across each of path 2's output pairs with weak ties to VCM (doc/design_notes.md, Dual receiver), took 10.4 minutes and printed every figure below to the digits shown. They printed:

| Figure | Value |
|---|---|
| image rejection at least 30 dB | 100 % of samples |
| image rejection at least 34 dB | 0 % |
| worst image rejection | 30.08 dB |
| mean and sigma of image rejection | 31.19 dB, 0.28 dB |
| ripple median, 99th percentile, worst | 0.673, 0.709, 0.732 dB |
| worst edges | +2.45 % low, +3.36 % high |
| codes taken | 6 in 7430 samples, 7 in 2570 |

No sample reads under 30 dB on the model. The image bench on transistors, over 30 samples at tt in the `.ci/run` on commit eeccba4 (README.md), ranged from 31.10 to 31.71 dB and trimmed to code 6, as most samples do here. The model's spread leaves out MOS mismatch, so this yield is an estimate from the model and says nothing that the image row on transistors does not. The run on commit faf7f06, before the banks and fx_bias were drawn and C_a was raised, had read a mean of 31.59 dB, a sigma of 0.24 dB and a worst of 30.31 dB, with code 7 in every sample.

![Image rejection and ripple over 10,000 mismatch samples](model_yield.png)

The plot was drawn by `make yield` on commit cb2dfa6 and comes from the model.

## Drawn banks

The banks are drawn blocks now, and every transistor bench simulates Magic's extraction of their layouts, whose devices carry no schematic names. The model therefore reads the banks' element values (units, switches, holds) by name from the three bank schematics, in a deck of their own at the corner (bank_values.sp in the run's folder) with every bank under the filter's instance names and every node at VCM, once with every switch closed and once with every switch open. Each bank's bottom plates on its output are an estimate of 7.1 aF per um2 of MIM, as the schematics carried before they were drawn. The extraction's wiring is not in the model: about 50 fF from each virtual ground to VSS, 190 to 250 fF from each output to VSS, and the 0.9 to 1.1 % of bank capacitance that bank_capacitance reads (doc/design_notes.md, Capacitor banks). On the first runs with every block extracted, the model's gain at +13 MHz stayed within 0.11 dB of the transistors' at ss_hot, but its wide lower edge at ss_hot read 3.30 % against the transistors' 7.04 % and its ripple 0.75 dB against 0.88 dB (`signoff sim signoff/foulex.toml model --corner ss_hot`, commit fd50b70, with C_a at 2.05 times the one-pole value). The band-shape agreement of the tables above holds for the banks as schematics only. `make codes` was not run again on the drawn banks, and `make yield` was (Mismatch yield).

## Dual receiver

The model of foulex_dual joins two filters through fx_sum. Path 1 is the filter above. Path 2 is a second filter with its own mismatch draw. It takes antenna 2 with I and Q exchanged at its inputs, and its I output drives the summed Q pins and its Q output the summed I pins. Both paths are on (EN and DUAL high), so HOLD is low and fx_sum's holds (a switch across each of path 2's output pairs and a tie from each of its pins to VCM) are open.

Each path is solved as above, with R_P running from each last-stage output to a node outside the filter. The path's 6 x 6 matrix is solved with one column per source and one column for the far end of each channel's R_P at 1 V, which gives the two outputs as y = a + B u. Here a is the response to the source, u the voltage at the far end of R_P and B the path's output response to it. With ideal amplifiers the outputs are voltage sources and B is zero. The summed I and Q pins S are then two more nodes:

```
(s C_sum + sum over paths of P^T G (1 - B) P) S = sum over paths of P^T G a
```

G holds a path's R_P conductances, and P maps each of its output channels to the summed channel that it drives (straight for path 1, exchanged for path 2). The loads are:

| Node | Load |
|---|---|
| each path output pin | R_P to the summed pin, R_P's end capacitance and the 52 fF wiring estimate of fx_sum; on path 2 also its side of the open switch across the pair (cdd + cgdol + cjd on the P pin, css + cgsol + cjs on the N pin) and the drain of its open tie |
| each summed pin | the 1 pF ADC pin, the 17 fF wiring estimate and the ends of both R_P |

The open holds are included because the model carries the open capacitance of every bank switch. Each path's last stage drops the 1 pF of the single filter (from_netlist with adc_load 0), because the summed pin carries it. fx_sum is not drawn, so its wiring is the schematic's estimate.

The values come from spice/fx_sum.sp in an operating-point deck of its own at the corner (summer_values.sp in the run's folder), with HOLD low and every signal pin at VCM. ngspice prints r_dc, l, w, a1 and p1 of each R_P, the capacitance of each wiring estimate and the open capacitance of each hold and tie by instance name. At tt R_P reads 1999.2 ohm. Every R_P draws its own mismatch with the rppd sigma above, 0.304 % for w = 2 um and l = 15.2 um. The draws use fixed seeds: path 1 takes seed 20261219 (so path 1 of sample n is sample n of the filter's yield set), path 2 takes 20261220 and the summer 20261221.

### Figures

The trim rule runs on antenna 1's response at the summed pins (the I and Q gains over the wide trim sweep), and both paths take that code. The search runs for every sample of a chunk at once and sweeps only the codes that some sample asks for next, which gives the code that a sweep of all 16 would give (tests/test_model.py). The figures are then read at 13 MHz from the summed differential I and Q phasors, for a 1 V quadrature source per channel on one antenna with the other antenna's pins resting on their source resistors. The part of z = I + jQ at +13 MHz has magnitude |I + jQ| / 2 and the part at -13 MHz |I - jQ| / 2.

| Figure | Definition |
|---|---|
| gain of antenna 1 | part at +13 MHz, antenna 1 driven at +13 MHz |
| gain of antenna 2 | part at -13 MHz, antenna 2 driven at -13 MHz |
| image of antenna 1 | its gain over the part at -13 MHz with antenna 1 driven at -13 MHz |
| image of antenna 2 | its gain over the part at +13 MHz with antenna 2 driven at +13 MHz |
| crosstalk of antenna 1 | part at -13 MHz over its gain, antenna 1 driven at +13 MHz |
| crosstalk of antenna 2 | part at +13 MHz over its gain, antenna 2 driven at -13 MHz |
| image of the receiver | the lesser of the two images, held to at least 30 dB |
| crosstalk of the receiver | the larger of the two, held to at most -40 dB (a stretch row) |

A matched receiver has no crosstalk at all, and the model then reads it near -320 dB from rounding.

The dual_yield bench prints the nominal receiver at tt before it draws any mismatch:

| Figure at tt | Model |
|---|---|
| code | 6 |
| gain of antenna 1 and of antenna 2 | -0.091 dB, -0.090 dB |
| image of antenna 1 and of antenna 2 | 31.38 dB, 31.38 dB |
| crosstalk | none |
| ripple and edges at the summed pins | 0.66 dB, +1.11 %, +2.81 % |

The summer halves the filter's 5.94 dB at code 6, so each antenna reaches the summed pins near 0 dB. Antenna 2 reads 0.0007 dB more than antenna 1, because the open holds load path 2's outputs.

### Yield

`make yield` runs the dual_yield bench of benches/sweeps.toml beside the filter's yield bench: 10,000 samples at tt, each trimmed as above. It writes build/model/dual_tt.csv with the header `sample,code,gain1_db,gain2_db,image1_db,image2_db,crosstalk1_db,crosstalk2_db,ripple_db,edge_low_pct,edge_high_pct` (ripple and edges are antenna 1's at the summed pins) and doc/model_dual.png. The run on commit d47d2d4 (see Mismatch yield) printed:

| Figure | Antenna 1 | Antenna 2 | Receiver |
|---|---|---|---|
| image at least 30 dB | 100 % | 100 % | 100 % |
| image mean and sigma | 31.38 dB, 0.05 dB | 31.38 dB, 0.04 dB | 31.37 dB, 0.04 dB |
| worst image | 31.29 dB | 31.30 dB | 31.29 dB |
| crosstalk at most -40 dB | 100 % | 100 % | 100 % |
| crosstalk mean and sigma | -58.92 dB, 6.58 dB | -59.02 dB, 6.60 dB | -55.58 dB, 4.68 dB |
| worst crosstalk | -43.64 dB | -44.08 dB | -43.64 dB |
| gain mean and sigma | -0.091 dB, 0.027 dB | -0.090 dB, 0.027 dB | |

The shared code was 6 in 9940 samples and 7 in 60. The worst ripple at the summed pins was 0.75 dB, and the worst edges +2.84 % and +3.21 %. Eleven samples (0.11 %) read crosstalk above -45 dB, the receiver's design value, and 10.9 % above -50 dB.

The dual image spreads by 0.04 dB where the filter's image figure spreads by 0.28 dB. The filter's figure reads each output pin alone, so the part of the -13 MHz tone that I and Q mismatch mirrors to +13 MHz adds to it or takes from it. The dual figures keep that mirrored part apart, and it is what the crosstalk figure reads. Scratch runs of 500 samples with one source of mismatch at a time (an uncommitted script under build/, on the same corner values) put the receiver's crosstalk at a mean of -57.4 dB and a worst of -48.0 dB from the filters' mismatch alone, and at -64.0 dB and -48.9 dB from R_P alone, so both matter. MOS mismatch is not drawn, so a gain or phase difference between the I and Q amplifiers adds crosstalk that these figures leave out.

![Image and crosstalk of both antennas over 10,000 mismatch samples](model_dual.png)

The plot was drawn by `make yield` on commit cb2dfa6 and comes from the model.

### Against the transistors

The project's rows dual_image_samples and dual_crosstalk run the transistor receiver over 10 fixed-seed samples at tt, with every analog block of both paths extracted and fx_sum as its schematic, and the last column comes from the `.ci/run` on commit 4b0e6a2 (README.md).

| Figure at tt | Model, nominal | Model, 10,000 samples | Transistors, 10 samples |
|---|---|---|---|
| image of antenna 1, mean | 31.38 dB | 31.38 dB | 31.76 dB |
| image of antenna 2, mean | 31.38 dB | 31.38 dB | 31.80 dB |
| image of the receiver, worst | 31.38 dB | 31.29 dB | 31.58 dB |
| crosstalk of the receiver, mean and worst | none | -55.58 dB, -43.64 dB | -55.69 dB, -49.23 dB |

The transistors' image reads 0.4 dB above the model's, and its spread over the 10 samples (31.58 to 31.81 dB for the receiver) is wider than the model's 0.04 dB sigma, because the transistors draw MOS mismatch and the model does not. Their crosstalk has about the model's mean, and 10 samples do not reach the model's tail.

With path 2's outputs not exchanged back, the slip that the dual fault plants, the model puts antenna 2's wanted tone at +13 MHz, and its image figure reads -24.7 dB in the test of tests/test_model.py.

## Planted fault

tests/faults/narrow_extra_decade.patch plants the narrow-range extra capacitance of the last slice as 4.10p instead of 0.410p. The extra is now drawn in the bank cell, so the patch sizes the three narrow-fixed plates of fx_capbank3 for the wrong extra (48.99 um instead of 39.76 um), and `make layout` draws them at that size. The [[fault]] entry narrow_extra_decade of signoff/foulex.toml expects the row edge_high_narrow to fail, and the model reads the same plates from the patched schematic. Before the banks were drawn, when the patch wrote the extra on the slice's line, a copy of commit 5bcb191 with it applied read code 0 with edges of +18.76 % and -22.57 % on transistors at tt (`signoff sim signoff/foulex.toml narrow --corner tt -j 2`), and on a copy of commit faf7f06 the codes bench at tt (`signoff sim benches/sweeps.toml codes --corner tt -j 2`) moved the model's trimmed narrow range from code 7 at -0.23 % and -0.88 % to code 0 at +18.75 % and -22.57 %, so the model followed the fault as the transistors did. The model's move was not run again with the drawn plates. signoff reruns the fault at every corner.
