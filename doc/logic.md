# Control logic

fx_ctrl decodes the filter's pins into the switch gates of the twelve capacitor banks. It is combinational SystemVerilog (rtl/fx_ctrl.sv), and Yosys maps it to the kit's standard cells (`make logic`, which writes build/logic/fx_ctrl.v and the SPICE netlist that the filter's benches simulate). The same gate netlist goes through the OpenROAD flow.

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

benches/logic.py compiles the testbench in Icarus (`iverilog -g2012`) twice, once with the RTL and once with build/logic/fx_ctrl.v and the kit's cell models (libs.ref/sg13g2_stdcell/verilog), and runs both tests on each. It prints `failures` and `unknowns` as sums over the four runs. A compile message other than the cell models' known note on timing checks, a simulator error, a non-zero exit, or a summary line that is missing, garbled, for another test, or short of its count of checks makes the script exit with an error and print no figure.

You can run it alone with `make logic-bench`, or as the signoff bench `logic` with `signoff sim signoff/foulex.toml logic --corner tt -j 2 --out build/signoff/NAME`. The bench has no corners because it simulates logic only.

| Run (commit c8e185b) | Checks | Failures | Unknowns |
|---|---|---|---|
| RTL, function | 2,208 | 0 | 0 |
| RTL, unknown | 1,027 | 0 | 0 |
| gate netlist, function | 2,208 | 0 | 0 |
| gate netlist, unknown | 1,027 | 0 | 0 |

These come from logic simulation in Icarus, not from transistors, by `signoff sim signoff/foulex.toml logic --corner tt -j 2 --out build/signoff/logic_logic` on commit c8e185b, which met logic_bench and logic_unknowns of the specification.

### Planted fault

tests/faults/narrow_switches_ungated.patch gates TN[3:0] with RANGE instead of FN, as a designer could write when the narrow bits are refactored. The [[fault]] entry rebuilds the gate netlist (`make logic`) and must fail logic_bench. On a patched copy of commit 452a0f9, `signoff sim signoff/foulex.toml logic --corner tt -j 2` printed 1,624 failures and 4,112 unknowns, with the RTL and the gate netlist each giving 45 failures in the function test and 767 failures and 2,056 unknowns in the unknown test. `signoff run --only faults` was not used, because its clean reference run simulates every row of the configuration at every corner.

## Timing constraints

The pins come from a register bank in the receiver's digital part, so flow/constraint.sdc times every input-to-output path against a virtual clock of that bank.

| Setting | Value | Reason |
|---|---|---|
| clock | bank_clock, virtual, 20 ns (50 MHz) | the bank's clock |
| input delay | 8 ns (40 % of the period) | the bank's clock-to-output and the route across the receiver to the filter's pins |
| output delay | 4 ns (20 % of the period) | the RC of the distribution to the twelve banks, which the lumped loads leave out, and the settling of the switches before the next edge |
| input drive | sg13g2_buf_2 | the bank's output buffer |
| derate | 0.95 early, 1.05 late | on-chip variation, the specification's 5 % |
| output loads | from the banks' switch sizes, below | |

Each output carries the gates of the switches that it drives in all twelve banks (4 banks in each of the slices xs1, xs2 and xs3) and an estimate of its wiring. foulex/loads.py reads the switch widths and lengths from the three bank cells (spice/fx_capbank1.sp to fx_capbank3.sp) and their places from spice/foulex.sp, and multiplies the gate area by the gate capacitance of sg13_lv_nmos at L = 0.2 um. That figure, 8.906 fF/um2, is the charge that ramps a 10 um gate from 0 to 1.2 V with drain and source at VDD/3, over the swing and the area, from one ngspice run at tt and 27 C (`python3 -m foulex.loads --gate-run build/gate_cap` on commit c8e185b). It averages the off and on states that a switch passes through. The wire is an estimate, 1 mm of routing on every output (a trunk past the three slices with a branch to each bank) at the ihp-sg13g2 platform's signal-wire capacitance of 0.173 fF/um, because the filter has no layout yet.

| Output | Switches | Total W (um) | Gate (fF) | Wire (fF) | Load (fF) |
|---|---|---|---|---|---|
| TW[3], TN[3] | 12 | 288.84 | 514.5 | 173.0 | 687.5 |
| TW[2], TN[2] | 12 | 144.42 | 257.2 | 173.0 | 430.2 |
| TW[1], TN[1] | 12 | 72.21 | 128.6 | 173.0 | 301.6 |
| TW[0], TN[0] | 12 | 36.11 | 64.3 | 173.0 | 237.3 |
| FN | 12 | 1,549.53 | 2,760.0 | 173.0 | 2,933.0 |

The loads come from `python3 -m foulex.loads` on commit c8e185b. The flow writes them to loads.sdc in its run folder, and the SDC sources that file through the variable FX_CTRL_LOADS.

## OpenROAD flow

benches/flow.py takes build/logic/fx_ctrl.v through the stock OpenROAD-flow-scripts flow for ihp-sg13g2 (flow/config.mk), in build/flow when you run `make flow` and in its own signoff folder as the bench `flow`. The netlist is given as SYNTH_NETLIST_FILES, so the flow places and routes the cells that the logic bench and the filter's benches simulate, and adds only the buffers that its repair steps need.

| Setting | Value |
|---|---|
| CORNERS | slow (sg13g2_stdcell_slow_1p08V_125C) and fast (sg13g2_stdcell_fast_1p32V_m40C) |
| die and core | 140 um by 140 um, core 20 um inside, as the platform's power ring needs |
| tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/tracks.tcl), the cells' grid |
| global routing | layer adjustment 0.3 (flow/fastroute.tcl) |
| fill cells | sg13g2_fill_1 and sg13g2_fill_2 only, since decap cells break rule M1.b |
| HOLD_SLACK_MARGIN | 0.1 ns |
| NUM_CORES, OR_SEED | 1, 1 |

After the flow, flow/report.tcl reads the final database and its OpenRCX parasitics into OpenROAD with one corner's Liberty loaded at a time, with flow/constraint.sdc and its derate. It reports the worst setup and hold slack over the nine outputs, the slew, capacitance and fanout violations, and at the slow corner the antenna violations and a detailed-router DRC check of the final layout. The script also reads the router's own DRC report and counts. `violations` is the routing DRC count (the larger of the router's and the final check's) plus the antenna nets plus the electrical violations at both corners. `slack_slow_ns` and `slack_fast_ns` are the worse of setup and hold at each corner. A failed flow step, a missing or unreadable report, a driver without parasitics, or an output that is not timed makes the script exit with an error and print no figure.

| Figure | Slow | Fast |
|---|---|---|
| worst setup slack | 6.182 ns (EN to TN[0]) | 7.251 ns (EN to TN[0]) |
| worst hold slack | 12.516 ns (CODE[1] to TW[1]) | 12.219 ns |
| slack_slow_ns, slack_fast_ns | 6.1818 ns | 7.2511 ns |
| slew, capacitance and fanout violations | 0 | 0 |
| routing DRC violations (router and final check) | 0 | |
| antenna nets (router and final check) | 0 | |
| violations | 0 | |

These come from the extracted layout of the routed block, by `signoff sim signoff/foulex.toml flow --corner tt -j 2 --out build/signoff/logic_flow` on commit c8e185b, which met flow_violations, flow_slack_slow and flow_slack_fast of the specification. The flow took 1.3 minutes on one core, and the routed block holds 25 cells (321 um2) besides fill and taps. FN is driven by an sg13g2_buf_16 that the flow inserted for its 2.9 pF load. The worst setup path ends in the sg13g2_buf_1 output buffer of TN[0], whose 0.24 pF load gives a slew of 1.52 ns at the slow corner.

The hold checks use the same input and output delays as setup. No register captures the outputs, so they hold with a wide margin and say little. The flow's `make lvs` was not run, and the GDS has had no KLayout DRC. The logic bench runs the Yosys netlist, not the routed netlist with the flow's buffers.
