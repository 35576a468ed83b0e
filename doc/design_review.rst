Design review findings
======================

The plan was reviewed before any circuit was designed, and a second reading of the plan added cases S1 to S3. The first working circuit was reviewed again before corners and layout, which gave C1 to C7, and the finished filter with the plan for the drawn core was reviewed a third time, which gave D2, D3 and D6 to D8, and D1, D4 and D5 for the dual-antenna receiver. Each row gives the failing case, its severity, the fix, and the test or run that covers it. The tests are in ``tests/`` and the runs are benches of ``signoff/foulex.toml`` unless a row names another configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold the code with the least edge error put 21.3 MHz outside the passband and cost 0.68 dB of ripple.
     - serious
     - Trim picks the least ripple among codes with both edges within 5 %. Design ripple lowered to 0.6 dB. The window rule was later replaced under C1.
     - ``test_trim_refuses_the_r1_code``, ``test_trim_prefers_least_ripple``, ``test_trim_both_orders``; wide bench at ss_cold
   * - R2
     - A fixed C_a could not follow an amplifier bandwidth set by a constant bias current.
     - serious
     - Amplifier currents come from a constant-gm reference on rppd, and C_c, C_a and C_p are MIM.
     - no_branch bench beside the wide bench at every corner
   * - R3
     - Start-up and function records ended before start-up finished.
     - serious
     - Start-up runs to 8 us with final values from the last 1 us. Function and IM3 start from the enabled operating point.
     - ``test_settling_of_exponential``, ``test_settling_never``, ``test_settling_truncated``; startup bench
   * - R4
     - A VDD divider could not hold the input common mode at a fixed 0.40 V.
     - moderate
     - VCM is VDD/3 by design and the bench follows the same ratio.
     - im3 bench at ss_cold; startup bench checks every output common mode
   * - R5
     - Output density over quadrature gain reads sqrt(2) low.
     - serious
     - The figure is sqrt(2) times that ratio, the per-channel density.
     - ``test_noise_per_channel``, ``test_noise_of_one_channel``
   * - R6
     - The noise budget understated the inner slices and the hot corner.
     - serious
     - Impedance halved to 2.5 kOhm per pin, first stage given 0.45 mA.
     - noise bench at every corner, which prints its largest contributors
   * - R7
     - Picking the lower of the I and Q image figures broke the swap test.
     - moderate
     - The figure is the one nearer zero, with its sign.
     - ``test_image_swapped_i_and_q``, ``test_image_nearer_zero``
   * - R8
     - The trim range had no room for the amplifiers' frequency shift.
     - moderate
     - Nominal C defined with the amplifiers in place at tt, array spans 0.76 to 1.30.
     - wide and narrow benches at ss_hot and ff_cold print the chosen code
   * - R9
     - The CPU time did not fit the CI aim.
     - moderate
     - Transients start from the operating point, start-up takes coarse steps, long sweeps are make targets.
     - CI run time
   * - S1
     - A filter that never starts, or whose outputs latch at VDD, passed the start-up row with a figure near zero.
     - serious
     - The start-up figure exists only if every final output common mode is within 20 mV of VDD/3 and the final supply current is within 5 % of the enabled operating point's.
     - ``test_settling_stuck_at_supply``, ``test_settling_never_started``; startup bench
   * - S2
     - A probe at the amplifier outputs left the CMFB loop closed, so the common-mode margin was not measured.
     - serious
     - The sensed common mode leaves fx_amp at CMS and returns at CMR, joined in fx_slice, and the common-mode probe is placed there.
     - stability bench
   * - S3
     - With all outputs at VDD the input pairs and second stages are off, a second stable state.
     - serious
     - The CMFB pulls the first-stage outputs up through a path that bypasses the input pair. At the crossed corner ss_hot_rc_bcs the whole filter kept a common-mode cycle after EN with the input pairs cut off, so that injection mirror is three times its first size at the same ratio (doc/design_notes.md).
     - startup bench cases with enable high through the supply ramp and with the outputs preset to VDD; the start-up bench at the crossed corners, run by ``make crossed`` outside CI (doc/corners.md)
   * - C1
     - The band was narrow at every corner. At ss_hot the +-5 % window refused CODE 1 (0.86 dB, edges +5.17 % and -0.12 %) and took CODE 2 at 1.86 dB.
     - serious
     - In-place DC gain raised (cascoded first-stage loads), prototype ripple bandwidth widened 1.25 %, bank centred at tt, and the trim takes the least max(ripple / 1.5 dB, abs(edge) / 8 %).
     - ``test_trim_takes_the_ss_hot_code``, ``test_search_takes_the_ss_hot_code``, ``test_trim_refuses_the_r1_code``, ``test_trim_score``; wide and narrow benches at every corner; ``make ca-sweep``
   * - C2
     - The differential margin on the schematic left 3 degrees for extraction, against 7 in the plan.
     - serious
     - The amp bench carries the last slice's loads, the nulling resistor sits on that output pole, and the CMFB injection mirror and lag were retuned. C_a was swept again for the new amplifier.
     - stability bench at every corner, on the extraction of fx_amp; amp bench of ``signoff/fx_amp.toml``; ``make ca-sweep``
   * - C3
     - Image rejection sat 1.3 dB under the ideal prototype, with a worst of 30.81 dB over 30 samples.
     - moderate
     - The cause is the compensation branch (image rejection falls about 0.16 dB for each 1 % of C_a). C_a is set where the slow corners keep their ripple, and no lower.
     - image bench, 30 samples at tt, on the extraction; ``make ca-sweep``
   * - C4
     - Failed operating points silently became transient ones, and the outputs-at-VDD start-up case began at VCM.
     - serious
     - Every session and deck fails on a transient operating point and names its run. Operating points start from a solved state as .nodeset (one operating point with gmin and source stepping, or 10 us from power-on where stepping fails) and are solved by Newton alone. A session that settles again repeats its source alters before it repeats the run. The preset case checks that its record starts within 50 mV of VDD.
     - ``test_fallback_log_fails_and_names_the_run``, ``test_clean_log_passes``, ``test_session_refuses_a_transient_operating_point``, ``test_preset_start_at_vdd``, ``test_preset_start_away_from_vdd``, ``test_seed_takes_the_stepped_operating_point``, ``test_seed_settles_from_power_on_when_stepping_fails``, ``test_settled_session_keeps_its_alters``; every bench at every corner and sample
   * - C5
     - Start-up was shown at one code in the wide range only.
     - moderate
     - An enable-after-ramp case in the narrow range at CODE 15 is added.
     - startup bench at every corner
   * - C6
     - No bench shows a range or code change while the filter runs.
     - moderate
     - The modes bench steps CODE from 0 to 15 and then RANGE from 0 to 1 in one transient while the filter is enabled, through the synthesised decoder's gate netlist, and prints the time until every output common mode and differential output is back within 20 mV. The project's row ``modes_settle`` holds it to the start-up row's 5 us. Each switch closes on both halves of an integrator alike, so the steps move the output common mode by 4 to 14 mV and no output leaves the band (doc/design_notes.md, Mode changes).
     - modes bench at every corner, row ``modes_settle``; ``test_window_mean_of_exponential``, ``test_window_mean_weights_by_time``, ``test_window_mean_truncated``
   * - C7
     - The bench without the compensation branch never ran in CI.
     - moderate
     - A stretch row of the project's configuration, ``ripple_no_branch``, prints it beside the wide bench at every corner.
     - sign-off table of every CI run
   * - D1
     - The dual noise row read sqrt(2) times the summed I pin's density over the quadrature gain, which counts path 2's noise at -13 MHz at full density and R_P/2 at a tenth of its value, so it would read 33.6 nV/rtHz at tt and 39.1 at ss_hot against 30 while antenna 1's receiver sees 27.6.
     - serious
     - The dual noise is read through a noiseless quadrature combiner on the summed pins (benches/combiner.sp: an RC low-pass on I and an RC high-pass on Q with noiseless resistors, 90 degrees apart, equal at 13 MHz), and sqrt(2) times its density is referred to the input through the combiner's own gain for antenna 1's quadrature source. The noise bench prints the I pin's reading beside it.
     - dual_noise bench at every corner, row ``dual_noise``; ``test_combined_noise``, ``test_combiner_on_quadrature_tones``, ``test_combiner_reads_the_resistor``, ``test_combiner_refuses_noise_at_minus_13``
   * - D2
     - Power-down grounded IBIAS through xmse, so the bias source's 10 uA flowed to VSS, and the modes bench fed IBIAS from a supply of its own and left that current out.
     - serious
     - xmse is removed and the start-up device has an EN-gated NMOS in series, so IBIAS is open in power-down. The fixture feeds IBIAS from a PMOS mirror on a copy of VDD through an ammeter, and the modes bench counts the VDD and IBIAS pins together and prints each block's share.
     - modes bench at every corner, rows ``powerdown_current`` (tt) and ``powerdown_current_corners`` (stretch); ``powerdown_bias`` of ``signoff/fx_bias.toml``
   * - D3
     - Nothing would see the trim lose its code in hand once the banks were drawn, and a DNL row of the banks could not fail.
     - serious
     - The banks are drawn as three cells, each with the locked row ``bank_capacitance`` on its extraction (CODE 0 and 15 of both ranges, within 1 %), and every filter bench simulates their extractions. The project's rows ``trim_code_margin_wide`` and ``trim_code_margin_narrow`` hold the trimmed code between 1 and 14, and the wide and narrow benches print the chosen code's neighbours' scores. ``bank_capacitance`` reads +1.14 % and stands in ``signoff/pending`` (doc/design_notes.md, Capacitor banks).
     - bank bench of ``signoff/fx_capbank.toml`` at tt; wide and narrow benches at every corner
   * - D4
     - The dual transients, at every corner, would have taken the filter's sign-off past the 30-minute CI aim.
     - moderate
     - The dual transients (gain, IM3, modes and supply) run at tt in CI. ``make dual-corners`` runs them at the other four corners and records every result, misses too, in doc/dual.md. The noise bench trims on KLU and runs the noise analysis in a second session on Sparse 1.3.
     - CI run time in the README; ``make dual-corners`` (doc/dual.md); ``test_dual_corners_report_lists_every_row``, ``test_dual_corners_report_keeps_misses_and_failed_runs``
   * - D5
     - With separate enables, EN1 low and EN2 high left path 2 running with path 1's outputs held by nothing, and foulex had no VCM pin for the holds.
     - moderate
     - Pins EN and DUAL, decoded by fx_pair (EN1 = EN, EN2 = EN and DUAL, HOLD = not EN2) in the same logic bench and flow as fx_ctrl, and foulex brings fx_bias's VCM out as a pin. fx_sum holds path 2's outputs with a switch across each pair and weak ties to path 1's VCM, because holds tied straight to VCM pulled it to 0.07 V when DUAL fell (doc/design_notes.md, Dual receiver).
     - logic bench (fx_pair's function and enable-low tests on the RTL and the gate netlist), rows ``logic_bench``, ``logic_unknowns``, ``pair_flow_violations``, ``pair_slack_slow``, ``pair_slack_fast``; dual_modes bench at tt, rows ``dual_modes`` and ``dual_supply``, which also checks EN1, EN2 and HOLD at the end of each mode
   * - D6
     - Power-down left 36 uA at tt and 185 uA at ff_hot, most of it the rescue dividers, which EN did not switch, and the rest with bias nodes floating.
     - serious
     - Each rescue divider has a PMOS on top gated by IREF, which fx_bias holds at VDD in power-down, and its top node pulls VBP2 and G10 to VDD. fx_bias pulls PG and every IREF pin to VDD and NG and VCM to VSS.
     - modes bench at every corner, row ``powerdown_current``; ``powerdown_amp`` of ``signoff/fx_amp.toml``
   * - D7
     - The modes bench applied no input, so its differential outputs never moved and its figure was 0 at every corner.
     - serious
     - A 5 MHz positive-frequency tone of 200 mVppd per channel runs through the CODE and RANGE steps, and each step's figure is the time until the tone's amplitude and phase stay within 1 % and 1 degree of their final values, with the common-mode check kept.
     - modes bench at every corner, row ``modes_settle``; ``test_tone_settling_of_exponential_envelope``, ``test_tone_settling_of_phase``, ``test_tone_settling_ignores_an_image``, ``test_tone_settling_unequal_i_and_q_both_orders``, ``test_tone_settling_never``, ``test_tone_settling_record_cut_short``, ``test_tone_settling_refuses_bad_records``
   * - D8
     - The narrow start-up case settled 16 mV under VDD/3 at ss_cold, 4 mV inside the start-up row's band, because the CMFB's offset was balanced at tt only.
     - moderate
     - The CMFB's injection mirror is 1:18 and a bleed from IREF keeps its cascode at the current of its level shifter, which centres the offset over corners. The startup bench prints every output common mode against VDD/3 and its worst as ``cm_offset_mv``.
     - startup bench at every corner, project's stretch row ``output_common_mode`` (aim 8 mV)
   * - D9
     - A code held from 27 C and 1.2 V misses the wide lower edge at ss_cold.
     - moderate
     - The datasheet says to choose it where the filter runs, again when temperature or supply move.
     - none; benches trim per corner
