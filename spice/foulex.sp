* foulex complex band-pass filter

.subckt foulex VDD VSS IBIAS EN RANGE CODE3 CODE2 CODE1 CODE0 INIP ININ INQP INQN
+ OUTIP OUTIN OUTQP OUTQN VCM

* Bias and switch decoder
xbias VDD VSS IBIAS EN IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 VCM fx_bias
xctrl VDD VSS EN RANGE CODE3 CODE2 CODE1 CODE0 TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN fx_ctrl

* Integrator pairs
* C_a is 2.132 times the one-pole value because the virtual-ground capacitance adds excess phase. The
* forward resistor of xs1 is the on-chip input resistor, trimmed to 1377 ohm for 6 dB of passband gain.
xs1 VDD VSS VCM IREF1 IREF2 INIP ININ INQP INQN G1IP G1IN G1QP G1QN Y1IP Y1IN Y1QP Y1QN
+ fx_slice lfwd=5.06u l0=14.57u ca=246.1f cp=493.6f
xs2 VDD VSS VCM IREF3 IREF4 Y1IP Y1IN Y1QP Y1QN G2IP G2IN G2QP G2QN Y2IP Y2IN Y2QP Y2QN
+ fx_slice lfwd=38.63u l0=23.11u ca=156.3f cp=100.0f
xs3 VDD VSS VCM IREF5 IREF6 Y2IP Y2IN Y2QP Y2QN G3IP G3IN G3QP G3QN OUTIP OUTIN OUTQP OUTQN
+ fx_slice lfwd=38.63u l0=14.57u ca=246.1f cp=157.4f

* Integrating capacitor banks, each from a virtual ground to the opposite output. Their values are the
* synthesis values for omega_t = 2 pi 300 MHz in place at tt, with the ripple bandwidth widened 1.25 %
* and the band centred on the nominal code at tt, drawn as one cell for each slice.
xb1ip G1IP Y1IN TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN VCM VSS fx_capbank1
xb1in G1IN Y1IP TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN VCM VSS fx_capbank1
xb1qp G1QP Y1QN TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN VCM VSS fx_capbank1
xb1qn G1QN Y1QP TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN VCM VSS fx_capbank1
xb2ip G2IP Y2IN TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN VCM VSS fx_capbank2
xb2in G2IN Y2IP TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN VCM VSS fx_capbank2
xb2qp G2QP Y2QN TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN VCM VSS fx_capbank2
xb2qn G2QN Y2QP TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN VCM VSS fx_capbank2
xb3ip G3IP OUTIN TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN VCM VSS fx_capbank3
xb3in G3IN OUTIP TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN VCM VSS fx_capbank3
xb3qp G3QP OUTQN TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN VCM VSS fx_capbank3
xb3qn G3QN OUTQP TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN VCM VSS fx_capbank3

* Loss of I1, crossed, 10 kOhm
xrl1ip Y1IN G1IP VSS rppd w=1u l=38.63u
xrl1in Y1IP G1IN VSS rppd w=1u l=38.63u
xrl1qp Y1QN G1QP VSS rppd w=1u l=38.63u
xrl1qn Y1QP G1QN VSS rppd w=1u l=38.63u

* I2 output back into I1, crossed, 10 kOhm
xrb21ip Y2IN G1IP VSS rppd w=1u l=38.63u
xrb21in Y2IP G1IN VSS rppd w=1u l=38.63u
xrb21qp Y2QN G1QP VSS rppd w=1u l=38.63u
xrb21qn Y2QP G1QN VSS rppd w=1u l=38.63u

* I3 output back into I2, crossed, 10 kOhm
xrb32ip OUTIN G2IP VSS rppd w=1u l=38.63u
xrb32in OUTIP G2IN VSS rppd w=1u l=38.63u
xrb32qp OUTQN G2QP VSS rppd w=1u l=38.63u
xrb32qn OUTQP G2QN VSS rppd w=1u l=38.63u

* Loss of I3, crossed, 10 kOhm
xrl3ip OUTIN G3IP VSS rppd w=1u l=38.63u
xrl3in OUTIP G3IN VSS rppd w=1u l=38.63u
xrl3qp OUTQN G3QP VSS rppd w=1u l=38.63u
xrl3qn OUTQP G3QN VSS rppd w=1u l=38.63u

.ends foulex
