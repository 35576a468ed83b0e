# Foulex

Foulex is a fully differential, third-order complex Chebyshev band-pass filter for the 13 MHz low-IF receiver of a 5 GHz industrial radio, in IHP SG13G2 at 1.08 to 1.32 V and -40 to 125 C. Six two-stage Miller amplifiers form three complex integrator pairs. Each integrator is cross-coupled to its twin in the other channel, so the leapfrog low-pass prototype moves to +13 MHz and the image at -13 MHz is rejected. The wide range passes 4.7 to 21.3 MHz at 6 dB, and the narrow range scales the same response to 1.175 to 5.325 MHz by switching four times the capacitance. A 4-bit code trims the band over process and temperature.

Each integrator carries a cross-coupled compensation branch. C_a, from the twin's output beside the coupling resistor R0, cancels the excess phase that the amplifier's finite bandwidth adds, and C_p across the input resistor restores the droop that C_a causes (after A Receiver Architecture for Dual-Antenna Systems, Section IV-B). The amplifier currents come from a constant-gm reference on rppd, and every compensation capacitor is MIM, so the amplifier bandwidth follows 1/(RC) like the filter and one C_a holds at every corner.

```
                 +---------- leapfrog feedback, each channel ----------+
  INIP/ININ --R--> [ I1 ] ----R----> [ I2 ] ----R----> [ I3 ] --+--> OUTIP/OUTIN
                     |  R0, C_a        |  R0, C_a        |  R0, C_a   (1 pF per pin)
  INQP/INQN --R--> [ Q1 ] ----R----> [ Q2 ] ----R----> [ Q3 ] --+--> OUTQP/OUTQN

  IBIAS ---------> fx_bias: constant-gm reference, cascoded mirror, VCM = VDD/3
  EN RANGE CODE --> fx_ctrl --> switches of the twelve capacitor banks
```

## Results

The figures below come from the `.ci/run` on a fresh clone of commit 033baee, which took 15.9 minutes on 8 cores and ended with SIGNOFF PASS for both configurations. In the filter's benches every one of the six amplifiers is the netlist extracted from the drawn fx_amp (build/gds/fx_amp.gds), with its identical parallel fingers merged (see Running it), while fx_capbank, fx_bias and the control logic's cells run from their schematics, with junction areas. signoff therefore labels the analog rows "on the schematic". Each figure is the worst over the five locked corners (and over 30 fixed-seed mismatch samples at tt for image rejection). The logic and flow rows have no corner: the logic bench simulates the RTL and the gate netlist in Icarus, and the flow times the routed fx_ctrl at the slow and fast Liberty corners. `signoff/pending` lists nothing. doc/datasheet.md gives the least, typical and greatest figure of every row.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Gain at +13 MHz, whole circuit in transient, typical | at least 5.5, at most 6.5 | 6.05 | dB | tt | met, fx_amp extracted |
| Gain at +13 MHz, whole circuit in transient, every corner | at least 5, at most 7 | 5.6034 to 6.4572 | dB | ff_cold, ss_hot | met, fx_amp extracted |
| Wide-range ripple, 4.7 to 21.3 MHz | at most 1.5 | 0.862 | dB | ss_cold | met, fx_amp extracted |
| Wide-range lower band edge, error against 4.7 MHz | at least -8, at most 8 | 6.2851 | % | ss_cold | met, fx_amp extracted |
| Wide-range upper band edge, error against 21.3 MHz | at least -8, at most 8 | 1.2585 | % | ss_hot | met, fx_amp extracted |
| Narrow-range lower band edge, error against 1.175 MHz | at least -8, at most 8 | 1.3034 | % | ss_hot | met, fx_amp extracted |
| Narrow-range upper band edge, error against 5.325 MHz | at least -8, at most 8 | -1.8212 | % | ss_hot | met, fx_amp extracted |
| Gain at +13 MHz over gain at -13 MHz, 30 mismatch samples | at least 30 | 30.849 | dB | tt sample 29 | met, fx_amp extracted |
| Image rejection, stretch | at least 34 | 30.849 | dB | tt sample 29 | missed (stretch) |
| Input-referred noise at 13 MHz, source resistance excluded | at most 30 | 26.829 | nV/rtHz | ss_hot | met, fx_amp extracted |
| Input-referred noise at 13 MHz, stretch | at most 20 | 26.829 | nV/rtHz | ss_hot | missed (stretch) |
| Two-tone IM3, 12 and 14 MHz, each 400 mVppd at the output | at most -40 | -52.466 | dBc | ss_hot | met, fx_amp extracted |
| Worst differential-loop phase margin, every amplifier in place, both ranges | at least 55 | 61.505 | deg | ff_cold | met, fx_amp extracted |
| Worst common-mode-loop phase margin, every amplifier in place, both ranges | at least 50 | 55.051 | deg | ff_hot | met, fx_amp extracted |
| Enable to settled output common mode and offset, within 20 mV | at most 5 | 1.9088 | us | ss_cold | met, fx_amp extracted |
| Supply current, enabled, no signal | at most 12 | 10.308 | mA | tt | met, fx_amp extracted |
| Model minus transistors, gain at +13 MHz | at least -0.5, at most 0.5 | 0.0040348 | dB | tt | met, model against the filter with fx_amp extracted |
| Logic bench mismatches against its reference model | at most 0 | 0 |  | no corner | met, Icarus on the RTL and the gate netlist |
| Outputs unknown after the enable-low start, in Icarus | at most 0 | 0 |  | no corner | met, Icarus on the RTL and the gate netlist |
| Routing and DRC violations of the control logic | at most 0 | 0 |  | no corner | met, routed fx_ctrl |
| Worst setup or hold slack of the control logic, slow corner | at least 0 | 6.1818 | ns | slow Liberty corner | met, routed fx_ctrl |
| Worst setup or hold slack of the control logic, fast corner | at least 0 | 7.2511 | ns | fast Liberty corner | met, routed fx_ctrl |
| Wide-range ripple without C_a and C_p (project's stretch row) | at most 1.5 | 31.85 | dB | ss_hot | missed (stretch), as expected without the branch |
| CODE 0 to 15, then RANGE 0 to 1, while enabled, to settled outputs within 20 mV (project's row) | at most 5 | 0 | us | every corner | met, fx_amp extracted |

The image figure over the 30 samples has a mean of 31.53 dB and a standard deviation of 0.29 dB. The trimmed codes are 7 at tt, 2 at ss_cold, 1 at ss_hot, 14 at ff_cold and 13 at ff_hot in both ranges, and the model takes the same codes. At each corner the model's wide-range ripple is within 0.008 dB of the transistors' at the trimmed code (the model bench prints both). The mode changes move the output common mode by at most 14 mV, so no output leaves the 20 mV band and the figure is 0 at every corner. The four planted faults are caught (see Planted faults).

The drawn amplifier, from the same run (`signoff/fx_amp.toml`, SIGNOFF PASS):

| Check or row | Result |
|---|---|
| drc, the kit's KLayout deck | no errors |
| lvs against spice/fx_amp.sp | match |
| area | 19,379 um2 |
| wiring capacitance of the extraction | 1,112 fF |
| pm_amp_differential, amp bench on Magic's extraction | 59.30 deg worst (ff_cold), at least 55 |
| amp_gain_sign (project's row) | -0.20 to -0.09 deg |
| faults | both caught (see Planted faults) |

doc/amplifier.md gives the amp bench's figures at every corner on the schematic and on the extraction.

### Time of the run

The whole `.ci/run` took 15.9 minutes on 8 cores: 2.6 minutes to install, build and test, then 13.3 minutes for the two sign-offs side by side. The filter's took 13.3 minutes (12.6 for its benches and 45 s for its two faults) and the drawn amplifier's, with its two faults, 12.4 (from the run's file times). The share of each bench in the filter's sign-off, from its run folders' start and end times (97 bench-minutes in all, with eight runs at a time):

| Bench | Runs | Minutes in all | Share | Longest run (minutes) |
|---|---|---|---|---|
| image | 30 | 19.6 | 20 % | 1.2 |
| startup | 5 | 16.9 | 17 % | 3.5 |
| stability | 5 | 16.0 | 17 % | 3.4 |
| im3 | 5 | 9.8 | 10 % | 2.1 |
| function | 5 | 9.7 | 10 % | 2.1 |
| model | 5 | 5.4 | 6 % | 1.3 |
| modes | 5 | 4.7 | 5 % | 1.0 |
| narrow | 5 | 4.1 | 4 % | 1.5 |
| noise | 5 | 3.1 | 3 % | 0.8 |
| wide | 5 | 2.9 | 3 % | 0.8 |
| no_branch | 5 | 2.7 | 3 % | 0.7 |
| flow | 1 | 1.5 | 2 % | 1.5 |
| supply | 1 | 0.9 | 1 % | 0.9 |
| logic | 1 | under 0.1 | 0 % | under 0.1 |

Nothing else ran on the machine during this run. The run on commit 8cb16b4 took 44.5 minutes on Magic's netlist as it stands, with one transistor per drawn finger (311 bench-minutes); the merged netlist printed the same wide-range figures at tt to five digits (doc/design_notes.md).

## Running it

You need the `signoff` command on the PATH, together with ngspice, Yosys, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off tool: it runs the benches at the five locked corners, holds each figure to the specification's limits and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

There are four configurations. Each drawn block has one of kind analog, which checks DRC in the kit's deck, LVS against its schematic and the extraction, and simulates its locked row on that extraction at the five corners:

| Configuration | Cells | Locked row | Project rows and faults |
|---|---|---|---|
| `signoff/fx_amp.toml` | fx_amp | pm_amp_differential, amp bench (benches/fx_amp_ol.sp) | amp_gain_sign, powerdown_amp (stretch), faults sense_jumper_layer and nulling_resistor_short |
| `signoff/fx_capbank.toml` | fx_capbank1, fx_capbank2, fx_capbank3, the banks of the three slices | bank_capacitance at tt, bank bench (benches/fx_capbank_ac.sp) | fault bank_switches_swapped |
| `signoff/fx_bias.toml` | fx_bias | startup_bias, bias bench (benches/fx_bias_startup.sp) | powerdown_bias and vcm_error (stretch) |
| `signoff/foulex.toml` | the filter | every row of the specification | the rows and faults under Benches and Planted faults |

`signoff/foulex.toml` simulates every analog block as its extraction: fx_bias as Magic's extraction of its layout, the twelve banks as Magic's extraction with each hold's rppd segments written as one resistor, the shorted dummy MIMs left out and identical fingers merged by `foulex/chains.py` (which moves the wide-range edges at tt by up to 0.13 %, doc/design_notes.md), and fx_amp as Magic's extraction as `signoff extract` writes it, with each set of identical parallel fingers (same nets, width, length and junction areas) written as one device with m by `foulex/fingers.py`. signoff compares each netlist with the schematic and with Magic's wiring before it simulates it (doc/design_notes.md has the comparison of the merged amplifier with Magic's own netlist). In a mismatch sample each merged device draws one width and length offset for all its fingers, so that part of the mismatch reads larger than it would on the separate fingers, and threshold and mobility draws scale with the merged size as the kit writes them. The decoder's standard cells run from the kit's SPICE. The filter's configuration sets ngspice's rshunt to 1e12 Ohm, because Magic leaves a small poly piece at the head of every drawn rppd segment as a net of its own, and signoff ties each such net through 1e15 Ohm. Without the shunt the filter's operating points took 8 to 10 minutes (doc/design_notes.md, Filter).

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

## Files

| Path | Contents |
|---|---|
| `spice/` | the hand-written circuits: fx_ota, fx_cmfb and fx_amp, fx_bias, the three banks fx_capbank1 to fx_capbank3, fx_slice and the top level foulex |
| `layout/` | the gdstk scripts that draw fx_amp, the three banks (fx_capbank.py) and fx_bias from the kit's PCells, and drawing.py, the helpers they share (PCell placement, vias, guard rings, labels, the picture) |
| `rtl/` | fx_ctrl, the capacitor-switch decoder, and its Yosys script |
| `flow/` | the OpenROAD flow settings and timing constraints of fx_ctrl |
| `foulex/` | sizing tables, filter synthesis, the filter model, gate netlist writer, decoder loads, the merging of the extraction's parallel fingers, trim search, measurement code and the datasheet plots |
| `benches/` | the filter, model, logic and flow benches that `signoff` runs, the logic testbench, and the amplifier, bank and bias block benches |
| `signoff/` | the four sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement, trim, synthesis and netlist code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, filter synthesis, the amplifier, the model, the control logic, the crossed corners, the C_a sweep, design notes, the design review table and the plots |

`make tables` writes the gm/ID, current density, intrinsic gain, f_T and threshold tables of sg13_lv_nmos and sg13_lv_pmos, and the switch on-resistance tables, under `build/tables/`, and redraws `doc/gmid_ft.png` and `doc/vth_l.png`. `make synthesis` writes `doc/synthesis.md`. `make all` synthesises fx_ctrl to the kit's standard cells and writes its gate netlist as SPICE, which every whole-circuit bench uses, `make layout` (part of `make all`) draws fx_amp, fx_capbank1 to fx_capbank3 and fx_bias into build/gds/ and redraws their pictures in doc/, and `make extract` (part of `make all`) writes their extractions under build/extracted/, with the merged netlist of fx_amp that the filter's benches simulate in build/extracted/fx_amp_fingers.spice. Four long runs stay outside CI: `make crossed` runs the amp, bias, wide and start-up benches at the crossed corners of doc/corners.md, `make ca-sweep` runs the wide, narrow and image figures against C_a at the five corners (doc/ca_sweep.md), `make codes` runs the model over all 32 codes at the five corners, and `make yield` runs it over 10,000 mismatch samples at tt (doc/model.md). `make logic-bench` and `make flow` run the logic testbench and the OpenROAD flow of fx_ctrl alone (doc/logic.md). `make plots` draws the datasheet's plots into doc/ from a whole sign-off run and the set that `make yield` leaves (`make plots RUN=FOLDER` reads another run's folder).

## Benches

Every filter bench drives the inputs with a quadrature source through 1 kOhm per pin at VDD/3 and loads each output with 1 pF. Every fixture feeds IBIAS from a 10 uA PMOS mirror on a copy of VDD through an ammeter, so the source stops at its compliance when the pin is open in power-down. The trimmed benches choose the code in one ngspice session per corner or mismatch sample. The trim takes the code with the least max(ripple / 1.5 dB, abs(lower edge error) / 8 %, abs(upper edge error) / 8 %). It evaluates CODE 7, then the code that CODE 7's mean edge error points to, and then further codes only while an unevaluated code could still score better: both edge errors fall as the code rises, so the evaluated neighbours bound every other code's score. Each session starts from a solved state: one operating point with gmin and source stepping, or 10 us from power-on where that fails, written as .nodeset lines, from which Newton alone finds every later operating point. A run whose operating point falls back to a transient one fails.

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
| logic | the self-checking Icarus testbench of fx_ctrl on the RTL and on the gate netlist, with an enable-low start from unknown inputs (doc/logic.md) |
| flow | fx_ctrl through the stock OpenROAD flow, timed at the slow and fast corners with a 5 % derate (doc/logic.md) |

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project. Its first lines say that it is a deliberate test bug.

| Fault | Configuration | What it plants | Caught by |
|---|---|---|---|
| sense_jumper_layer | signoff/fx_amp.toml | the layout script draws the jumper of the P halves of the CMFB sense resistors on Metal1, across the N halves | lvs |
| nulling_resistor_short | signoff/fx_amp.toml | the Miller nulling resistors of fx_ota at 1.9 um instead of 3.9 um (about 280 instead of 540 Ohm) | the row pm_amp_differential on the extraction |
| narrow_extra_decade | signoff/foulex.toml | the narrow-fixed plates of the last slice's bank sized for an extra of 4.10p instead of 0.410p, in its schematic and so in its layout, which moves the model's narrow edges as well | the row edge_high_narrow |
| bank_switches_swapped | signoff/fx_capbank.toml | the layout script places the switches of narrow bits 0 and 1 in each other's places, so each closes the other bit's units | lvs |
| narrow_switches_ungated | signoff/foulex.toml | the narrow tuning bits of fx_ctrl gated by RANGE instead of EN and RANGE | the row logic_bench |

