* fx_sum passive summer of the dual receiver

.subckt fx_sum VDD VSS HOLD VCM A_IP A_IN A_QP A_QN B_IP B_IN B_QP B_QN OUTIP OUTIN OUTQP OUTQN

* Summing resistors R_P, 2.00 kOhm at tt. R_P/2 with the 1 pF ADC pin puts the pole near 160 MHz,
* 0.03 dB at 13 MHz, and 2 R_P keeps each path's 16 ohm output from loading the other by more than 0.4 %.
* Each is 30 um2 of rppd, so that a pair matches to about 0.4 % (one sigma of the kit's mismatch).
xrpaip A_IP OUTIP VSS rppd w=2u l=15.2u
xrpain A_IN OUTIN VSS rppd w=2u l=15.2u
xrpaqp A_QP OUTQP VSS rppd w=2u l=15.2u
xrpaqn A_QN OUTQN VSS rppd w=2u l=15.2u
xrpbip B_IP OUTIP VSS rppd w=2u l=15.2u
xrpbin B_IN OUTIN VSS rppd w=2u l=15.2u
xrpbqp B_QP OUTQP VSS rppd w=2u l=15.2u
xrpbqn B_QN OUTQN VSS rppd w=2u l=15.2u

* Holds on path 2's outputs, closed while path 2 is off. A switch across each pair holds its difference at
* zero, and a weak tie on each pin holds its common mode at path 1's VCM. Tied straight to VCM, the pins
* pulled VCM down to 0.07 V when DUAL fell, because path 2's output stages go on sinking current for about
* a microsecond as its bias decays, and path 1's common mode fell with it.
* 80 um across a pair leaves 10 ohm on each side at tt and 23 ohm at ss_cold (VCM 0.36 V, gate at
* 1.08 V), near the 16 ohm of a running path, so path 1's gain at the summed pins moves by under 0.5 %
* between the single and dual modes.
xmhi B_IP HOLD B_IN VSS sg13_lv_nmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xmhq B_QP HOLD B_QN VSS sg13_lv_nmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* Common-mode ties, 21.6 kOhm at tt, so that a sinking output draws at most 20 uA from VCM (34 mV across
* its 1.7 kOhm source)
xmtip B_IP HOLD TIP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrtip TIP VCM VSS rppd w=0.5u l=38u
xmtin B_IN HOLD TIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrtin TIN VCM VSS rppd w=0.5u l=38u
xmtqp B_QP HOLD TQP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrtqp TQP VCM VSS rppd w=0.5u l=38u
xmtqn B_QN HOLD TQN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrtqn TQN VCM VSS rppd w=0.5u l=38u

* Estimated wiring until the summer is drawn: 300 um from each path's output pin and 100 um to each
* summed pin, at 0.173 fF/um
xcwaip A_IP VSS cparasitic c=52f
xcwain A_IN VSS cparasitic c=52f
xcwaqp A_QP VSS cparasitic c=52f
xcwaqn A_QN VSS cparasitic c=52f
xcwbip B_IP VSS cparasitic c=52f
xcwbin B_IN VSS cparasitic c=52f
xcwbqp B_QP VSS cparasitic c=52f
xcwbqn B_QN VSS cparasitic c=52f
xcwoip OUTIP VSS cparasitic c=17f
xcwoin OUTIN VSS cparasitic c=17f
xcwoqp OUTQP VSS cparasitic c=17f
xcwoqn OUTQN VSS cparasitic c=17f

.ends fx_sum
