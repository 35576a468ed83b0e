* foulex complex band-pass filter

.subckt foulex VDD VSS IBIAS EN RANGE CODE3 CODE2 CODE1 CODE0 INIP ININ INQP INQN
+ OUTIP OUTIN OUTQP OUTQN

* Bias and switch decoder
xbias VDD VSS IBIAS EN IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 VCM fx_bias
xctrl VDD VSS EN RANGE CODE3 CODE2 CODE1 CODE0 TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN fx_ctrl

* Integrator pairs
* Bank values are the synthesis values for omega_t = 2 pi 300 MHz in place at tt, with the ripple bandwidth
* widened 1.25 % and the band centred on the nominal code at tt. C_a is 2.05 times the one-pole value
* because the virtual-ground capacitance adds excess phase. The forward resistor of xs1 is the on-chip input
* resistor, trimmed to 1377 ohm for 6 dB of passband gain.
xs1 VDD VSS VCM IREF1 IREF2 TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN
+ INIP ININ INQP INQN G1IP G1IN G1QP G1QN Y1IP Y1IN Y1QP Y1QN
+ fx_slice c=2.738p cextra=1.070p lfwd=5.06u l0=14.57u ca=236.6f cp=493.6f
xs2 VDD VSS VCM IREF3 IREF4 TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN
+ Y1IP Y1IN Y1QP Y1QN G2IP G2IN G2QP G2QN Y2IP Y2IN Y2QP Y2QN
+ fx_slice c=1.835p cextra=0.381p lfwd=38.63u l0=23.11u ca=150.3f cp=100.0f
xs3 VDD VSS VCM IREF5 IREF6 TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN
+ Y2IP Y2IN Y2QP Y2QN G3IP G3IN G3QP G3QN OUTIP OUTIN OUTQP OUTQN
+ fx_slice c=2.949p cextra=0.410p lfwd=38.63u l0=14.57u ca=236.6f cp=157.4f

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
