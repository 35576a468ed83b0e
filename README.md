# Foulex

Foulex is a fully differential, third-order complex Chebyshev band-pass filter for the 13 MHz low-IF receiver of a 5 GHz industrial radio, in IHP SG13G2 at 1.08 to 1.32 V and -40 to 125 C. Six two-stage Miller amplifiers form three complex integrator pairs. Each integrator is cross-coupled to its twin in the other channel, so the leapfrog low-pass prototype moves to +13 MHz and the image at -13 MHz is rejected. The wide range passes 4.7 to 21.3 MHz at 6 dB, and the narrow range scales the same response to 1.175 to 5.325 MHz by switching four times the capacitance. A 4-bit code trims the band over process and temperature; the receiver chooses it where the filter runs (doc/datasheet.md, Choosing the range and the code).

Each integrator carries a cross-coupled compensation branch. C_a, from the twin's output beside the coupling resistor R0, cancels the excess phase that the amplifier's finite bandwidth adds, and C_p across the input resistor restores the droop that C_a causes (after A Receiver Architecture for Dual-Antenna Systems, Section IV-B). The amplifier currents come from a constant-gm reference on rppd, and every compensation capacitor is MIM, so the amplifier bandwidth follows 1/(RC) like the filter and one C_a holds at every corner.

```
                 +---------- leapfrog feedback, each channel ----------+
  INIP/ININ --R--> [ I1 ] ----R----> [ I2 ] ----R----> [ I3 ] --+--> OUTIP/OUTIN
                     |  R0, C_a        |  R0, C_a        |  R0, C_a   (1 pF per pin)
  INQP/INQN --R--> [ Q1 ] ----R----> [ Q2 ] ----R----> [ Q3 ] --+--> OUTQP/OUTQN

  IBIAS ---------> fx_bias: constant-gm reference, cascoded mirror, VCM = VDD/3
  EN RANGE CODE --> fx_ctrl --> switches of the twelve capacitor banks
```

foulex_dual, the second deliverable, lets two antennas share one ADC pair (after A Receiver Architecture for Dual-Antenna Systems, Section III). Antenna 1's mixer puts its channel at +13 MHz, and antenna 2's mixer, with one LO phase negated, puts its channel at -13 MHz with Q leading I. Path 1 is foulex. Path 2 is a second foulex with I and Q exchanged at its inputs and exchanged back at its outputs, which makes it the negative-frequency filter. The passive summer fx_sum adds the two paths' I outputs and their Q outputs through matched resistors, so the complex output I + jQ holds antenna 1 at positive frequencies and antenna 2 at negative ones, each at 0 dB, and the receiver separates them after the ADCs. The decoder fx_pair powers path 2 down and holds its outputs when only antenna 1 is used.

```
  IN1 I,Q -----------------> foulex, path 1 ----------------> R_P --+
                                                                     +--> OUTIP/OUTIN, OUTQP/OUTQN (1 pF per pin)
  IN2 I,Q --(I, Q exchanged)--> foulex, path 2 --(exchanged)--> R_P --+
                                                   holds to path 1's VCM while path 2 is off
  EN, DUAL --> fx_pair --> EN1 (path 1), EN2 (path 2), HOLD (fx_sum)
  IBIAS1, IBIAS2, RANGE, CODE --> path 1 and path 2, one code for both
```

## Results

The figures below come from the `.ci/run` on a fresh clone of commit 4b0e6a2, beside the shared folder and with an empty HOME, which took 25.5 minutes on 8 cores. The filter's figures are the same, to every printed digit, as those of the run of commit eeccba4 before the dual receiver was added, and the datasheet's plots are drawn from this run. `signoff/foulex.toml` and `signoff/fx_amp.toml` and `signoff/fx_bias.toml` ended with SIGNOFF PASS, and `signoff/fx_capbank.toml` with SIGNOFF OPEN on its one row, bank_capacitance, which stands in `signoff/pending` (below). In the filter's benches every analog block is an extraction: fx_amp in all six positions, the twelve banks and fx_bias (see Running it). The decoder's standard cells run from the kit's SPICE, which is why signoff labels the one plain-deck row (supply) "on the schematic". Each figure is the worst over the five locked corners, with the least and greatest in brackets (and over 30 fixed-seed mismatch samples at tt for image rejection). The logic and flow rows have no corner: the logic bench simulates the RTL and the gate netlists of fx_ctrl and fx_pair in Icarus, and the flow times the routed fx_ctrl and fx_pair at the slow and fast Liberty corners. doc/datasheet.md gives the least, typical and greatest figure of every row.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Gain at +13 MHz, whole circuit in transient, typical | at least 5.5, at most 6.5 | 6.054 | dB | tt | met, every block extracted |
| Gain at +13 MHz, whole circuit in transient, every corner | at least 5, at most 7 | 6.4569 (5.623 to 6.4569) | dB | ss_cold | met, every block extracted |
| Wide-range ripple, 4.7 to 21.3 MHz | at most 1.5 | 0.98526 (0.57978 to 0.98526) | dB | ss_cold | met, every block extracted |
| Wide-range lower band edge, error against 4.7 MHz | at least -8, at most 8 | 4.2537 (-1.8552 to 4.2537) | % | ss_cold | met, every block extracted |
| Wide-range upper band edge, error against 21.3 MHz | at least -8, at most 8 | 2.2942 (-1.3696 to 2.2942) | % | ff_hot | met, every block extracted |
| Narrow-range lower band edge, error against 1.175 MHz | at least -8, at most 8 | 3.3505 (0.011774 to 3.3505) | % | ss_cold | met, every block extracted |
| Narrow-range upper band edge, error against 5.325 MHz | at least -8, at most 8 | -2.2738 (-2.2738 to 1.7559) | % | ss_hot | met, every block extracted |
| Gain at +13 MHz over gain at -13 MHz, 30 mismatch samples | at least 30 | 31.097 (31.097 to 31.709) | dB | tt sample 22 | met, every block extracted |
| Image rejection, stretch | at least 34 | 31.097 (31.097 to 31.709) | dB | tt sample 22 | missed (stretch) |
| Input-referred noise at 13 MHz, source resistance excluded | at most 30 | 26.884 (19.958 to 26.884) | nV/rtHz | ss_hot | met, every block extracted |
| Input-referred noise at 13 MHz, stretch | at most 20 | 26.884 (19.958 to 26.884) | nV/rtHz | ss_hot | missed (stretch) |
| Two-tone IM3, 12 and 14 MHz, each 400 mVppd at the output | at most -40 | -52.578 (-65.501 to -52.578) | dBc | ss_hot | met, every block extracted |
| Worst differential-loop phase margin, every amplifier in place, both ranges | at least 55 | 60.101 (60.101 to 68.636) | deg | ff_cold | met, every block extracted |
| Worst common-mode-loop phase margin, every amplifier in place, both ranges | at least 50 | 54.591 (54.591 to 66.373) | deg | ff_hot | met, every block extracted |
| Enable to settled output common mode and offset, within 20 mV | at most 5 | 2.1316 (1.0751 to 2.1316) | us | ss_cold | met, every block extracted |
| Supply current, enabled, no signal | at most 12 | 10.298 | mA | tt | met, every analog block extracted (signoff says schematic for the decoder's kit cells) |
| Model minus transistors, gain at +13 MHz | at least -0.5, at most 0.5 | -0.12744 (-0.12744 to -0.089939) | dB | ss_cold | met, every block extracted |
| Logic bench mismatches against its reference model | at most 0 | 0 |  | no corner | met, Icarus on the RTL and the gate netlist |
| Outputs unknown after the enable-low start, in Icarus | at most 0 | 0 |  | no corner | met, Icarus on the RTL and the gate netlist |
| Routing and DRC violations of the control logic | at most 0 | 0 |  | no corner | met, routed fx_ctrl |
| Worst setup or hold slack of the control logic, slow corner | at least 0 | 6.1816 | ns | slow Liberty corner | met, routed fx_ctrl |
| Worst setup or hold slack of the control logic, fast corner | at least 0 | 7.251 | ns | fast Liberty corner | met, routed fx_ctrl |
| Routing, DRC and electrical violations of fx_pair | at most 0 | 0 |  | no corner | met, routed fx_pair |
| Worst setup or hold slack of fx_pair, slow corner | at least 0 | 6.5023 | ns | slow Liberty corner | met, routed fx_pair |
| Worst setup or hold slack of fx_pair, fast corner | at least 0 | 7.3815 | ns | fast Liberty corner | met, routed fx_pair |
| Wide-range ripple without C_a and C_p, for comparison with ripple_wide | at most 1.5 | 32.41 (3.5833 to 32.41) | dB | ss_hot | missed (stretch) |
| CODE 0 to 15, then RANGE 0 to 1, while enabled, to the tone within 1 % and 1 degree and the common mode within 20 mV | at most 5 | 2.1844 (1.025 to 2.1844) | us | ss_cold | met, every block extracted |
| Final output common mode of either channel against VDD/3, after start-up in both ranges (aim) | at most 8 | 4.8492 (1.3677 to 4.8492) | mV | ss_cold | met (stretch) |
| Power-down current with EN low, VDD pin and IBIAS pin together | at most 5 | 0.054226 | uA | tt | met, every block extracted |
| Power-down current at every corner, printed beside powerdown_current (leakage rises at the hot corners) | at most 5 | 10.502 (0.013707 to 10.502) | uA | ff_hot | missed (stretch) |
| Trimmed code of the wide range, one code in hand at either end | at least 1, at most 14 | 1 (1 to 14) |  | ss_hot | met, every block extracted |
| Trimmed code of the narrow range, one code in hand at either end | at least 1, at most 14 | 1 (1 to 14) |  | ss_cold | met, every block extracted |

The trimmed codes are 6 at tt, 2 at ss_cold, 1 at ss_hot, 14 at ff_cold and 12 at ff_hot in the wide range, and 6, 1, 1, 14 and 13 in the narrow range, so every corner keeps one code in hand at either end of the array. The image figure over the 30 samples ranges from 31.10 to 31.71 dB. With a 5 MHz tone running, the tone settles 0.36 to 0.44 us after the CODE step and 1.03 to 2.18 us after the RANGE step. With EN low the filter draws 54 nA at tt, IBIAS included, and 10.5 uA at ff_hot. Every output common mode settles within 4.85 mV of VDD/3. The six planted faults are caught (see Planted faults).

foulex_dual, from the same run, with every analog block of both paths extracted and fx_sum as its schematic. The AC rows hold at every corner and, for image and crosstalk, over 10 fixed-seed mismatch samples at tt. The transient rows run at tt, and `make dual-corners` records them at the other four corners in doc/dual.md (every row met there except dual_supply at ff_hot, 32.56 mA against the 24 mA budget for tt).

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Gain of each antenna at its own frequency (antenna 1 at +13 MHz, antenna 2 at -13 MHz), the one further from 0 dB | at least -0.5, at most 0.5 | 0.027235 | dB | tt | met, both paths' blocks extracted, fx_sum schematic |
| Wide-range ripple of either path at the summed pins, at path 1's trimmed code | at most 1.5 | 1.0374 (0.57853 to 1.0374) | dB | ss_cold | met, both paths' blocks extracted, fx_sum schematic |
| Lower band edge of either path at the summed pins, error against 4.7 MHz | at least -8, at most 8 | 3.2674 (-1.9076 to 3.2674) | % | ss_cold | met, both paths' blocks extracted, fx_sum schematic |
| Upper band edge of either path at the summed pins, error against 21.3 MHz | at least -8, at most 8 | 2.0095 (-1.5136 to 2.0095) | % | ff_hot | met, both paths' blocks extracted, fx_sum schematic |
| Image rejection of the worse antenna at the summed pins, every corner | at least 30 | 31.546 (31.546 to 32.375) | dB | ff_hot | met, both paths' blocks extracted, fx_sum schematic |
| Image rejection of the worse antenna at the summed pins, 10 mismatch samples | at least 30 | 31.578 (31.578 to 31.809) | dB | tt sample 6 | met, both paths' blocks extracted, fx_sum schematic |
| One antenna's wanted tone in the other antenna's band, the worse antenna, 10 mismatch samples | at most -40 | -49.234 (-61.821 to -49.234) | dB | tt sample 4 | met (stretch), both paths' blocks extracted, fx_sum schematic |
| Antenna 1's input-referred density at +13 MHz through a noiseless quadrature combiner, both paths on | at most 30 | 27.688 (20.573 to 27.688) | nV/rtHz | ss_hot | met, both paths' blocks extracted, fx_sum schematic |
| Antenna 1's tones at 12 and 14 MHz, 400 mVppd each at path 1's output, path 2 on and idle | at most -40 | -60.142 | dBc | tt | met, both paths' blocks extracted, fx_sum schematic |
| Supply current with both paths on, mean over the last 1 us of the DUAL-high segment | at most 24 | 20.613 | mA | tt | met, both paths' blocks extracted, fx_sum schematic |
| DUAL stepped low to high and back while antenna 1 carries 5 MHz, to the tone within 1 % and 1 degree | at most 5 | 0.36875 | us | tt | met, both paths' blocks extracted, fx_sum schematic |

The trim took the filter's own codes for path 1 at every corner, and path 2 at that code stays within 0.07 % of path 1's edges. Antenna 1 reads +0.027 dB and antenna 2 +0.026 dB at tt. The noise is antenna 1's at +13 MHz of the complex output, through a noiseless quadrature combiner, and the I pin alone would read 33.4 nV/rtHz at tt and 39.2 at ss_hot, because it counts path 2's noise at -13 MHz too. The receiver draws 10.31 mA with DUAL low and 20.61 mA with DUAL high at tt, and the tone on antenna 1 is back within 1 % and 1 degree 0.37 us after DUAL rises and at once after it falls.

The drawn blocks, from the same run:

| Block | Configuration | Area (um2) | Wiring capacitance (fF) | Locked row | Verdict |
|---|---|---|---|---|---|
| fx_amp | `signoff/fx_amp.toml` | 22,232 | 1,183 | pm_amp_differential 59.16 deg worst (ff_cold), at least 55 | SIGNOFF PASS, DRC clean, LVS match, both faults caught |
| fx_capbank1 | `signoff/fx_capbank.toml` | 59,257 | 1,328 | bank_capacitance: +1.066, +0.884, +0.259 and +0.463 % (wide CODE 0 and 15, narrow CODE 0 and 15) | SIGNOFF OPEN, DRC clean, LVS match, fault caught |
| fx_capbank2 | `signoff/fx_capbank.toml` | 46,910 | 1,204 | bank_capacitance: +1.144, +1.047, +0.306 and +0.616 % | as above |
| fx_capbank3 | `signoff/fx_capbank.toml` | 59,916 | 1,338 | bank_capacitance: +1.062, +0.814, +0.218 and +0.383 % | as above |
| fx_bias | `signoff/fx_bias.toml` | 13,610 | 475 | startup_bias 0.083 us worst (ss_hot), at most 2 | SIGNOFF PASS, DRC clean, LVS match |

bank_capacitance holds the drawn bank within 1 % of its designed value, and it reads +1.14 % at worst. The open switches' own drain-to-source metal and the fixed MIM's fringe, measured on the kit's cells alone, add 1.15 % in fx_capbank2, and the bank's wiring almost nothing. A half-width FN switch brought the row to +0.88 %, but it sagged the narrow passband at ss_hot (narrow upper edge -20.4 %), so the row stands in `signoff/pending` with four recorded attempts (doc/design_notes.md, Capacitor banks). Every bank's schematic reads within 0.034 %.

doc/amplifier.md gives the amp bench's figures at every corner on the schematic and on the extraction.

### Time of the run

The whole `.ci/run` took 25.5 minutes on 8 cores, within the 30-minute aim. Installing, building and testing took 0.8 minutes. The filter's sign-off, which now holds the dual receiver's rows too, then took 24.7 minutes (20.6 for its benches and 3.8 for its three faults), and beside it the three block configurations ran one after another with one job each: fx_bias 1.7 minutes, fx_capbank 1.0 and fx_amp 14.3 (from the logs' file times). The share of each bench in the filter's sign-off, from the time of each run folder's command file to its last file (160 bench-minutes in all, with eight runs at a time):

| Bench | Runs | Minutes in all | Share | Longest run (minutes) |
|---|---|---|---|---|
| dual_ac | 15 | 30.5 | 19 % | 3.5 |
| image | 30 | 25.9 | 16 % | 1.0 |
| startup | 5 | 18.5 | 12 % | 4.2 |
| modes | 5 | 15.6 | 10 % | 3.3 |
| stability | 5 | 15.3 | 10 % | 3.3 |
| im3 | 5 | 9.3 | 6 % | 2.0 |
| dual_noise | 5 | 7.8 | 5 % | 1.7 |
| function | 5 | 6.2 | 4 % | 1.4 |
| dual_tones | 1 | 6.2 | 4 % | 6.2 |
| dual_modes | 1 | 6.2 | 4 % | 6.2 |
| noise | 5 | 4.5 | 3 % | 1.1 |
| model | 5 | 4.3 | 3 % | 1.0 |
| flow | 1 | 2.8 | 2 % | 2.8 |
| narrow | 5 | 2.5 | 2 % | 1.0 |
| wide | 5 | 1.8 | 1 % | 0.4 |
| no_branch | 5 | 1.7 | 1 % | 0.6 |
| supply | 1 | 0.6 | 0 % | 0.6 |
| logic | 1 | under 0.1 | 0 % | under 0.1 |

The dual benches hold twice the filter's nodes (3,567 nodes at the operating point against the filter's 1,779), and they add 51 bench-minutes. signoff starts the benches in the order of the rows that they serve, the locked rows first, so the project's rows in `signoff/foulex.toml` put the single long runs (dual_modes, dual_tones and modes) and the dual receiver's mismatch samples ahead of the short ones. The first run of the dual receiver, on commit 1284408, listed them last and ran its noise inside dual_ac, and it took 32.5 minutes (doc/design_notes.md, Dual receiver). The filter's configurations select ngspice's KLU solver, which solves the extracted filter's operating points about three times as fast as the default Sparse 1.3; the filter's and the dual receiver's noise benches, the model bench's amplifier deck and the modes bench's power-down run keep Sparse 1.3, since ngspice runs no noise analysis under KLU and KLU found no power-down operating point at ff_cold (doc/design_notes.md, Benches).

## Running it

You need the `signoff` command on the PATH, together with ngspice, Yosys, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off tool: it runs the benches at the five locked corners, holds each figure to the specification's limits and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

There are four configurations. Each drawn block has one of kind analog, which checks DRC in the kit's deck, LVS against its schematic and the extraction, and simulates its locked row on that extraction at the five corners:

| Configuration | Cells | Locked row | Project rows and faults |
|---|---|---|---|
| `signoff/fx_amp.toml` | fx_amp | pm_amp_differential, amp bench (benches/fx_amp_ol.sp) | amp_gain_sign, powerdown_amp (stretch), faults sense_jumper_layer and nulling_resistor_short |
| `signoff/fx_capbank.toml` | fx_capbank1, fx_capbank2, fx_capbank3, the banks of the three slices | bank_capacitance at tt, bank bench (benches/fx_capbank_ac.sp) | fault bank_switches_swapped |
| `signoff/fx_bias.toml` | fx_bias | startup_bias, bias bench (benches/fx_bias_startup.sp) | powerdown_bias and vcm_error (stretch) |
| `signoff/foulex.toml` | the filter and foulex_dual | every row of the specification | the rows and faults under Benches and Planted faults, the dual receiver's rows among them |

`signoff/foulex.toml` simulates every analog block as its extraction: fx_bias as Magic's extraction of its layout, the twelve banks as Magic's extraction with each hold's rppd segments written as one resistor, the shorted dummy MIMs left out and identical fingers merged by `foulex/chains.py` (which moves the wide-range edges at tt by up to 0.13 %, doc/design_notes.md), and fx_amp as Magic's extraction as `signoff extract` writes it, with each set of identical parallel fingers (same nets, width, length and junction areas) written as one device with m by `foulex/fingers.py`. signoff compares each netlist with the schematic and with Magic's wiring before it simulates it (doc/design_notes.md has the comparison of the merged amplifier with Magic's own netlist). In a mismatch sample each merged device draws one width and length offset for all its fingers, so that part of the mismatch reads larger than it would on the separate fingers, and threshold and mobility draws scale with the merged size as the kit writes them. The decoder's standard cells run from the kit's SPICE. The filter's configuration sets ngspice's rshunt to 1e12 Ohm, because Magic leaves a small poly piece at the head of every drawn rppd segment as a net of its own, and signoff ties each such net through 1e15 Ohm. Without the shunt the filter's operating points took 8 to 10 minutes (doc/design_notes.md, Filter). It also selects ngspice's KLU solver, which solves the same operating points about three times as fast as the default Sparse 1.3 (doc/design_notes.md, Benches).

Set up and run the four sign-offs on a fresh machine:

```
python3 -m pip install -r requirements.txt && make all
for name in fx_bias fx_capbank fx_amp foulex; do signoff run signoff/$name.toml; done
```

Run the tests:

```
make test
```

`bash .ci/run` does all of this, running the three block sign-offs one after another beside the filter's, and fails unless every verdict is SIGNOFF PASS or SIGNOFF OPEN. While you work on one block, `signoff sim signoff/foulex.toml BENCH --corner tt` runs one bench at one corner, and `--schematic` runs it on the schematics of every block instead of their extractions.

## Pins

| Pin | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IBIAS | input | 10 uA into the pin |
| EN | input | CMOS, high enables the filter |
| RANGE | input | CMOS, 0 is the wide range, 1 the narrow range |
| CODE3 to CODE0 | input | CMOS, a higher code adds capacitance and lowers the band |
| INIP, ININ, INQP, INQN | input | common mode VDD/3, driven through 1 kOhm per pin, Q lags I by 90 degrees for a positive frequency |
| OUTIP, OUTIN, OUTQP, OUTQN | output | common mode VDD/3, 1 pF load per pin |
| VCM | output | fx_bias's VDD/3, for fx_sum's holds in foulex_dual, not for a load of its own |

foulex_dual has these pins:

| Pin | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IBIAS1, IBIAS2 | input | 10 uA into each pin, IBIAS1 for path 1 and IBIAS2 for path 2 |
| EN | input | CMOS, high enables the receiver |
| DUAL | input | CMOS, high runs both antennas, low antenna 1 alone |
| RANGE, CODE3 to CODE0 | input | CMOS, as for foulex, shared by both paths |
| IN1IP, IN1IN, IN1QP, IN1QN | input | antenna 1, common mode VDD/3 through 1 kOhm per pin, channel at +13 MHz (Q lags I) |
| IN2IP, IN2IN, IN2QP, IN2QN | input | antenna 2, common mode VDD/3 through 1 kOhm per pin, channel at -13 MHz (Q leads I) |
| OUTIP, OUTIN, OUTQP, OUTQN | output | summed outputs, common mode VDD/3, 1 pF load per pin |

| EN | DUAL | Path 1 | Path 2 | Mode |
|---|---|---|---|---|
| 0 | any | off | off, outputs held | power-down |
| 1 | 0 | on | off, outputs held at path 1's VCM | antenna 1 alone, at 0 dB on the summed pins |
| 1 | 1 | on | on | both antennas, each at 0 dB |

## Files

| Path | Contents |
|---|---|
| `spice/` | the hand-written circuits: fx_ota, fx_cmfb and fx_amp, fx_bias, the three banks fx_capbank1 to fx_capbank3, fx_slice, the top level foulex, and fx_sum and foulex_dual of the dual receiver |
| `layout/` | the gdstk scripts that draw fx_amp, the three banks (fx_capbank.py) and fx_bias from the kit's PCells, and drawing.py, the helpers they share (PCell placement, vias, guard rings, labels, the picture) |
| `rtl/` | fx_ctrl, the capacitor-switch decoder, fx_pair, the dual receiver's enable decoder, and their Yosys scripts |
| `flow/` | the OpenROAD flow settings and timing constraints of fx_ctrl and fx_pair |
| `foulex/` | sizing tables, filter synthesis, the filter model, gate netlist writer, decoder loads, the merging of the extraction's parallel fingers, trim search, measurement code and the datasheet plots |
| `benches/` | the filter, dual receiver, model, logic and flow benches that `signoff` runs, their fixtures, the quadrature combiner of the dual noise bench, the logic testbenches, and the amplifier, bank and bias block benches |
| `signoff/` | the four sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement, trim, synthesis and netlist code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, filter synthesis, the amplifier, the model, the control logic, the crossed corners, the C_a sweep, the dual receiver at the other corners (dual.md), design notes, the design review table and the plots |

`make tables` writes the gm/ID, current density, intrinsic gain, f_T and threshold tables of sg13_lv_nmos and sg13_lv_pmos, and the switch on-resistance tables, under `build/tables/`, and redraws `doc/gmid_ft.png` and `doc/vth_l.png`. `make synthesis` writes `doc/synthesis.md`. `make all` synthesises fx_ctrl to the kit's standard cells and writes its gate netlist as SPICE, which every whole-circuit bench uses, `make layout` (part of `make all`) draws fx_amp, fx_capbank1 to fx_capbank3 and fx_bias into build/gds/ and redraws their pictures in doc/, and `make extract` (part of `make all`) writes their extractions under build/extracted/, with the merged netlist of fx_amp that the filter's benches simulate in build/extracted/fx_amp_fingers.spice. Five long runs stay outside CI: `make crossed` runs the amp, bias, wide and start-up benches at the crossed corners of doc/corners.md, `make ca-sweep` runs the wide, narrow and image figures against C_a at the five corners (doc/ca_sweep.md), `make codes` runs the model over all 32 codes at the five corners, and `make yield` runs it over 10,000 mismatch samples at tt (doc/model.md). `make dual-corners` runs the dual receiver's transient benches (dual_tones and dual_modes) at the four corners other than tt and records every figure, misses too, in doc/dual.md. `make yield` also runs the dual receiver's model over 10,000 samples. `make logic-bench` and `make flow` run the logic testbenches and the OpenROAD flows of fx_ctrl and fx_pair alone (doc/logic.md). `make plots` draws the datasheet's plots into doc/ from a whole sign-off run and the set that `make yield` leaves (`make plots RUN=FOLDER` reads another run's folder).

## Benches

Every filter bench drives the inputs with a quadrature source through 1 kOhm per pin at VDD/3 and loads each output with 1 pF. Every fixture feeds IBIAS from a 10 uA PMOS mirror on a copy of VDD through an ammeter, so the source stops at its compliance when the pin is open in power-down. The trimmed benches choose the code in one ngspice session per corner or mismatch sample. The trim takes the code with the least max(ripple / 1.5 dB, abs(lower edge error) / 8 %, abs(upper edge error) / 8 %). It evaluates CODE 7, then the code that CODE 7's mean edge error points to, and then further codes only while an unevaluated code could still score better: both edge errors fall as the code rises, so the evaluated neighbours bound every other code's score. Each session starts from a solved state: one operating point with gmin and source stepping, or 10 us from power-on where that fails, written as .nodeset lines, from which Newton alone finds every later operating point. A run whose operating point falls back to a transient one fails. The dual receiver's fixture (benches/fixture_dual.sp) drives each antenna from its own quadrature source through 1 kOhm per pin, feeds IBIAS1 and IBIAS2 from two outputs of one PMOS mirror and loads each summed pin with 1 pF.

| Bench | What it measures |
|---|---|
| function | gain at +13 MHz of the whole filter in transient, by DFT over the 10 periods that end at 1.5 us |
| wide, narrow | ripple and band-edge errors after trim, the trimmed code (rows trim_code_margin_wide and trim_code_margin_narrow hold it between 1 and 14), and the scores of the codes on either side of it |
| no_branch | the wide bench on a netlist without C_a and C_p, for comparison |
| image | gain at +13 MHz over gain at -13 MHz, over 30 mismatch samples at tt |
| noise | per-channel input-referred density at 13 MHz with the source resistors noiseless, and the largest contributors |
| im3 | two tones at 12 and 14 MHz of 400 mVppd each at the output |
| stability | Tian's loop gain at each amplifier's output, and at the sensed common mode of each slice's I amplifier (the Q amplifier's common-mode loop read within 0.4 degrees of it at ff_cold), both ranges, CODE 0 and 15, with the phase margin taken at each amplifier's own crossover (the highest-frequency unity crossing) |
| startup | enable after the supply ramp in both ranges (the narrow one at CODE 15), enable high through the ramp, and outputs preset to VDD, with every case's final output common modes against VDD/3 |
| supply | supply current from the enabled operating point |
| modes | CODE stepped from 0 to 15 and then RANGE from 0 to 1 in one transient while a 5 MHz tone of 200 mVppd per channel runs, through the decoder's gate netlist, to the tone's amplitude and phase within 1 % and 1 degree of their final values and the output common mode within 20 mV, and in a second run the power-down current of the VDD and IBIAS pins together with EN low, block by block |
| model | the amplifier's gain, bandwidth, input admittance and noise from a block deck, the element values from ngspice (the banks' from their schematics in a deck of their own), and the trimmed filter's gain at +13 MHz on transistors, against the model at the same code (doc/model.md) |
| logic | the self-checking Icarus testbenches of fx_ctrl and fx_pair on the RTL and on the gate netlists, with an enable-low start from unknown inputs (doc/logic.md) |
| flow | fx_ctrl and fx_pair through the stock OpenROAD flow, each timed at the slow and fast corners with a 5 % derate (doc/logic.md) |
| dual_ac | foulex_dual with both paths on: path 1 trimmed on antenna 1's response at the summed pins, and the image of both antennas from the same-frequency parts of I + jQ at 13 MHz, at every corner and 10 mismatch samples at tt. At the corners it also gives path 2's ripple and edges at path 1's code with antenna 2 at negative frequencies, and at the samples the crosstalk of both antennas |
| dual_noise | at every corner, the trim of dual_ac on KLU, then a second session on Sparse 1.3 from the trimmed state that reads antenna 1's input-referred density at +13 MHz through a noiseless quadrature combiner (benches/combiner.sp), with the I pin's own reading printed beside it |
| dual_tones | at tt, the trim, both antennas' responses at both signs of frequency for the datasheet, then antenna 1 at +13 MHz and antenna 2 at -13 MHz with another amplitude in one transient, each gain read from the summed I and Q by a complex DFT, and antenna 1's two tones at 12 and 14 MHz of 400 mVppd each at path 1's output with path 2 on and idle |
| dual_modes | at tt, DUAL stepped low, high and low again while antenna 1 carries a 5 MHz tone, the time until its amplitude and phase at the summed pins are back within 1 % and 1 degree, and the supply current of each mode |

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project. Its first lines say that it is a deliberate test bug.

| Fault | Configuration | What it plants | Caught by |
|---|---|---|---|
| sense_jumper_layer | signoff/fx_amp.toml | the layout script draws the jumper of the P halves of the CMFB sense resistors on Metal1, across the N halves | lvs |
| nulling_resistor_short | signoff/fx_amp.toml | the Miller nulling resistors of fx_ota at 1.9 um instead of 3.9 um (about 280 instead of 540 Ohm) | the row pm_amp_differential on the extraction |
| narrow_extra_decade | signoff/foulex.toml | the narrow-fixed plates of the last slice's bank sized for an extra of 4.10p instead of 0.410p, in its schematic and so in its layout, which the model reads too | the row edge_high_narrow |
| bank_switches_swapped | signoff/fx_capbank.toml | the layout script places the switches of narrow bits 0 and 1 in each other's places, so each closes the other bit's units | lvs |
| narrow_switches_ungated | signoff/foulex.toml | the narrow tuning bits of fx_ctrl gated by RANGE instead of EN and RANGE | the row logic_bench |
| dual_unexchanged_outputs | signoff/foulex.toml | path 2's outputs wired to the summer in their own order, so antenna 2's channel leaves path 2 at +13 MHz | the row dual_image |

