# fx_amp amplifier

fx_amp is the fully differential two-stage Miller OTA that every Foulex integrator uses, with its common-mode feedback and its bias branch. Its currents come from one IREF pin of fx_bias, whose constant-gm reference is built on rppd, and its Miller capacitors are MIM. The unity-gain frequency therefore follows 1/(R C) of the filter, so one C_a serves every corner.

The first stage is a PMOS input pair at L = 0.4 um in its own n-well, tied to its tail. Its NMOS loads are cascoded, because the first-stage output sits at the second stage's V_GS (0.38 V at ff_hot), where a single load gives a gm/gds of about 15. A small cross-coupled NMOS pair at the first-stage outputs cancels 34 % (ss_hot) to 56 % (ff_cold) of the remaining output conductance, which is mostly the input pair's own. The second stage is an NMOS common source at L = 0.18 um with PMOS current-source loads. Each side is compensated by a MIM capacitor in series with an rppd nulling resistor, and the resistor places its zero on the output pole of the heaviest load in place (the last slice at CODE 15).

The CMFB senses the output common mode through two rppd resistors with MIM bypass capacitors. The sensed node leaves at CMS and returns at CMR, which fx_slice joins, so a probe can break the loop. A PMOS differential pair compares it with VCM and drives a PMOS mirror that injects current into both first-stage outputs. The mirror is a 0.35 um diode into a 6.3 um device on each side (1:18). A fixed current from IREF (xm12) balances the error pair, and a second one (xm13) is bled into the diode node G10, so that the diode carries only the small current that the first stage needs while the cascode above the error pair keeps the current of its twin. A lag network on G10 (5.5 kOhm and 5.4 pF) holds the gain near the common-mode crossover to that of the earlier 1:6 mirror. The 6.3 um sides keep the large-signal strength that ended the common-mode cycle after EN at a crossed corner (doc/corners.md). A small PMOS pair gated at 0.4 VDD steers the tail current into the first-stage outputs when the inputs sit near VDD, which breaks the all-outputs-high state.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | virtual grounds, common mode VCM |
| OUTP, OUTN | output | differential output, common mode VCM |
| VCM | input | common-mode reference, VDD/3 from fx_bias |
| IREF | input | bias current sunk by fx_bias, 25 uA at tt |
| CMS | output | sensed output common mode |
| CMR | input | CMFB error-amplifier input, joined to CMS in fx_slice |

## Operating point

Currents at tt, 1.2 V, 27 C, from the amp bench on the schematic, as read when this page was first written (commit 7513a30), before the injection mirror was widened; the whole amplifier draws 1.68 mA there on the schematic of the design as signed off.

| Branch | Current |
|---|---|
| tail of the input pair | 350 uA |
| each input device | 165 uA |
| each first-stage load | 184 uA |
| each second-stage side | 580 uA |
| CMFB injection per side | 21 uA |
| CMFB error amplifier | 50 uA |
| whole amplifier from VDD | 1.68 mA |

The injection that the CMFB must supply rises from 6 uA per side at ss_cold to 45 uA at ff_hot, because the loads follow a plain diode whose V_DS is higher than theirs. With the fixed current of xm12 alone, the error pair made up that spread and the output common mode sat 8.9 mV below VDD/3 at ss_cold. The 1:18 mirror divides the spread of the diode current by three, and the bleed xm13 centres it, so the output common mode on the schematic amp bench now sits between 2.1 mV below VDD/3 (ss_cold) and 1.7 mV above it (ff_hot).

| Corner | Diode current at G10 | xm12 | Output common mode against VDD/3 |
|---|---|---|---|
| tt | 1.23 uA | 4.86 uA | -0.9 mV |
| ss_cold | 0.30 uA | 3.43 uA | -2.1 mV |
| ss_hot | 1.62 uA | 5.12 uA | +1.6 mV |
| ff_cold | 1.19 uA | 4.86 uA | -1.4 mV |
| ff_hot | 2.96 uA | 7.02 uA | +1.7 mV |

The currents come from the operating point of the amp bench's narrow-range integrator (amplifier B) simulated alone with its fx_bias, on the schematic of commit 4dea0b8. The output common mode is the amp bench's own vout_cm on the same schematic.

## Figures on the amp bench

The amp bench (benches/fx_amp_ol.sp) runs three amplifiers from one fx_bias. Amplifier A runs open loop into its in-place load with a slow DC servo. Amplifiers B and C run as lossy integrators of the narrow range (16 pF) and of the wide range (3.9 pF), with Tian probes at the outputs and between CMS and CMR. All three carry the loads of the last slice at CODE 15, the worst position in place: 1 pF on each output and the switch, C_p and C_a capacitance on each virtual ground. The DC load of A is 2.1 kOhm per output pin. omega_t is the frequency at which the open-loop gain of A crosses 0 dB. The passband gain-bandwidth is |A| times f at 20 MHz, the figure that sets the filter's frequency shift. The phase margins are the worst of the two ranges.

Schematic, with no wire estimates (`signoff sim signoff/fx_amp.toml amp --corner CORNER --schematic`, one corner at a time, on commit 4dea0b8):

| Corner | DC gain (dB) | omega_t (MHz) | omega_t x RC against tt | Gain-bandwidth at 20 MHz (MHz) | Gain-bandwidth x RC against tt | Differential margin (deg) | Common-mode margin (deg) | Supply current (mA) |
|---|---|---|---|---|---|---|---|---|
| tt | 59.0 | 454.4 | +0.0 % | 326.5 | +0.0 % | 68.2 | 66.2 | 1.68 |
| ss_cold | 57.6 | 342.4 | -9.7 % | 258.6 | -5.1 % | 71.4 | 72.5 | 1.06 |
| ss_hot | 53.3 | 365.2 | -0.7 % | 256.5 | -3.0 % | 73.7 | 68.0 | 1.84 |
| ff_cold | 63.3 | 561.4 | -0.9 % | 422.3 | +3.7 % | 61.7 | 62.9 | 1.67 |
| ff_hot | 56.4 | 545.9 | -0.7 % | 408.3 | +3.4 % | 62.7 | 60.3 | 2.67 |

Extracted layout (the amp bench of `signoff run signoff/fx_amp.toml -j 2`, on Magic's netlist extracted from build/gds/fx_amp.gds, commit 4dea0b8):

| Corner | DC gain (dB) | omega_t (MHz) | omega_t x RC against tt | Gain-bandwidth at 20 MHz (MHz) | Gain-bandwidth x RC against tt | Differential margin (deg) | Common-mode margin (deg) | Supply current (mA) |
|---|---|---|---|---|---|---|---|---|
| tt | 59.0 | 417.0 | +0.0 % | 321.1 | +0.0 % | 65.4 | 59.4 | 1.68 |
| ss_cold | 57.6 | 319.4 | -8.2 % | 254.6 | -5.0 % | 68.7 | 68.9 | 1.06 |
| ss_hot | 53.3 | 337.4 | -0.0 % | 252.1 | -3.0 % | 70.8 | 61.4 | 1.84 |
| ff_cold | 63.3 | 511.8 | -1.6 % | 415.5 | +3.8 % | 59.2 | 56.1 | 1.67 |
| ff_hot | 56.4 | 496.1 | -1.6 % | 400.9 | +3.2 % | 60.1 | 53.8 | 2.67 |

No operating point fell back to a transient one. The phase of the DC gain (a0_phase_deg) is within 0.2 degrees of zero at every corner in both tables.

The wiring of the drawn cell takes 8 % off omega_t and 2 % off the gain-bandwidth at 20 MHz, and 2.5 to 3 degrees off the differential margin. The common-mode margin loses 3.6 to 7 degrees, most of it on the CMFB lag node G10 and the sensed node. The row of the drawn block, pm_amp_differential, holds the differential margin on the extraction at 55 degrees or more, and its worst is 59.2 degrees at ff_cold. Against the 1:6 mirror with its 3.8 pF lag capacitor (the table of commit 1234a0e), the 1:18 mirror with the bleed and the 5.4 pF lag capacitor gains 0.1 to 2.5 degrees of common-mode margin on the extraction (tt 58.0 to 59.4, ss_cold 66.4 to 68.9, ss_hot 60.6 to 61.4, ff_cold 54.4 to 56.1, ff_hot 53.7 to 53.8 degrees) and leaves the differential margins within 0.2 degrees.

The DC gain at ss_hot, 53.3 dB, is 1.7 dB under the 55 dB of the in-place budget. The cross-coupled pair that would raise it could invert the first stage under mismatch at ff_cold (doc/design_notes.md), so it was narrowed instead, and the filter rows hold at ss_hot with this gain.

The nulling resistor's zero lifts omega_t above the gain-bandwidth that the passband sees. The gain-bandwidth at 20 MHz sets the frequency shift that the banks were synthesised for.

## RC factor

The RC factor of a corner is the product of the rppd and cap_cmim values at its process and temperature, relative to tt at 27 C. The kit gives rppd as 260 ohm/sq (234 at bcs, 286 at wcs) with TC1 = 170 ppm/K and TC2 = 0.4 ppm/K2, and cap_cmim as 1.5 fF/um2 (0.9 and 1.1 times that at bcs and wcs) with TC1 = 3.6 ppm/K. With dT = T - 27 C, each factor is its corner ratio times 1 + TC1 dT + TC2 dT^2.

| Corner | rppd factor | cap_cmim factor | RC factor |
|---|---|---|---|
| tt | 1.0000 | 1.0000 | 1.0000 |
| ss_cold | 1.0894 | 1.0997 | 1.1981 |
| ss_hot | 1.1226 | 1.1004 | 1.2352 |
| ff_cold | 0.8914 | 0.8998 | 0.8020 |
| ff_hot | 0.9185 | 0.9003 | 0.8269 |

omega_t times this factor must stay within 10 % of its tt value, so that one C_a holds at every corner.

## In place

The stability bench of the whole filter takes Tian's loop gain at every amplifier's output, and at the sensed common mode of each slice's I amplifier, in both ranges at CODE 0 and 15. The margin is read at each amplifier's own crossover. The ss_cold and ff_hot rows come from `signoff sim signoff/foulex.toml stability --corner CORNER` on commit 4dea0b8, and the other rows from the `.ci/run` on a fresh clone of commit 1234a0e, which had the 1:6 mirror. Both used the extraction of fx_amp in all six positions (its identical fingers merged, see the README).

| Corner | Differential margin (deg) | Worst differential loop | Common-mode margin (deg) | Worst common-mode loop |
|---|---|---|---|---|
| tt | 66.4 | narrow, CODE 15, xs3 Q | 58.8 | narrow, CODE 15, xs3 I |
| ss_cold | 68.4 | narrow, CODE 15, xs3 Q | 66.5 | wide, CODE 0, xs1 I |
| ss_hot | 70.3 | narrow, CODE 15, xs3 Q | 60.5 | narrow, CODE 15, xs3 I |
| ff_cold | 61.5 | narrow, CODE 15, xs3 Q | 56.0 | narrow, CODE 15, xs3 I |
| ff_hot | 62.0 | narrow, CODE 15, xs3 Q | 55.2 | narrow, CODE 15, xs3 I |

At the two corners run on commit 4dea0b8, the amp bench on the extraction reads within 1.9 degrees of these differential margins, and within 2.4 degrees of the common-mode ones (1.4 degrees low at ff_hot, 2.4 degrees high at ss_cold). The in-place stability bench breaks each amplifier's own CMFB loop, but not the large-signal path through the feedback resistors and the shared VCM node. doc/corners.md records a common-mode cycle after EN at the crossed corner ss_hot_rc_bcs, which the wider injection mirror ended. With the 1:18 mirror, the start-up bench at ss_hot_rc_bcs (`signoff sim benches/crossed.toml startup --corner ss_hot_rc_bcs`, commit 65e93c7) settles in 1.42 us with no cycle, and the other crossed corners have not been run.

## Power-down

fx_amp has no enable pin. In power-down fx_bias pulls IREF to VDD and VCM to VSS, and that turns off every mirror of the IREF diode. The 0.4 VDD divider of the rescue pair hangs from a PMOS (xmrh) gated by IREF, two fingers of the IREF diode's size, which drops about 15 mV when the amplifier runs. Its drain (ON) sits near VDD when the amplifier runs and at VSS in power-down, and it gates two small PMOS pull-ups that take VBP2 and G10 to VDD. Without them both nodes sat 0.1 to 0.23 V under VDD on the leakage of their diodes, and the second-stage loads and the injection mirror drew 9.9 uA at ff_hot.

The power-down deck (benches/fx_amp_powerdown.sp) holds IREF at VDD and VCM at VSS, and wires the amplifier as a narrow-range integrator whose resistors sit at the input driver's VDD/3, with 200 kOhm holds to VCM. It reads the VDD current, which includes the IREF pin's, as the mean of the last 1 us of a 20 us transient. The figures come from commit 4dea0b8 with the deck of commit 9556fcb, run by `signoff sim` from a configuration that lists the deck beside the amp bench, because signoff/fx_amp.toml does not list it yet.

| Corner | Schematic (nA) | Extracted (nA) |
|---|---|---|
| tt | 4.7 | 4.4 |
| ss_cold | 0.10 | 0.07 |
| ss_hot | 207 | 206 |
| ff_cold | 2.3 | 1.7 |
| ff_hot | 1233 | 1230 |

At every corner IREF, VBP2 and G10 sit within 0.2 mV of VDD, and VBN, NB, ON, VHALF, X1P and X1N within 31 mV of VSS. TAIL (0.13 to 0.21 V), VBC (0.04 to 0.12 V) and CT (0.03 to 0.12 V) rest on leakage below the levels that would turn on their devices, and the outputs follow the resistor network to the driver's level. What remains at the hot corners is the off current of the wide tail and second-stage loads.

## Limits

The DC gain at ss_hot is 53.3 dB, 1.7 dB under the 55 dB of the in-place budget, and at the crossed corners ss_hot_rc_bcs and ff_hot_low_vdd it is 52.5 and 53.0 dB. The filter rows hold at all of them.

The cross-coupled pair is 0.35 um by 0.18 um. 60 fixed-seed mismatch samples of the amp bench at ff_cold (schematic) read 60.4 to 69.4 dB with no sign change of the gain (doc/design_notes.md), and the row amp_gain_sign holds the phase of the DC gain within 90 degrees at every corner on the extraction.

The input-referred noise density on the amp bench (schematic) is about 4.9 nV/rtHz at 12.6 MHz at tt and 6.0 at ss_hot, above the 3.5 of the budget; the filter's noise row holds with 26.8 nV/rtHz at ss_hot against 30 (fx_amp extracted).

The output common mode sits between 2.1 mV below VDD/3 (ss_cold) and 1.7 mV above it (ff_hot) on the amp bench, and in the whole filter between 4.8 mV below (ss_cold, wide range) and 1.8 mV above (ff_hot, narrow range) at the end of the start-up bench's records. The 1:6 mirror left the narrow range 16 mV below VDD/3 at ss_cold.
