# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from schematic simulation with estimated wire loads. They were read from `signoff sim` runs of the bench that each entry names (fx_amp_ol and fx_bias_dc for the blocks, the filter benches for the whole circuit), at the corner it gives, made while designing and not kept. The whole-run figures are those of the CI run that the README quotes.

## fx_amp

**CMFB stuck at ff_hot.** The outputs sat at 0.05 V because the error amplifier's output node could not rise above the common source of the CMFB pair, so the injection current could not fall. A narrower diode with a 21 kOhm series resistor now holds that node lower, and a bias sink pulls from the load-bias node.

**Positive common-mode loop at 14 pF.** The common-mode margin fell to 43 to 53 degrees with the narrow-range capacitance. A second loop ran through the integrating capacitor, the virtual-ground common mode and the tail's output conductance, and at ss_hot its DC gain exceeded one. The tail was lengthened to L = 1 um and the first-stage loads now take their bias from fingers of the input pair, so they follow the tail current. Loads of L = 1 um instead of 2 um made that bias node fast enough.

**PI-compensated CMFB oscillated.** A CMFB with an integrator, tried to remove the output offset, oscillated rail to rail in the recovery transient because two low-frequency integrators made the loop conditionally stable. The CMFB is proportional again.

**Recovery from all outputs at VDD oscillated.** With L = 2 um loads, their bias decayed slowly after the input pair turned off, so the loads kept sinking. The L = 1 um loads, a doubled bias-finger current and a rescue pair fixed it. The rescue pair is a small PMOS pair gated at 0.4 VDD that steers the tail current into the first-stage outputs when the inputs sit high. The amplifier also recovers without it, so it is a second safeguard.

**False pass in the latch test.** Presetting the first-stage outputs to 0 V made the operating point fail, ngspice fell back to a transient operating point, and the run started at equilibrium. Only the outputs, virtual grounds and CMS are preset now, and the test checks that the outputs start at VDD.

**Reference mirror mismatch.** Unequal drain voltages in the core NMOS mirror of fx_bias gave about 10 % error between the reference and its copies. The core mirror is cascoded like the outputs.

**DC gain short at the hot corners.** The cross-coupled pair that cancelled part of the first-stage output conductance lost its gm at the hot corners while the load conductance rose. The first-stage output sits at the second stage's V_GS, only 0.31 V at ff_hot, where a single NMOS load gives a gm/gds of 15. DC gain was 47.5 dB at ss_hot and 45.7 dB at ff_hot on the amp bench with its present loads. A wider cross-coupled pair reached 50.4 dB at ss_hot but not at ff_hot, and drove ff_cold near zero net conductance. The loads are now cascoded, and the second stage is at L = 0.18 um, which raises the first-stage output to 0.38 V at ff_hot. The cascode gate comes from a narrow copy of the second-stage device, so it follows that output over corners. The input pair's own conductance then dominates, so the pair runs at L = 0.4 um and a lower current density, and a cross-coupled pair cancels part of what is left. Its gate sits at the second stage's V_GS, so its gm follows the second-stage bias. The second stage carries 580 uA. With a 0.5 um pair the DC gain was 55.8 dB at ss_hot, 59.5 dB at ff_hot and 61.3 to 70.0 dB at the other corners, but that pair could invert the stage (next note). With the 0.35 um pair it is 53.3 dB at ss_hot, 56.5 dB at ff_hot and 57.7 to 63.6 dB at the other corners, so ss_hot stays 1.7 dB under the 55 dB of the in-place budget.

**Cross-coupled pair inverted the first stage under mismatch.** The amp bench printed only the magnitude of the DC gain, and 40 mismatch samples at ff_cold with the 0.5 um pair read 63.4 to 112.5 dB. The phase of the gain at 1 kHz showed that one of them was -178 degrees, so that sample's first stage had a net negative output conductance and would latch in the filter. The pair's own mismatch spreads its cancellation by about 9 % (one sigma), and it cancelled 79 % at ff_cold. Longer pairs of the same W/L (1 um by 0.36 um, 0.6 um by 0.25 um) inverted the stage at the nominal corners, because the longer device has the lower threshold. The pair is now 0.35 um by 0.18 um, which cancels 56 % at ff_cold and 34 % at ss_hot, and 60 samples at ff_cold read 60.4 to 69.4 dB with no inversion. The amp bench prints the phase of the DC gain (a0_phase_deg), and the row amp_gain_sign of the drawn amplifier holds it within 90 degrees. A longer injection mirror (L = 1 um), tried to win back gain at ss_hot, gave only 0.5 dB and cost 9 degrees of common-mode margin at ff_hot.

**Amplifier noise above budget.** The input-referred density is about 4.9 nV/rtHz at 12.6 MHz at tt and 6.0 at ss_hot (5.3 and 6.4 before the loads were cascoded), against 3.5 in the budget. It is white noise from the pair, the loads and the injection devices. The filter's noise row still has margin at every corner (26.8 nV/rtHz at ss_hot against 30), so the first stage has not been given more current.

**Output common mode 23 mV high in the filter.** The start-up bench found the final output common mode at 0.4227 V at tt, 22.7 mV above VDD/3 and still drifting, so the start-up figure did not exist. Two causes added up. The proportional CMFB left +13 mV at tt, +28 mV at ss_cold and -16 mV at ff_hot in place, and VCM was pulled up 13.8 mV by the capacitor banks (see below). The CMFB now has a diode (xm14) fed by an offset current from IREF that gates a matched cascode (xmc10), so its error-amplifier output follows the mirror's drain over corners, and the mirror is L = 2 um. The VBN-derived sink xm11, which went into triode at ss_cold, is gone. The final common mode is now within 4 mV of VDD/3 at every corner, with no drift (startup bench at each corner).

**Rescue-pair leakage.** The rescue pair's gate sits 80 mV above the inputs, and its leakage grew fourfold from cold to hot, which the CMFB had to make up. It was narrowed from 8 um to 2 um and still steers the whole tail current when the inputs are high.

**Common-mode margin traded for CMFB gain.** Raising the injection mirror to 1:4 pushed the common-mode crossover to 89 to 133 MHz and the margin down to 52 to 65 degrees. The mirror is 1:8 with a lag network on G10 (13 kOhm rppd and 2 pF MIM), which keeps the DC gain and cuts the gain above about 6 MHz by four. A first lag network with 100 kOhm made the margin worse (27 to 41 degrees), because the lag only lowers the gain at high frequency when R is well below 1/gm of xm10.

**Margin in place 20 degrees below the amp bench.** The amp bench loaded its integrators with 14 pF and 2 pF and nothing else. The last slice at CODE 15 hangs the 1 pF ADC input on each output and about 1.5 pF of switch, C_p and C_a capacitance on each virtual ground, which the output sees through the integrating capacitor. The output pole then sat near the crossover, so the bench read 80 degrees where the filter gave 58 (ss_cold). The benches now carry those loads and read within 2.5 degrees of the worst differential loop in place, and the nulling resistor (540 Ohm, from about 300 Ohm) places its zero on that pole. The worst differential margin in place is 63.5 degrees (ff_cold) and the worst common-mode margin 65.0 degrees (ss_cold).

**Mirror ratios off by up to 40 %.** The kit's current per micron depends on finger width. At a fixed bias an L = 0.18 um NMOS carries 4.5 uA/um in 0.6 um fingers and 12.3 uA/um in 25 um fingers, and an L = 1 um PMOS falls from 1.02 uA/um in 10 um fingers to 0.71 uA/um in the 21.2 um fingers of the IREF diode. A tail drawn in 16 um fingers from that diode carried 465 uA instead of 335 uA. Every mirror now repeats the finger width of its reference: 21.2 um for the IREF family, 5 um for the VBN and VBP2 families, and 8 um for the input pair and its load-bias fingers (8.7 um in the gm-defining pair of fx_bias).

**Cascoded load-bias diode broke the operating point.** A cascoded VBN diode, which would have matched the V_DS of the cascoded loads, made every operating point of the amp bench fail gmin and source stepping and fall back to a transient one, at every corner and even with an ideal cascode bias. The diode is plain. The loads then sink 10 % less than their ratio at ss_cold and about their ratio at ff_hot, and the CMFB injection covers the difference (6 uA per side at ss_cold, 45 uA at ff_hot).

**Operating points fell back to transient at ss_cold.** Every whole-filter operating point at ss_cold failed gmin and source stepping and fell back to a transient solution, and fx_bias alone failed gmin stepping there. The cascode bias VNC of fx_bias was fed from the core current, which made a second loop around the constant-gm core. VNC now comes from a 49 kOhm rppd off the switched supply. The whole-filter operating points of the stability decks (both ranges, CODE 0 and 15) converge without a transient fallback at all five corners.

**Common-mode loop after the cascode.** The cascoded first stage has about three times the common-mode impedance at its outputs, so the 1:8 injection mirror left 44 to 46 degrees of common-mode margin on the amp bench. A 1:4 mirror restored the margin but left the output common mode up to 28 mV above VDD/3 at the hot corners, and at ss_cold, where the injection fell near zero, the loop crossed at 4 MHz. The mirror is now 1:6, xm12 is twice as wide so that the error pair balances at the tt injection, and the lag capacitor is 3.8 pF instead of 2.4 pF, which moved its zero from 9 to 6 MHz. That raised the worst common-mode margin in place from 57.9 degrees (wide range, CODE 0, xs1 at ss_cold) to 65.0. The output common mode on the amp bench is within -8.6 and +6.6 mV of VDD/3.

**C_a set for the earlier amplifier.** With this amplifier and the C_a of 1.8 times the one-pole value, the wide-range trim found no code with both edges within 5 % at ss_cold and ss_hot, with 3.9 to 4.4 dB of ripple (noise bench logs). The input pair has 2.5 times the gate area of the earlier one, and the extra capacitance at each virtual ground adds excess phase. A run of the wide and narrow benches at all five corners with C_a at 2.05 times the one-pole value, on a copy of the project with only foulex.sp changed, gave 0.69 to 0.81 dB of wide-range ripple and at most 0.85 dB in the narrow range, with every edge within 4.2 %. At 2.3 times the wide range still passed, but the narrow range at ss_hot lost its upper edge (-23 %). At 1.3 times the passband peaked by 1.5 dB near 20 MHz.

## fx_amp layout

These entries come from `signoff run signoff/fx_amp.toml --only drc,lvs -j 2` and from `signoff sim signoff/fx_amp.toml amp --corner ff_cold -j 2` on the extracted netlist, made while drawing the cell (layout/fx_amp.py). ff_cold is the corner with the least differential margin. The first drawing is commit f2860e8, and the margin of 59.1 degrees is that of commit 904c851. The schematic without wire estimates gives 61.6 degrees at ff_cold (`--schematic`, same bench).

**Gate stripes of the two pair rows shorted INP and INN.** The input pair's rows face each other across shared INP, INN and VHALF lines, and a unit of the lower row sits exactly below the same unit position of the upper row. The two-finger pair units had their gate stripes offset, but the one-finger load-bias units did not, so the INP stripe of one row ran over the INN stripe of the other and lvs reported the two ports shorted. Every gate stripe of the lower row now leaves its bar 0.3 um left of centre and every stripe of the upper row 0.3 um right, with the Metal1 bar extended under the via where the poly is narrower.

**pSD notches between PMOS units (pSD.b).** Each PMOS PCell brings its own pSD 0.18 um past its Activ, so units placed 0.5 um apart left gaps of 0.14 um against the 0.31 um rule. The script fills pSD across the gap between every two neighbouring PMOS units.

**Resistor segments too close (EXTB.b, Sal.b).** rppd segments at a 1.2 um pitch broke the EXTBlock (0.31 um) and SalBlock (0.42 um) spacings. The pitch is 1.5 um.

**Centroid of the loads 0.1 um off.** With seven units of each first-stage load, each half of the row holds three of one device and four of the other. The two centroids then coincide only if the element on the axis takes exactly one unit's width, and the VBN diode is narrower. The script's own centroid check stopped the build. The diode and the cross-coupled pair between the cascodes are now spread over one unit slot, and the VBC diode moved beside the second stage.

**Wiring on the first-stage outputs.** The first drawing ran Metal2 with Via1 along the whole length of every source and drain column. That put drain and source Metal2 side by side over every finger. Extraction gave 165 fF of wiring on X1P and 170 fF on X1N (on X1P, 65 fF to TAIL and 35 fF to Y1P), against the 10 fF estimate, and omega_t fell from 565 MHz on the schematic to 496 MHz. The differential margin was 57.2 degrees. Via1 now sits only on the last 0.6 um of each column at its line's end, and the fingers stay on Metal1, which brought X1P down to 114 fF and the margin to 58.5 degrees. X1P and X1N then still ran on neighbouring lines in the pair and cascode bands, which counts twice for the differential mode. An empty line or a quiet net (Y1, VBC) now keeps them apart, and the margin is 59.1 degrees. Most of what remains on X1 is the coupling between the Metal1 columns of the pair and of the cascodes.

## fx_amp power-down and common-mode offset

These entries come from `signoff sim signoff/fx_amp.toml amp` and from a deck of fx_amp alone with IREF tied to VDD (benches/fx_amp_powerdown.sp), at the corner each names, and from the startup and stability benches of the filter with fx_amp extracted and the banks and fx_bias still schematic, made while designing on commits 4dea0b8 to 65e93c7.

**Rescue divider on in power-down.** xrh1 and xrh2 sat across the supply with nothing to switch them, about 5 uA per amplifier at tt. A PMOS (xmrh, two 21.2 um fingers at L = 1 um, the IREF diode's size) now sits on top of the divider with its gate on IREF. fx_bias holds every IREF pin at VDD while EN is low, so the divider carries leakage only. Enabled, the PMOS drops about 15 mV and VHALF sits about 6 mV lower, and the outputs-at-VDD start-up case still passes at every corner.

**VBP2 and G10 floating in power-down.** With only the divider switched, VBP2 and G10 floated 0.1 to 0.23 V under VDD, and the second-stage loads and the injection mirror drew 9.9 uA at ff_hot. The divider's top node (ON) is near VDD when enabled and at VSS in power-down, and it now gates two small PMOS pull-ups that take VBP2 and G10 to VDD. One amplifier then draws 4.4 nA at tt and 1.23 uA at ff_hot on its extraction, most of it the off current of the second-stage loads and the tail.

**Output common mode 16 mV under VDD/3 at ss_cold.** The CMFB's error pair balanced only at tt, because xm12 injected the E-side current that the first stage needs there, and the closed segments' holds then joined VCM to the virtual grounds. The amp bench read -8.9 mV at ss_cold and the narrow start-up case -16 mV. The injection mirror is now 1:18 (diode xm10 at 0.35 um, the outputs xm6 kept at 6.3 um for their large-signal strength), so the same imbalance needs far less error voltage, and a bleed from IREF into G10 (xm13, 3.6 um at L = 1 um) keeps the cascode xmc10 near xm14's current, which centres the offset over corners. The amp bench reads -2.1 to +1.7 mV, and every output common mode of the startup bench lies within 4.8 mV of VDD/3.

**The narrower diode alone cost 5 degrees.** Shrinking the diode and cutting xm12 left xmc10 at 0.3 to 3 uA, which put a pole at E near the common-mode crossover (ff_hot 59.4 to 54.3 degrees on the schematic). xm12 stays, and the bleed carries the rest.

**The lag network lost 2 to 3 degrees.** The larger diode impedance moved the lag pole down. The lag network is now 5.5 kOhm and 5.4 pF, after which the common-mode margins match or exceed the earlier ones (stability bench, ff_hot 55.2 degrees).

## fx_bias

These entries come from `signoff run signoff/fx_bias.toml -j 2` and from scratch decks of the schematic, made while drawing the block (layout/fx_bias.py) on commits 3a1fb41 and 8294c01.

**IBIAS sank its 10 uA in power-down.** xmse held IBIAS at VSS while EN was low, so the bias source's current flowed to ground (design review D2). xmse is gone, and an NMOS gated by EN (xmsg) sits in series under the start-up device xmsu, so a source that rises to its compliance on the open pin cannot pull PG down. VCM is pulled to VSS and every IREF pin to VDD while EN is low, so no bias node floats. fx_bias alone draws 17 nA at tt with EN low, IBIAS included.

**IREF 3.3 % low on the extraction.** xrref was first drawn as two segments, and each extra pair of rppd heads adds the model's end resistance (35 Ohm um / w). IREF read 24.34 uA against 25.18 uA on the schematic at tt. xrref is drawn as one segment, and the extraction matches the schematic.

**A comment read as nets.** The layout scripts read each device line up to its end, so an inline `;` comment after xmdiv was taken as more nets. Comments now stand on their own line above the device, in the bank schematics too.

**Missing ngspice functions.** This ngspice build has no `sum()`, and signoff's start-up file defines a two-argument `max`. The start-up deck uses `mean()` and `vecmax()`.

## Capacitor banks

These entries come from `signoff sim signoff/fx_capbank.toml bank --corner tt` on the extraction and from `signoff run signoff/fx_capbank.toml -j 2`, made while drawing the three cells (layout/fx_capbank.py): the first cut on commit 5d667e8, the shields on cc8b6bd, the split routing on a8bc5c3 to e75405d. Each figure is the worst of the twelve errors of bank_capacitance (three sizes, CODE 0 and 15 of both ranges), against its limit of 1 %. The schematic reads within 0.034 % throughout.

**Sizes drawn to four digits.** The PCell call keeps four significant digits, so a 37.195 um plate was drawn at 37.2 um. The large plates are on a 10 nm step and the FN fingers on 50 nm, and the schematic carries those sizes.

**Long lines of different bits side by side (+4.7 %).** The first cut ran the segment lines of different bits beside each other, which coupled closed wide segments to open narrow ones by 78 fF in fx_capbank2. Grounded shields in every channel brought the worst error to +2.19 %.

**Switch risers side by side.** Drain and source risers along each finger added about 0.35 fF per finger between A and the segment. Straps across the fingers halved it, and the final drawing puts the drain strap at one end of the fingers and the source strap at the other, with A and the segment leaving from opposite sides.

**Wide and narrow lines crossing (+1.14 %).** Stubs and collectors of the wide bits crossed those of the narrow bits, 23 fF in fx_capbank2. The wide bits are now routed out on the left and the narrow bits on the right, with VSS shields between the array and each family, which left 1.5 fF.

**Collector vias shorted sn2 to VSS.** A collector's via stack touched the lines and shields under it. Each switch's segment link now lands in the middle of a plate row, where no Metal5 passes.

**Wider spacing raised the fringe.** With full-width Metal5 strips under the plates, spreading the columns raised the top plates' fringe to B (+1.25 %). The bottom plates are joined by 1 um bridges.

**The fixed MIM came loose in fx_capbank1.** The Metal5 strap between the fixed MIM and the narrow copy was sized to the wider plate and missed the fixed one. It is sized to the narrower plate.

**The kit's own cells hold bank_capacitance above 1 %.** At wide CODE 0 every switch is open, and each one's drain-to-source Metal1 couples A to a segment that hangs on B. Measured alone, as test cells with nothing else drawn, the FN switch adds 8.12 fF (0.086 fF per um of width), the wide and the narrow switches 2.84 fF each, and the fixed MIM's top-plate fringe outside the cap_cmim model 2.30 fF: 16.1 fF, or 1.15 % of 0.76 c in fx_capbank2. The drawing reads +1.14 %, so the wiring adds almost nothing. FN at half its width read +0.88 % (commit b4e923d), but the closed switch's doubled on-resistance puts a conductance of omega^2 R C^2 on the virtual ground in the narrow range, and at ss_hot the upper part of the narrow passband sagged about 0.8 dB under its maximum, so the narrow upper edge read -20.4 % (`signoff sim signoff/foulex.toml narrow --corner ss_hot`, against -1.65 % at full width on the same layout). FN is back at full width, and bank_capacitance stands in signoff/pending with these four records.

## Filter

**Narrow band 9 % high.** The extra capacitance that finite omega_t adds at each virtual ground is not multiplied by four in the narrow range. The narrow copy of the fixed capacitor now also carries three times that extra, through the fx_capbank parameter cextra.

**Passband peaking with the real amplifier.** The band peaked 2.1 to 2.8 dB near 21 MHz because the one-pole amplifier model leaves out the input-pair and switch capacitance at each virtual ground, which adds excess phase. C_a was raised to 1.8 times the model value, chosen by a tt sweep of C_a and C_p, and a larger C_p did not help. The extra C_a costs about 0.3 dB of passband gain. The synthesis script does not yet predict the needed C_a, so its as-built row disagrees with the transistors.

**Switch rules in conflict.** The FN switch needs 51.5 um of width per pF of segment to keep its phase spread at 2 mrad, and that places 4.7 % of the segment on the virtual ground when it is open. Each switch meets both rules, but all open switches together add about 7 % in the wide range.

**VCM loaded by the holding resistors.** Each bank holds its open switch nodes at VCM through 200 kOhm of rppd. An ON switch joins that node to the virtual ground, so every ON segment's resistor carries the difference between the virtual-ground common mode and VCM into VCM, and with the first CMFB's offset that moved VCM by 13.8 mV at tt. The open segments also hang on VCM, about 90 pF in all, so the start-up kick of the outputs pulled VCM and the output common mode for microseconds through the 13 kOhm source of the first divider. The CMFB now centres the output common mode on VCM, which leaves almost no DC current in the holds, and the VCM divider has 5 kOhm units (3.3 kOhm source, 80 uA at tt). Start-up at tt fell from 3.1 us to 1.9 us, and at ss_cold from 4.1 us to 2.6 us.

**Holds from the virtual ground broke the operating point and IM3.** A PMOS hold from VCM gated by the bit recovered the start-up kick slowly through VCM. A PMOS hold from A gated by the bit conducted in the open state and lowered the passband by 0.5 dB. A PMOS hold from A with its gate, source and n-well on A stayed off, so the open nodes had no DC path but leakage. Every operating point of the whole filter then failed gmin and source stepping and fell back to a transient solution (41 s instead of 5 s at tt). A 10 GOhm shunt on every node (the rshunt option) restored convergence, but IM3 at tt fell from -64 to -42 dBc. The shunt set the open nodes 0.1 to 0.3 V below the virtual ground, and the likely cause is that the output swing coupled through an open segment then turns its off switch partly on. The banks are back to the 200 kOhm holds at VCM, with the stiffer divider above, and IM3 at tt is -63.5 dBc again. No simulator option is needed.

**Passband gain 0.44 dB low.** With C_a raised and the holding resistors gone, the function bench read 5.56 dB at tt, 0.06 dB inside the 5.5 dB limit. The on-chip input resistor was trimmed from 1500 to 1377 ohm, and the C_p of the first slice keeps the same lead.

**Wide-range ripple at ss_hot.** The first whole sign-off run read 1.86 dB of ripple at ss_hot against the 1.5 dB limit. The passband at ss_hot is about 5 % narrow after trim (CODE 1 puts the lower edge 5.17 % high and the upper edge 0.12 % low), so the trim rule takes CODE 2, whose edges are inside the 5 % window but whose ripple is 1.86 dB. The narrowing came from the amplifiers' DC gain, which fell to about 48 dB at the hot corners, and from C_a (see the next notes). The trim rule changed as the Benches section gives, and the row is met again.

**Band narrowing at every corner.** One code's lower edge error less its upper edge error was 2.7 % at tt, 3.4 % at ff_cold, 5.3 % at ss_hot and 7.0 % at ff_hot in the first sign-off run, so no code centred both edges. The synthesis model isolates the two causes (doc/synthesis.md, Band narrowing, from `make synthesis`). Finite DC gain alone moves this spread by 6 points between 46 dB and 120 dB, and an omega_t 10 % below the one that C_a was sized for adds 6.8 points by itself, while the trim can only move both edges together. On transistors the redesigned amplifier, with C_a retuned and nothing else changed, cut the spread at tt from 2.7 % to 0.56 %, but the narrow range kept 2.5 to 7 % at every corner (wide and narrow benches at the five corners, schematic). The built prototype's ripple bandwidth is therefore widened by 1.25 %, which moves the spread by about -2.7 points in both ranges, and the bank is centred on the nominal code at tt. The ss_cold and ss_hot spreads that remain follow the amplifier's gain-bandwidth, which is 5 % and 3 % under its tt value times the corner's RC factor.

**Free refit of the branch raised the slow-corner ripple.** The synthesis first fitted omega_a, C_p / C_a and the bank scale to the ideal response with a one-pole amplifier of 50 dB. Refitted at the in-place 60 dB, the search found omega_a at 0.98 of 13 MHz and C_p / C_a of 0.97 instead of 0.83 and 1.36, with the same model deviation. On transistors that C_p gave 2.18 dB of wide-range ripple at ss_cold, with a spread of 15 % (`make ca-sweep` on that build, C_a at 2.05 times). The model's optimum is flat where the transistor filter's is not, so the branch keeps its first fit and only the bank scale is refitted.

**Narrow range at the end of the array.** With the new trim rule the narrow range at ss_hot took CODE 0, because the narrow band sat about one code lower than the wide band at every corner (centring codes 6.15 wide and 5.40 narrow at tt). The narrow extra had been set at three times the one-pole shift, and the amplifier's gain-bandwidth is higher at the narrow range's frequencies than at 20 MHz, so it added too much. The bank is now scaled to centre the wide band on the nominal code at tt, and the narrow extra of every slice is cut so that its narrow total at the nominal code equals its old total at the narrow centring code. Both ranges then take CODE 7 at tt, CODE 1 at ss_hot and CODE 14 at ff_cold.

**Image rejection under the ideal prototype.** The image figure sat 1.3 dB under the ideal 32.8 dB with a spread of only 0.29 dB over 30 samples, so mismatch was not the cause. The compensation branch is: C_a cancels the amplifiers' excess phase for positive frequencies and adds to it for negative ones, because its current comes from the twin channel in quadrature. In the one-pole model the image figure falls from 34.0 dB without C_a to 32.9 dB with the one-pole C_a and 32.0 dB at 1.8 times it. On transistors `make ca-sweep` at tt reads 32.04 dB at 0.92 times the built C_a, 31.87 dB at the built value and 31.21 dB at 1.08 times (no mismatch, schematic), and the slow corners need at least the built value for their ripple (1.75 dB at ss_cold at 0.96 times).

**The drawn banks narrowed the band at the slow corners.** With every block extracted and C_a at 2.05 times the one-pole value, the wide bench at ss_cold took CODE 2 with its lower edge at +9.53 % and its upper edge at -1.29 % (1.03 dB), past the 8 % row, and ss_hot took CODE 1 at +7.04 % (`signoff sim signoff/foulex.toml wide --corner ss_cold`, commit fd50b70). The banks' wiring adds about 50 fF from A to VSS and 190 to 250 fF from B to VSS in each bank. Runs of the same bench at ss_cold with those capacitors taken out of the extracted netlists (scratch configurations, not kept) put the lower edge at +5.45 % without the A-side wiring and +7.07 % without the B-side wiring, so the virtual grounds' extra capacitance, which adds excess phase, is the larger part. That is what C_a cancels, so C_a is raised by 4 % to 2.132 times the one-pole value, with the banks as drawn. On a copy of the project with only foulex.sp changed, ss_cold then takes CODE 2 at +3.75 % and -1.43 % (1.00 dB), ss_hot CODE 1 at +2.69 % and -0.23 % (0.72 dB), and the narrow range at ss_hot CODE 1 at +0.87 % and -2.28 %. At 8 % more C_a the slow corners centred further (ss_cold -0.07 % and -1.58 %), but the C_a sweep of doc/ca_sweep.md puts that step at about 0.6 dB of image rejection at tt, against 0.09 dB for 4 %.

**Operating points took 8 to 10 minutes once the banks were extracted.** Magic leaves the poly between the contacts of each rppd head and the resistor's body as a net of its own, and signoff ties every such net to ground through 1e15 Ohm. The banks' hold resistors bring 45 of them to each bank, 540 to the filter, beside 102 in the six amplifiers. With that many nodes held only by 1e15 Ohm, the stepped operating point of the wide bench took 8.5 minutes at ss_hot and over 10 at ff_cold, against seconds with the banks as schematics. The filter's configurations now set ngspice's rshunt to 1e12 Ohm, a 1 TOhm resistor from every node to ground, and the same operating point takes 12 s (a scratch deck at ss_hot, where outip moved by 1 uV). Unlike the 10 GOhm shunt of the earlier note, every bank node now has its 200 kOhm hold, so the shunt sets no node's level, and at most 1.3 pA flows in each.

**Every filter bench ran three to four times slower on the drawn banks.** The first CI run with every block extracted (commit f543b8a) took about 4 minutes for each image sample and 7 to 9 minutes for each function run, against 1.2 and 2.1 minutes with the banks as schematics. Each bank's extraction holds 81 rppd segments for its nine holds, 32 switch fingers and 39 dummy MIMs with both plates on B, so the filter's operating point had 3,507 nodes against 746. foulex/chains.py now writes each bank's extraction for the filter's benches with each hold's segments as one rppd of the summed length (its inner nodes' wiring capacitance moved to the two ends by their place along the chain), the shorted dummies left out and identical fingers merged (1,779 nodes). The wide bench at tt then took 53 s against 149 s in that run, on a loaded machine, and read CODE 6 at -0.11 % and +2.04 % with 0.59 dB against -0.19 % and +1.91 % with 0.59 dB on the full extraction (`signoff sim signoff/foulex.toml wide --corner tt` on the tree committed as b144f58, against the CI run of f543b8a). The edges move by up to 0.13 %, most likely from the end resistance and body capacitance of the heads between segments, which the joined resistor leaves out. signoff/fx_capbank.toml still signs off Magic's netlist as it stands.

**The bias source drove the open IBIAS pin to 5.3 V.** With IBIAS left open in power-down, the fixture's ideal 10 uA source from VDD pushed the pin to 5.28 V in the start-up bench's unpowered state at tt. The fixture now feeds IBIAS from a PMOS mirror on a copy of VDD, through an ammeter, so the source stops at its compliance and i(vdd) stays the VDD pin's current.

## Benches

**Source parameter named sgn.** The quadrature source's side parameter was first named sgn, which is a function in ngspice's parameter expressions, so every expression that used it failed to parse and ngspice waited at its "run anyway" prompt. The parameter is named side.

**Negative margins inside the passband.** The first stability run took the worst of every unity crossing of each amplifier's return ratio and reported -92 degrees for the differential loops, although every transient settles. In place in the complex leapfrog, one amplifier's differential return ratio stays near unity from DC to the passband (0.5 to 5 at 1 kHz), because the other integrators hold its virtual ground there, so |T| crosses unity several times between 0.3 and 35 MHz at the filter's own poles. Those crossings say nothing of the amplifier's bandwidth. The figure is now the margin at each amplifier's own crossover, the highest-frequency crossing (200 to 240 MHz at tt), and the bench log lists every crossing. The common-mode loops cross once.

**Noise plot name in a long session.** The noise bench first selected its results with `setplot noise1`, but after many AC runs in one session the plot had another name and the bench failed. It now prints the current plot right after the noise analysis.

**Supply current read as an expression.** The start-up bench first wrote `v(outqn) -i(vdd)` to wrdata, which ngspice read as one difference, so the file had one column too few and the reader refused it. The bench now writes `i(vdd)` and negates it in Python.

**Trim window refused the code that met both rows.** At ss_hot the band is about 5 % narrow, and the trim took CODE 2 at 1.86 dB of ripple because CODE 1, at 0.86 dB, had its lower edge 5.17 % high, outside the window of 5 %. The trim now takes the code with the least max(ripple / 1.5 dB, abs(edge low) / 8 %, abs(edge high) / 8 %), and the wide bench at ss_hot takes CODE 1 (0.86 dB, +5.17 % and -0.12 %). The search still finds the code that a sweep of all sixteen would, because both edge errors fall with the code and so bound the score of every code not yet simulated.

**Transient operating points taken for real ones.** At ss_cold every operating point of the whole filter, and at tt some mismatch samples, failed gmin and source stepping, and ngspice fell back to a transient operating point with no error. Every session of the trim, noise, IM3, function, stability and start-up benches now first runs the deck for 10 us from power-on (uic) and writes its last point as .nodeset lines. Every operating point of the session is then found by Newton alone from that state (`optran 1 0 0 0 0 0`, so neither stepping nor the fallback runs), and the benches read each ngspice log for the fallback notes, as the supply and amp decks do in a post script. A run that falls back fails and names itself. At tt the wide bench fell from 47 s to 17 s, because the operating points no longer step.

**Stale decoder nodes after a code change.** The .nodeset holds the decoder's nodes at the settled code's levels, so a code far from it starts Newton at the wrong levels. At tt, sample 29 of the image bench found no operating point at CODE 8 after settling at CODE 7 (all four bits change), most likely through an internal node of a decoder gate that floats once the gate switches. Leaving the decoder's nodes out of the .nodeset instead made every operating point take 6 to 12 s of Newton iterations. A session that finds no operating point now settles again at its present code and repeats the analysis, which keeps the mismatch draw, and the benches print how often they settled.

**Preset case settled for minutes.** Settling from power-on with the four outputs held at VDD by sources took 7 minutes at tt, and the first-stage outputs of one amplifier flipped between 0.55 us and 1.9 us, because the cross-coupled pair latches once the outputs are held high. The preset seed now starts from the enabled state and pulls the outputs from VDD/3 to VDD in 0.3 us, and the state 0.3 us later seeds the preset operating point (24 s at ss_cold).

**Unpowered operating point at ss_cold.** The ramp cases of the start-up bench begin with VDD at 0 V while the bench drives the control pins and IBIAS, and that operating point failed at ss_cold even from a settled unpowered state, since several nodes are held only by leakage. Starting with uic left out the sample at t = 0 and began with an inrush through the unset internal nodes of the devices. Every node is now held by .ic through the initial operating point at the state that 10 us unpowered reach, which converges at ss_cold. At tt this moves the enable-after-ramp figure from 1.307 us (a true operating point) to 1.288 us.

**Negative margin after a second settling run.** The CI run of commit 6304d8c failed with a differential margin of -60.0 degrees at ff_cold (schematic), and `signoff sim signoff/foulex.toml stability --corner ff_cold` on the extraction read -62.5 degrees, for xs1's I amplifier at CODE 15 in both ranges, with a single unity crossing at 747 MHz. In both ranges the first AC run after the change to CODE 15 found no operating point, so the session settled again and repeated the run. The new ngspice process read the deck afresh, so the probe source that the bench had driven before the failed run had no AC drive, and the loop gain came from a run with no excitation. The settled session now records every source alter and sends them again after it settles, and a pytest holds that. The same bench then read 61.6 degrees at ff_cold (extraction), with the same loops listed.

**Every operating point took seconds on the extraction.** With the extracted amplifier the whole filter has 9,494 equations, and an operating point from the settled .nodeset took 4.4 s although Newton needed only 9 iterations (scratch runs of the stability bench's ff_cold deck, extraction, with ngspice's rusage): ngspice clears the row of each .nodeset node by looking up every node of the circuit, in each iteration that holds the nodesets, and 1,566 nodes were set. Half of them are the inner node that the kit's cap_cmim puts behind its 55 mOhm series resistor, which follows its plate anyway. Without them (743 nodes) Newton still takes 9 iterations and the operating point 2.6 s. Leaving out the rppd thermal nodes as well raised it to 13 iterations, so those stay. The seed itself now comes from one operating point with gmin and source stepping (21 s at tt) instead of 10 us from power-on (50 s), and falls back to the power-on run where stepping fails. At tt the stepped operating point lands within 3 uV of the power-on state on every output; the nodes that only capacitors hold read zero there, and the bank nodes, still settling after 10 us, 30 uV apart. The wide bench at tt took 96 s before these two changes and 78 s after, with the same figures.

**Transients at 0.25 ns.** The function and IM3 transients ran at a step of at most 0.25 ns, about 6,000 points, which took 12.5 minutes per corner on the extraction. At 1 ns the 13 MHz gain at tt read 6.045 dB against 6.053 dB, from 1,513 points in 3.3 minutes (scratch runs of the function transient on the extraction, from the wide bench's settled state). Most of that 0.008 dB came from the linear interpolation onto the DFT grid, which loses 0.06 % of a 13 MHz tone at 1 ns. A cubic spline loses 0.003 % there, and the numerical floor at 10 and 16 MHz stays 102 dB under the tone in both runs. The transients now step at most 1 ns and the DFT resamples with the spline. The start-up transients step at most 20 ns instead of 5 ns, since the settling figure is interpolated at the band entry.

**Power-on run latched at ss_hot with bcs passives.** A run of `make crossed` made while the sessions still seeded from power-on (its log was not kept) found no wide-range figure at ss_hot_rc_bcs (ss transistors, bcs rppd and MIM, 1.08 V, 125 C): the 10 us power-on run from zero, with VDD and EN already high at t = 0, ended with every output at 1.024 V and VCM at 0.54 V, and Newton found no operating point from there. That start, every node at zero under a full supply, is not one that the chip sees. The stepped operating point at that corner is the normal one (CODE 13, 0.68 dB of ripple), and the start-up bench, whose cases ramp the supply, was run there as well (doc/corners.md).

**Stepped seeds at mismatch samples.** The CI run of commit 6ab044d (stopped before it ended, see below) spent 5 to 6 minutes seeding each sample of the image bench: dynamic and true gmin stepping both failed at the mismatch draws, and source stepping then found the operating point. The corners took 33 to 79 s there. A mismatch sample now settles from power-on at once, as before.

**CI time on the extraction.** The same run took 117 to 275 s for each wide and narrow run and 459 to 534 s for each function run, about 1.7 times their time alone, because eight ngspice processes of 600 MB shared the machine's memory. At that pace the filter's sign-off would have taken about 45 minutes, so the run was stopped before im3, stability and start-up. Most of the cost is the extraction's 350 transistors per amplifier, one per drawn finger, against 45 devices in the schematic. Merging the parallel fingers of Magic's netlist into one device of ng fingers each, with their summed geometry, ran about eight times fewer devices but raised omega_t at tt from 419.7 to 444.7 MHz and the differential margin from 65.6 to 69.3 degrees (`signoff sim` of the amp bench at tt on Magic's netlist and on the merged one, a scratch configuration that was not kept), because the kit's model gives a lone finger more gate capacitance than one finger of a multi-finger device. That would have judged the layout on a kinder netlist than Magic's, so it was not used; the merge into devices with m of the note Identical fingers merged, below, keeps every finger's own geometry and reads the same figures. The benches are listed longest first, but signoff starts them in its own order (the next run began with function, im3, image, narrow and noise).

**No start-up at ss_hot with bcs passives.** At the crossed corner ss_hot_rc_bcs the start-up bench timed out, and its first case run by hand showed a common-mode oscillation of every output between 0.08 and 1.08 V with a period of about 50 ns, from 50 ns after EN to at least 2.7 us, with VCM swinging between 0.25 and 0.62 V (doc/corners.md). At this corner the bias currents are 1.5 times those at tt (37 uA of reference current) while the transistors are slow. The first guess was the shared VCM node, which the open bank segments load with about 90 pF through a 3.3 kOhm source.

Scratch runs of the enable-after-ramp case to 4 us at ss_hot_rc_bcs (fx_amp extracted, with its identical fingers merged, see below) found the cause elsewhere. With the VCM divider replaced by 100 Ohm ideal resistors, VCM stayed within 0.27 to 0.31 V, yet the outputs reached 1.0 V 80 ns after EN and kept cycling between 0.09 and 1.05 V to the end of that run at 3 us. In each cycle the outputs overshoot to the rail, the feedback resistors carry that common mode to the virtual grounds (0.87 to 1.08 V while the outputs are above 1.0 V), and the input pairs turn off with their tail at 1.073 to 1.081 V. The rescue pair, whose gate at 0.4 VDD should then steer the tail current into the first-stage outputs, was one 2 um finger, and X1 stayed between 0.06 and 0.41 V through that phase, too low for the second stage to pull the outputs down at once. VCM only followed. Widening the rescue pair to one 8 um finger, the width of the input pair's own fingers, ended the cycle in the wide range: from 2.4 us the outputs followed VCM as it settled (0.366 V against 0.355 V at 4 us), and doubling the injection mirror instead did the same from 2.2 us. At 4 um the case still cycled, between 0.07 and 1.07 V, to the end of its run at 4 us. The narrow-range case at CODE 15 (the start-up bench's fourth) still cycled with the 8 um finger and with two of them, between about 0.09 and 1.07 V every 34 to 40 ns to the end of the runs at 3.5 us; three fingers settled by 2.5 us after a few cycles, and four by 2.25 us. Commit 1275f3d drew four 8 um fingers a side. The start-up bench then passed at ss_hot_rc_bcs, but the CI run of commit 6da1879 (fresh clone, 20.6 minutes, green) read 1.4975 dB of wide-range ripple at ss_hot and a lower band edge of +7.98 % at ss_cold, against 1.5 dB and 8 %, because the trimmed codes' lower edges had risen: at ss_hot CODE 1 read +8.56 % and +1.18 % against +4.23 % and +1.27 % before. Scratch runs of the wide bench at ss_hot on the merged extraction separated the causes: with the four fingers' gates tied to VDD, so that only their capacitance stayed, CODE 1 read +4.67 %, and with the VCM divider change of the note below (Output common mode 20 mV low at ss_cold) undone nothing moved, so the rescue pair's leakage at the normal input level, from sixteen times the width, did it. The rescue pair is back at one 2 um finger. Instead the injection mirror of the CMFB is three times as wide on both sides, 1.05 um and 6.3 um, at the same 1:6, to make the mirror stronger in large signal without raising its ratio. Scratch runs at ss_hot_rc_bcs settled the wide case by 2.2 us and the narrow case by 2.3 us (doubling only the 2.1 um side, to 1:12, also worked), the wide bench at ss_hot read CODE 1 at +4.52 % and +1.26 % with 0.80 dB, and at ss_cold CODE 2 at +6.29 % with 0.86 dB (`signoff sim signoff/foulex.toml wide --corner ss_hot` and `--corner ss_cold`). It costs common-mode margin, most likely because the wider diode lowers the impedance of G10 against the lag network: the amp bench on the extraction read 58.0 degrees at tt and 53.7 degrees at ff_hot against 63.7 and 58.1 before, and the stability bench in place 55.1 degrees at ff_hot against 59.8 (`signoff sim signoff/foulex.toml stability --corner ff_hot`), above the 50 of the specification. The cell grew from 19,262 to 19,379 um2. `signoff sim benches/crossed.toml startup --corner ss_hot_rc_bcs` then gave the figures in doc/corners.md. The start-up case at that corner is kept as the startup row of benches/crossed.toml, which `make crossed` runs.

**Identical fingers merged for the filter's benches.** The extraction holds one transistor per drawn finger, 350 per amplifier, and every filter bench runs six. Of those 350, the fingers that share all four nets, width, length and the same drain and source areas are one device drawn many times, and there are 59 such groups (60 in the design as signed off, whose injection mirror is wider). foulex/fingers.py writes Magic's netlist, as `signoff extract` gives it, with each group as one device with m, which the kit's MOS subcircuit passes to PSP as mult; edge fingers keep their own lines, and every wire, capacitor and resistor stays as Magic wrote it. signoff/foulex.toml names the result as fx_amp's extracted netlist, so signoff compares it with the schematic and with Magic's wiring before it simulates it. On the same layout the wide bench at tt read code 7, 0.569051 dB, -1.46969 % and 0.274326 % on it against 0.569051 dB, -1.46969 % and 0.274325 % on Magic's netlist (`signoff sim signoff/foulex.toml wide --corner tt` against the CI run of 8cb16b4), and the amp bench at tt printed every figure to the same digits on both (scratch configuration, not kept). The wide bench took 25 s on it against 68 s on Magic's netlist, two scratch runs side by side, and one image sample 50 s alone. In a mismatch sample the kit divides the threshold and mobility sigma of a device by sqrt(m w l), which is the spread of m separate fingers' mean, but its 4 nm width and 2 nm length draws are not divided by m, so the merged netlist gives each group one length draw where the drawn fingers would average theirs. That part of the mismatch reads larger than on Magic's netlist, on the pessimistic side. The amplifier's own sign-off, signoff/fx_amp.toml, still simulates Magic's netlist as it stands.

**Output common mode 20 mV low at ss_cold in the narrow range.** The CI run of commit 1275f3d (fresh clone, 18.5 minutes) failed only on the start-up row at ss_cold: its narrow-range case settled, but at 20.2 mV under VDD/3, just past the 20 mV within which the bench accepts a final common mode as a started filter (the other cases there sat 15.1 to 16.8 mV under it). An operating point of that case's deck from the CI run (scratch run, fx_amp extracted) showed two halves: VCM itself sat 11.1 mV under VDD/3 (5.4 mV in the wide range at CODE 7), and the outputs 9.2 mV under VCM, the CMFB's offset at ss_cold (9.8 mV on the schematic amp bench of commit 1275f3d). The bank holds cause the first half: at CODE 15 in the narrow range every segment is closed, so each segment's 200 kOhm hold joins VCM to a virtual ground, and those sit at the outputs' common mode. The VCM divider's units are now 2.5 kOhm instead of 5 kOhm (1.7 kOhm source, 80 uA more at tt) with its enable switch doubled. The same operating point then read VCM 6.9 mV and the outputs 16.2 mV under VDD/3, and `signoff sim signoff/foulex.toml startup --corner ss_cold` gave 1.907 us with final common modes 13.0 to 16.2 mV under VDD/3 (2.620 us and no narrow figure in the failed run). The CMFB's own offset, balanced for the injection at tt, is left as it is.

**Noise bench minutes in its own parser.** In the CI run of commit 0795649 the noise bench at ss_hot took 7.5 minutes after its .noise run, which itself takes about 4 s on the extraction (a scratch run of the wide bench's tt deck): ngspice prints 43,630 noise vectors for the extracted filter, and the bench kept a name as a whole device by comparing it with every other name, about 2 x 10^9 comparisons. It now looks up the name's own prefixes at each underscore, which keeps the same names (tests/test_benches.py) in under a second.

**CI took 36.7 to 37 minutes with every block drawn.** Two causes, both outside the circuit, in the runs of 1359c93 and 3aecd8f. The build took 7.4 minutes of the second, because layout/drawing.py started KLayout once for each of the 76 PCells that the five cells use, and each start spends about 5 seconds loading the kit's PCell library before it makes a cell in well under one. The filter's benches then took 209 bench-minutes, and most of each operating point went into ngspice's default Sparse 1.3 solver: on the stability bench's tt deck from that CI run, an operating point of 5 Newton iterations took 3.9 s, and a 51-point AC sweep 0.9 s (scratch runs with ngspice's rusage). Each of the stability bench's 72 loop runs repeats the operating point, because ngspice solves it again before every AC sweep. Now one KLayout process per drawing script makes every PCell that the script asks for, and `make -j4 all` draws the three scripts side by side, which builds the five cells in 12 s with every polygon, reference and label identical to those of the CI run of 3aecd8f. The filter's configurations add ngspice's `klu` option, with which the same operating point took 1.3 s and the AC sweep 0.45 s. On that deck (every block extracted, CI run of 3aecd8f) the AC results of both solvers differ by at most 3.9e-5 relative, and the three amplifier outputs printed from both operating points by under 2 nV. `signoff sim signoff/foulex.toml stability --corner tt` on commit 9607b3f, every block extracted, read 64.7863 and 59.4082 degrees in 3.2 minutes, the start-up bench 1.57492 us and 2.5951 mV in 3.8 minutes, and two image samples 31.4925 and 31.5206 dB in 1.1 minutes, each the same to the digits that the CI run of 1359c93 recorded.

**The parallel build raced inside the kit's PCell library.** The first `.ci/run` of commit 7d2e359 stopped 10 s into `make -j4 all`: fx_amp's KLayout process found no cmim PCell, because the kit's PCell library, as it loads, writes each preprocessed module to a fixed name in the temporary folder (/tmp/bondpad_code_pre.py among them) and deletes it after importing it, and fx_bias's process, loading at the same moment, had deleted the file first. A build of the three scripts side by side had passed once before the commit, so the race is not seen every time. Each drawing script now gives its KLayout processes a folder of its own under build/pcells, as TMPDIR and for their scripts, and removes it when it ends. Three builds from an empty build/ with `make -j4 all` then passed, in 14 to 17 s, with the five cells identical to those of the CI run of 3aecd8f.

**ngspice runs no noise analysis under KLU, and KLU found no power-down operating point at ff_cold.** The `.ci/run` of commit 87e1cee, the first with the `klu` option, failed the filter's sign-off on three rows while every other row matched the run of 1359c93 to within 1e-5 relative (start-up at ff_hot 1.07506 against 1.07498 us). The noise and model benches stopped at their noise analyses with ngspice's "Noise simulation is not (yet) supported with 'option KLU'", at every corner. The modes bench at ff_cold found its power-down run's operating point neither by gmin and source stepping nor by Newton from the power-on state, where Sparse 1.3 had found it by stepping in the run of 1359c93; in power-down most bias nodes are held by off devices alone, and the failure was caught as an error, not a fallback. The noise bench, the model bench's amplifier deck and the modes bench's power-down deck now put `.option sparse` after the corner's header (foulex/trim.py, SPARSE). `signoff sim signoff/foulex.toml noise --corner tt`, every block extracted, then read 22.9247 nV/rtHz, the model bench at tt -0.11772 dB, and the modes bench at ff_cold 1.025 us and 0.0251197 uA, each equal to the run of 1359c93, on the tree of commit 87e1cee with this change. The `.ci/run` of commit eeccba4 was then green in 19.9 minutes, with every figure within 1e-5 relative of the run of 1359c93 (README, Time of the run).

## Mode changes

The modes bench (benches/modes.py) shows that CODE and RANGE can be changed while the filter carries a signal, and it reads the power-down current. It starts from the enabled operating point at CODE 0 in the wide range, found by Newton from a settled .nodeset, with a 5 MHz positive-frequency tone of 200 mVppd per channel on the four inputs through their 1 kOhm pins, rising from zero over its first period. It steps the four CODE pins together from 0 to 15 at 1.5 us and RANGE from 0 to 1 at 7.5 us, each pin through its 1 kOhm with a 1 ns edge, in one 13.5 us transient through the synthesised decoder. Each step's figure is the time until the tone's amplitude and phase on both differential outputs stay within 1 % and 1 degree of their values over the last 1 us before the next step, followed by a DFT over the one period that ends at each time, and until both output common modes stay within 20 mV of their final means (design review D7). The one-period window lags by up to 200 ns, so the figure reads that much long at most. A second run from the enabled operating point, with no tone, lowers EN at 0.5 us and reads the power-down current of the VDD and IBIAS pins together over 9 to 10 us after EN falls, with an ammeter in the supply of fx_bias, fx_ctrl and each slice (design review D2 and D6). The bench refuses a record that does not start within 1 mV of the operating point, and one in which the decoder outputs do not follow the pins.

At tt on the extractions of every analog block (`signoff sim signoff/foulex.toml modes --corner tt`, commit fd50b70), the tone settles 0.44 us after the CODE step and 1.58 us after the RANGE step, the common mode stays inside its band, and the power-down current is 54 nA (IBIAS pin 3.8 nA, fx_bias 21 nA, each slice 10 nA). The other corners are in the CI run that the README quotes.

**The tone's first sample was off the operating point.** The fixture's sine sources start at their peak, while the operating point takes their DC value, so the record began 22 mV away from the operating point on the I outputs and the start check refused it. The bench drives the inputs with sources whose amplitude rises from zero over the tone's first period.

### First version, with no signal

The first version of the bench applied no input, stepped CODE at 0.5 us, RANGE at 6.5 us and EN low at 12.5 us in one 32.5 us transient, took each step's figure as the time until every output common mode was within 20 mV of its final mean and every differential output within 20 mV of zero, and read the power-down current from 19 to 20 us after EN fell with IBIAS fed from its own source. The figures below come from `signoff sim signoff/foulex.toml modes --corner tt -j 2` on commit 7e7b844 and `--corner ss_cold,ss_hot,ff_cold,ff_hot` on commit 8c0c65e, which differ only in how the window means are computed and give the same figures on the tt and ff_hot records. fx_amp is the extraction with its fingers merged, and fx_capbank, fx_bias and the decoder's cells are schematics. No mismatch sample was run. Run times are wall-clock seconds from each run folder's file times on a shared machine, so they vary with its load.

| Corner | CODE step (us) | RANGE step (us) | Largest common-mode excursion, CODE and RANGE (mV) | Enabled supply (mA) | Power-down current (uA) | Run time (s) |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | 7.5, 10.1 | 10.30 | 35.9 | 47 |
| ss_cold | 0 | 0 | 7.5, 9.3 | 6.52 | 28.5 | 57 |
| ss_hot | 0 | 0 | 4.3, 6.1 | 11.25 | 43.9 | 53 |
| ff_cold | 0 | 0 | 10.3, 14.1 | 10.26 | 42.1 | 65 |
| ff_hot | 0 | 0 | 7.4, 11.0 | 16.28 | 184.7 | 55 |

**Both steps stay inside the band.** Every bank switch that closes injects its charge into both halves of an integrator alike, so each step moves the output common mode by 4 to 14 mV for about 0.2 us and the differential outputs by less than 30 uV. No output leaves the 20 mV band, and both figures are 0 at every corner. With the band narrowed to 1 mV, the same tt record settles 13 ns after the CODE step and 104 ns after the RANGE step (the record evaluated again, not a new run). The common mode ends 1 to 3 mV lower after each step, because the closed segments' 200 kOhm holds join VCM to the virtual grounds.

**Window means missed a sample at the window start.** The first run failed because the bench asked for a sample within 10 ns of each final window's start, while the transient steps 20 ns apart in the quiet parts of the record. The window mean now interpolates at both ends of the window (`measure.window_mean`).

**Power-down current still falling after 3 us.** The first transient ended 3 us after EN fell, and the supply current over its last two microseconds fell from 92 to 65 uA at tt. A scratch run of the same deck to 60 us at tt read 73 uA 2 us after EN fell, 39 uA at 11 us, 36 uA at 19 us and 33.4 uA at 59 us, as the outputs and bank nodes drift with every bias off. The EN-low segment is therefore 20 us long, so the figure at tt reads about 8 % above the value at 59 us, and the bench prints the mean of the microsecond before it as a check of the drift (36.0 uA at tt). Most of the floor is the 0.4 VDD divider of the rescue pair in each fx_amp (xrh1 and xrh2, 900 squares of rppd, about 5 uA per amplifier at tt), which EN does not switch. At ff_hot leakage adds the rest of its 185 uA.

**Noise sweep read the integrated plot.** The noise bench's coarse sweep (1 to 40 MHz, 10 points a decade, kept for the datasheet) first failed with no onoise_spectrum vector, because a swept .noise leaves the integrated noise as the current plot. The bench now steps back one plot before it writes the densities. The sweep adds under a second at tt, and the 13 MHz figure is measured as before.

## Control logic

**Unknown test ran the function test.** The testbench first chose its test with a `case` on the string from `+test=`, and Icarus 13 took the first branch for `+test=unknown` as well, so that run repeated the function test and passed. The testbench now compares the name with `if`, and benches/logic.py refuses a summary line whose test or design is not the one it asked for, or whose count of checks is short.

**OpenSTA's fanout count crashed.** `sta::max_fanout_violation_count` stopped openroad with signal 11 in OpenSTA's fanout check on the routed fx_ctrl. flow/report.tcl now captures `report_check_types -max_slew -max_capacitance -max_fanout` and counts its VIOLATED lines, and it fails if a section is missing.

## Model

**Reset at the closed state left Newton without a solution.** The model bench first read the netlist values with every segment closed by setting the range and code parameters and resetting the circuit. At ss_cold (fx_amp extracted) the operating point after that reset failed from the trimmed state's .nodeset, and the session settled again, which took longer than the rest of the bench. The bench now drives the range and code pins in place, as the trim search does. One or two settling runs still happen at tt, ss_cold and ff_cold, and every corner finishes in 30 to 58 s (`signoff sim signoff/foulex.toml model --corner CORNER`, commit 5bcb191).

**rppd resistance from the wrong operating-point value.** The kit's r3_cmc rppd prints both r_dc and r_ac, and at tt the 1377 ohm input resistor read 1370 and 1300 ohm. r_ac leaves out the two 35 ohm end resistances, which the small-signal circuit still contains, so the model takes r_dc.

**Indexed vectors in the amplifier deck.** The model's amplifier deck first ran one AC analysis at 13 and 20 MHz and indexed the result, and ngspice refused the index ("indexing a scalar") and echoed empty figures. The deck now runs one single-point AC analysis per frequency, and an empty figure fails the bench (tests/test_model.py).

**Upper band droops in the model.** At every corner the model's gain at +13 MHz was 0.14 to 0.16 dB under the transistors', but at 21.3 MHz it was 0.4 to 0.6 dB under them, and in the narrow range at ss_hot its upper edge read -22 % against -1.8 % on transistors. Two causes were found by taking the virtual-ground, first-stage and output phasors of all six amplifiers from a transistor AC sweep at the trimmed code (ss_hot and tt, both ranges). First, PSP's cdd is the intrinsic drain capacitance alone, about 1e-23 F on an open switch, so the model left out the switches' overlap and junction capacitance and the whole capacitance of a closed switch. The virtual ground carried 220 fF (wide) and 700 fF (narrow) more than the model at ss_hot, most of it the closed FN switch in the narrow range. Second, the amplifier's own phase in place was 1 to 3 degrees behind the voltage gain fitted on the block bench's load, and differed between positions. With the measured in-place gain put into the model and the switch capacitance added, the narrow upper edge at ss_hot came to -2.06 % against -1.82 %. The model now takes the switch capacitance as cdd + cgdol + cjd open and as the sum of both sides less the mutual terms closed, and it writes fx_amp as two transconductance stages fitted on two AC runs of the block deck, with each position's own load in the nodal equations. That left the lower wide edge 1.9 % (ss_hot) and 2.7 % (ss_cold) low, and the current balance showed 4.3 uS and about 19 fF per closed segment at ss_hot: the segment's 200 kOhm hold, which a closed switch puts on the virtual ground, and the hold's body capacitance. With the holds and the body capacitance of every rppd end in the model, every trimmed edge is within 0.4 % and every ripple within 0.02 dB of the transistors' at all five corners in both ranges (doc/model.md, commit faf7f06).

## Dual receiver

**Holds tied straight to VCM pulled path 1's common mode down.** fx_sum first tied each of path 2's four outputs to path 1's VCM through its own 80 um NMOS. When DUAL fell at tt in the mode bench (`signoff sim signoff/foulex.toml dual_modes --corner tt` on the circuit of commit e942517, every analog block extracted, and a 5 us deck of the same circuit with VCM and both paths' outputs recorded), VCM fell from 0.40 to 0.07 V and took about 1.5 us to return, and path 1's outputs fell with it. Path 2's output stages go on sinking current for about a microsecond while its bias decays, and the holds fed that current from VCM's 1.7 kOhm divider. Antenna 1's tone still settled in 0.46 us at tt, but path 1 ran far from its common mode. Each pair is now held by one 80 um switch across it, which keeps the difference at zero, and each pin is tied to VCM through 1 um of NMOS and 19 kOhm of rppd. In the same deck on the circuit of commit e2e083c, VCM now dips to 0.32 V for about 0.2 us, while path 2's own outputs fall to 0.07 V and recover in about 1 us.

**HOLD driver too weak for its load.** ABC mapped HOLD to sg13g2_nand2_1, whose limit is 0.3 pF, and HOLD then carried 0.53 pF of hold gates and wire. rtl/fx_pair.tcl changes that one cell to sg13g2_nand2_2 (0.6 pF) and stops if the mapped netlist no longer has exactly one nand2_1 on HOLD.

**EN1 as a bare wire.** Yosys wrote EN1 = EN as an assignment, while the SPICE writer put a buffer in, so the Verilog and SPICE netlists differed. Yosys's insbuf now puts sg13g2_buf_1 into the netlist itself.

**Liberty scan-cell pins overwrote the pin capacitances.** The test_cell groups of the scan flip-flops repeat their pins without a capacitance, and the load reader took the last one. It now reads pins at cell depth only.

**No noise under KLU in one session.** The first noise bench ran the whole trim on Sparse 1.3 because ngspice refuses a noise analysis under KLU, and it took 3.2 minutes at tt against 1.6 for the AC bench (`signoff sim` at tt on the circuit of commit e942517, every analog block extracted). Sending `option sparse` and `reset` in the KLU session did not change the solver (ngspice still refused the noise analysis). The noise bench now trims under KLU, and a second session on Sparse 1.3 starts from the first one's settled state at the trimmed code and runs only the combiner's gain and the noise analyses.

**Crosstalk has no figure without mismatch.** With no mismatch draw the two paths' I and Q are symmetric, and the crosstalk figure read -163 dB at tt (`signoff sim signoff/foulex.toml dual_ac --corner tt` on the circuit of commit e942517, every analog block extracted), a figure of rounding alone. The AC bench prints crosstalk only for mismatch samples, where dual_crosstalk is judged.

**CI past its aim with the dual benches.** The first `.ci/run` with the dual receiver, on a fresh clone of commit 1284408, was green but took 32.5 minutes: 25.6 for the filter's benches and 6.3 for its three faults. signoff starts the benches in the order of the rows that they serve, the locked rows first, and the dual rows stood last, so dual_modes (5.5 minutes) started 20 minutes into the run. The dual fault also ran dual_ac's noise session and datasheet sweeps at every corner, two runs at a time. The project's rows now list dual_modes, dual_supply, dual_gain, dual_im3, modes_settle and the dual mismatch samples first, the noise has its own bench (dual_noise, with its own trim), the datasheet sweeps moved to dual_tones, and the mismatch samples skip path 2's sweep, whose rows are held at the corners only. The run on commit 4b0e6a2 took 25.5 minutes, 20.6 for the benches and 3.8 for the faults.
