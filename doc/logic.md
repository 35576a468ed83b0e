# Control logic

fx_ctrl decodes the filter's pins into the switch gates of the twelve capacitor banks. It is combinational SystemVerilog (rtl/fx_ctrl.sv), and Yosys maps it to the kit's standard cells (`make logic`, which writes build/logic/fx_ctrl.v and the SPICE netlist that the filter's benches simulate). The same gate netlist goes through the OpenROAD flow. The dual receiver adds a second decoder, fx_pair, which shares the bench and the flow and has its own section below.

| Port | Direction | Function |
|---|---|---|
| EN | in | enable, low opens every switch |
| RANGE | in | 0 is the wide range, 1 the narrow range |
| CODE[3:0] | in | tuning code, a higher code adds capacitance |
| TW[3:0] | out | TW[k] = EN and CODE[k], wide tuning bit k of every bank |
| TN[3:0] | out | TN[k] = EN and RANGE and CODE[k], narrow tuning bit k of every bank |
| FN | out | FN = EN and RANGE, narrow copy of the fixed capacitor of every bank |

With EN low every output is low whatever RANGE and CODE hold, so an unknown or floating level on those pins never reaches a switch.

## Testbench

The testbench (benches/logic/fx_ctrl_tb.sv) compares the outputs with its own reference model after every step. The model states which switches of one bank are closed, bit by bit, and does not reuse the RTL's expressions. Each check counts as a failure when any output differs from the model (an unknown included), and every output bit that is x or z also counts as an unknown.

| Test | Steps | Checks |
|---|---|---|
| function | all 64 input words, then every ordered pair of the 32 RANGE and CODE settings as two steps with EN high, then EN low, high and low again at each of the 32 settings | 2,208 |
| unknown | EN low from time zero with RANGE and CODE unknown, then every combination of 0, 1, x and z on the five other inputs with EN low, then EN high at a known word and low again as the inputs go unknown | 1,027 |

benches/logic.py compiles each decoder's testbench in Icarus (`iverilog -g2012`) twice, once with the RTL and once with the gate netlist (build/logic/fx_ctrl.v or fx_pair.v) and the kit's cell models (libs.ref/sg13g2_stdcell/verilog), and runs both tests on each. It prints `failures` and `unknowns` as sums over the eight runs of both decoders, which logic_bench and logic_unknowns judge, and each decoder's own sums as `ctrl_failures`, `ctrl_unknowns`, `pair_failures` and `pair_unknowns`. A compile message other than the cell models' known note on timing checks, a simulator error, a non-zero exit, or a summary line that is missing, garbled, for another decoder or test, or short of its count of checks makes the script exit with an error and print no figure.

You can run it alone with `make logic-bench`, or as the signoff bench `logic` with `signoff sim signoff/foulex.toml logic --corner tt -j 2 --out build/signoff/NAME`. The bench has no corners because it simulates logic only.

| Run of fx_ctrl | Checks | Failures | Unknowns |
|---|---|---|---|
| RTL, function | 2,208 | 0 | 0 |
| RTL, unknown | 1,027 | 0 | 0 |
| gate netlist, function | 2,208 | 0 | 0 |
| gate netlist, unknown | 1,027 | 0 | 0 |

These come from logic simulation in Icarus, not from transistors, by `signoff sim signoff/foulex.toml logic -j 1 --out build/signoff/logic_pair` on commit bd854b0, which met logic_bench and logic_unknowns of the specification with fx_pair's runs included (below). The bench took 2 seconds.

### Planted fault

tests/faults/narrow_switches_ungated.patch gates TN[3:0] with RANGE instead of FN, as a designer could write when the narrow bits are refactored. The [[fault]] entry rebuilds the gate netlist (`make logic`) and must fail logic_bench. On a patched copy of commit 452a0f9, `signoff sim signoff/foulex.toml logic --corner tt -j 2` printed 1,624 failures and 4,112 unknowns, with the RTL and the gate netlist each giving 45 failures in the function test and 767 failures and 2,056 unknowns in the unknown test. `signoff run --only faults` was not used, because its clean reference run simulates every row of the configuration at every corner.

## Timing constraints

The pins come from a register bank in the receiver's digital part, so flow/fx_ctrl/constraint.sdc times every input-to-output path against a virtual clock of that bank.

| Setting | Value | Reason |
|---|---|---|
| clock | bank_clock, virtual, 20 ns (50 MHz) | the bank's clock |
| input delay | 8 ns (40 % of the period) | the bank's clock-to-output and the route across the receiver to the filter's pins |
| output delay | 4 ns (20 % of the period) | the RC of the distribution to the twelve banks, which the lumped loads leave out, and the settling of the switches before the next edge |
| input drive | sg13g2_buf_2 | the bank's output buffer |
| derate | 0.95 early, 1.05 late | on-chip variation, the specification's 5 % |
| output loads | from the banks' switch sizes, below | |

Each output carries the gates of the switches that it drives in all twelve banks (4 banks in each of the slices xs1, xs2 and xs3) and an estimate of its wiring. foulex/loads.py reads the switch widths and lengths from the three bank cells (spice/fx_capbank1.sp to fx_capbank3.sp) and their places from spice/foulex.sp, and multiplies the gate area by the gate capacitance of sg13_lv_nmos at L = 0.2 um. That figure, 8.906 fF/um2, is the charge that ramps a 10 um gate from 0 to 1.2 V with drain and source at VDD/3, over the swing and the area, from one ngspice run at tt and 27 C (`python3 -m foulex.loads --gate-run build/gate_cap` on commit bd854b0, which measures every entry of the table in the section on fx_pair). It averages the off and on states that a switch passes through. The wire is an estimate, 1 mm of routing on every output (a trunk past the three slices with a branch to each bank) at the ihp-sg13g2 platform's signal-wire capacitance of 0.173 fF/um, because the filter has no layout yet.

| Output | Switches | Total W (um) | Gate (fF) | Wire (fF) | Load (fF) |
|---|---|---|---|---|---|
| TW[3], TN[3] | 12 | 288.80 | 514.4 | 173.0 | 687.4 |
| TW[2], TN[2] | 12 | 144.40 | 257.2 | 173.0 | 430.2 |
| TW[1], TN[1] | 12 | 72.20 | 128.6 | 173.0 | 301.6 |
| TW[0], TN[0] | 12 | 36.12 | 64.3 | 173.0 | 237.3 |
| FN | 12 | 1,548.80 | 2,758.7 | 173.0 | 2,931.7 |

The loads come from `python3 -m foulex.loads` on commit bd854b0, with the drawn banks' switch widths. The flow writes them to loads.sdc in the decoder's run folder, and the SDC sources that file through the variable FLOW_LOADS.

## OpenROAD flow

benches/flow.py takes build/logic/fx_ctrl.v through the stock OpenROAD-flow-scripts flow for ihp-sg13g2 (flow/fx_ctrl/config.mk, which sets the decoder's name and takes the settings that both decoders share from flow/decoder.mk), in build/flow/fx_ctrl when you run `make flow` and in the folder fx_ctrl of its signoff folder as the bench `flow`. The same run then routes fx_pair. The netlist is given as SYNTH_NETLIST_FILES, so the flow places and routes the cells that the logic bench and the filter's benches simulate, and adds only the buffers that its repair steps need.

| Setting | Value |
|---|---|
| CORNERS | slow (sg13g2_stdcell_slow_1p08V_125C) and fast (sg13g2_stdcell_fast_1p32V_m40C) |
| die and core | 140 um by 140 um, core 20 um inside, as the platform's power ring needs |
| tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/tracks.tcl), the cells' grid |
| global routing | layer adjustment 0.3 (flow/fastroute.tcl) |
| fill cells | sg13g2_fill_1 and sg13g2_fill_2 only, since decap cells break rule M1.b |
| HOLD_SLACK_MARGIN | 0.1 ns |
| NUM_CORES, OR_SEED | 1, 1 |

After the flow, flow/report.tcl reads the final database and its OpenRCX parasitics into OpenROAD with one corner's Liberty loaded at a time, with the decoder's constraint.sdc and its derate. It reports the worst setup and hold slack over the nine outputs, the slew, capacitance and fanout violations, and at the slow corner the antenna violations and a detailed-router DRC check of the final layout. The script also reads the router's own DRC report and counts. `violations` is the routing DRC count (the larger of the router's and the final check's) plus the antenna nets plus the electrical violations at both corners. `slack_slow_ns` and `slack_fast_ns` are the worse of setup and hold at each corner. A failed flow step, a missing or unreadable report, a driver without parasitics, or an output that is not timed makes the script exit with an error and print no figure.

| Figure | Slow | Fast |
|---|---|---|
| worst setup slack | 6.182 ns (EN to TN[0]) | 7.251 ns (EN to TN[0]) |
| worst hold slack | 12.516 ns (CODE[1] to TW[1]) | 12.219 ns |
| slack_slow_ns, slack_fast_ns | 6.1816 ns | 7.2510 ns |
| slew, capacitance and fanout violations | 0 | 0 |
| routing DRC violations (router and final check) | 0 | |
| antenna nets (router and final check) | 0 | |
| violations | 0 | |

These come from the extracted layout of the routed block, by `signoff sim signoff/foulex.toml flow -j 1` on commit bd854b0, which met flow_violations, flow_slack_slow and flow_slack_fast of the specification. The flow of fx_ctrl took 1.4 minutes on one core, and the routed block holds 25 cells (321 um2) besides fill and taps. FN is driven by an sg13g2_buf_16 that the flow inserted for its 2.9 pF load. The worst setup path ends in the sg13g2_buf_1 output buffer of TN[0], whose 0.24 pF load gives a slew of 1.52 ns at the slow corner.

The hold checks use the same input and output delays as setup. No register captures the outputs, so they hold with a wide margin and say little. The flow's `make lvs` was not run, and the GDS has had no KLayout DRC. The logic bench runs the Yosys netlist, not the routed netlist with the flow's buffers.

## fx_pair

fx_pair decodes the dual receiver's pins EN and DUAL into the enables of its two filter paths and the hold of path 2's outputs in fx_sum. It is combinational SystemVerilog (rtl/fx_pair.sv), mapped by Yosys to the kit's standard cells like fx_ctrl (`make logic`, which writes build/logic/fx_pair.v and build/spice/fx_pair.sp for the dual receiver's benches).

| Port | Direction | Function |
|---|---|---|
| EN | in | receiver enable, low powers both paths down |
| DUAL | in | 1 runs both antennas, 0 antenna 1 alone |
| EN1 | out | EN1 = EN, the EN pin of path 1 |
| EN2 | out | EN2 = EN and DUAL, the EN pin of path 2 |
| HOLD | out | HOLD = not EN2, the gates of fx_sum's holds (a switch across each of path 2's output pairs and four ties to VCM) |

| EN | DUAL | EN1 | EN2 | HOLD | Mode |
|---|---|---|---|---|---|
| 0 | any, x included | 0 | 0 | 1 | power-down, path 2's outputs held at path 1's VCM |
| 1 | 0 | 1 | 0 | 1 | single antenna, path 2 off and held |
| 1 | 1 | 1 | 1 | 0 | dual antenna, both paths on |

With EN low the outputs do not depend on DUAL, so an unknown or floating DUAL cannot turn path 2 on or release the holds.

### Synthesis

The Yosys script (rtl/fx_pair.tcl) changes two things after mapping. HOLD drives 0.30 pF (below), and the sg13g2_nand2_1 that ABC chooses may drive 0.3 pF, so the script changes that cell to sg13g2_nand2_2, whose limit is 0.6 pF. The script asserts that exactly one sg13g2_nand2_1 drives HOLD, so a change of the RTL that gives another structure stops `make logic` rather than leaving HOLD on a weak cell. EN1 is EN itself, and the script places an sg13g2_buf_1 between the two pins, so the logic bench, the SPICE netlist and the flow all see a cell there. The gate netlist holds sg13g2_and2_1 (EN2), sg13g2_nand2_2 (HOLD) and sg13g2_buf_1 (EN1).

### Testbench

benches/logic/fx_pair_tb.sv has its own reference model, which states which paths run and whether path 2 is held, and counts failures and unknowns as fx_ctrl's bench does. While EN is held low in the unknown test, any change of EN1, EN2 or HOLD also counts as a failure, so an output that leaves its off state between two checks is caught.

| Test | Steps | Checks |
|---|---|---|
| function | all four input words, then every ordered pair of the four words as two steps | 36 |
| unknown | EN low from time zero with DUAL unknown (EN1 and EN2 must read 0 and HOLD 1, none unknown), then DUAL through 0, 1, x and z twice with EN low and the outputs watched, then EN high in the dual mode and low again as DUAL goes unknown, and EN high in the single mode and low again as DUAL floats | 13 |

| Run of fx_pair | Checks | Failures | Unknowns |
|---|---|---|---|
| RTL, function | 36 | 0 | 0 |
| RTL, unknown | 13 | 0 | 0 |
| gate netlist, function | 36 | 0 | 0 |
| gate netlist, unknown | 13 | 0 | 0 |

These come from the same run as fx_ctrl's figures, `signoff sim signoff/foulex.toml logic -j 1 --out build/signoff/logic_pair` on commit bd854b0, which printed `pair_failures = 0` and `pair_unknowns = 0`. On RTL copies outside the project, EN2 taken from DUAL alone gave 9 failures in the function test and 23 failures and 14 unknowns in the unknown test, and HOLD taken from EN alone gave 9 and 1 failures.

### Output loads

foulex/loads.py finds every gate on each output net of the decoder in its top cell, foulex_dual for fx_pair. It reads spice/foulex_dual.sp, fx_sum.sp, foulex.sp, fx_bias.sp and the gate netlist build/spice/fx_ctrl.sp, and follows each net down through the blocks. A MOS gate counts its area times the gate capacitance of its model and length, taken with drain and source at VDD/3 for a switch and on the rail for a device whose source is VDD or VSS. A standard-cell input counts its pin capacitance from the kit's typical Liberty file (sg13g2_stdcell_typ_1p20V_25C). A net that reaches a drain or source, a resistor, a cell output or a block whose netlist is not read makes the script stop with an error.

| Model | L (um) | Drain and source | Gate capacitance (fF/um2) | Gates |
|---|---|---|---|---|
| sg13_lv_nmos | 0.2 | VDD/3 | 8.906 | bank switches (fx_ctrl) |
| sg13_lv_nmos | 0.13 | VDD/3 | 11.020 | fx_sum's holds (HOLD) |
| sg13_lv_nmos | 0.13 | VSS | 13.030 | fx_bias's EN inverter and start-up switch (EN1, EN2) |
| sg13_lv_pmos | 0.13 | VDD | 11.060 | fx_bias's EN inverter and PG pull-up (EN1, EN2) |
| sg13_lv_pmos | 1 | VDD | 9.355 | fx_bias's six IREF pull-ups (EN1, EN2) |

Each entry is the gate charge of a 10 um device ramped from 0 to 1.2 V over the swing and the area, from one ngspice run at tt and 27 C (`python3 -m foulex.loads --gate-run build/gate_cap` on commit bd854b0).

The wiring is an estimate at 0.173 fF/um, since the dual receiver has no layout. EN1 and EN2 each take 1 mm into their own filter, to its fx_bias and fx_ctrl, as fx_ctrl's outputs do. HOLD takes 400 um, 100 um to fx_sum and 300 um along path 2's four output pins, which is fx_sum's own estimate of the runs beside those pins.

| Output | Gates | MOS W (um) | MOS gate (fF) | Cell pins (fF) | Wire (fF) | Load (fF) |
|---|---|---|---|---|---|---|
| EN1, EN2 | 10 MOS gates in fx_bias, 9 cell inputs in fx_ctrl | 7.50 | 35.2 | 22.9 | 173.0 | 231.0 |
| HOLD | 2 holds across the pairs in fx_sum, w = 80 um, and 4 ties, w = 1 um, all l = 0.13 um | 164.00 | 234.9 | 0 | 69.2 | 304.1 |

The loads come from `python3 -m foulex.loads --decoder fx_pair` on commit cb2dfa6. HOLD first drove four 80 um holds, one from each pin to VCM, and carried 527.6 fF (commit bd854b0), until fx_sum took a switch across each pair (doc/design_notes.md, Dual receiver).

### Flow

flow/fx_pair/config.mk takes fx_ctrl's settings from flow/decoder.mk with fx_pair's netlist, and flow/fx_pair/constraint.sdc repeats fx_ctrl's constraints. The SDC has the same virtual clock of the register bank (20 ns), the same 40 % input and 20 % output budgets, the same input drive and derate, and the loads above. The flow runs in the folder fx_pair beside fx_ctrl's, in the same run of benches/flow.py, which prints `pair_violations`, `pair_slack_slow_ns` and `pair_slack_fast_ns` after fx_ctrl's figures. They are made as fx_ctrl's are, over three outputs.

| Figure | Slow | Fast |
|---|---|---|
| worst setup slack | 6.502 ns (EN to EN2) | 7.381 ns |
| worst hold slack | 12.503 ns | 12.217 ns |
| pair_slack_slow_ns, pair_slack_fast_ns | 6.5023 ns | 7.3815 ns |
| slew, capacitance and fanout violations | 0 | 0 |
| routing DRC violations (router and final check) | 0 | |
| antenna nets (router and final check) | 0 | |
| pair_violations | 0 | |

These come from the extracted layout of the routed block, by the flow bench of the `.ci/run` on commit 4b0e6a2 (README.md), which met pair_flow_violations, pair_slack_slow and pair_slack_fast. The flow of fx_pair took 1.3 minutes on one core there. The flow removed the EN1 buffer of the gate netlist and buffered every port, so HOLD leaves through an sg13g2_buf_8 with 0.31 pF, and EN1 and EN2 through sg13g2_buf_1 cells at 0.24 of their 0.30 pF. Before fx_sum took a switch across each pair, HOLD carried 0.53 pF, and the run on commit bd854b0 gave 6.429 and 7.338 ns, both from EN to HOLD. The notes on hold checks, LVS and DRC at the end of fx_ctrl's flow section hold for fx_pair too.
