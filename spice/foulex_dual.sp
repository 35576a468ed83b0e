* foulex_dual two-antenna receiver on one ADC pair

.subckt foulex_dual VDD VSS IBIAS1 IBIAS2 EN DUAL RANGE CODE3 CODE2 CODE1 CODE0
+ IN1IP IN1IN IN1QP IN1QN IN2IP IN2IN IN2QP IN2QN OUTIP OUTIN OUTQP OUTQN

* Path enables and the hold of path 2's outputs
xpair VDD VSS EN DUAL EN1 EN2 HOLD fx_pair

* Path 1, antenna 1 at +13 MHz
xp1 VDD VSS IBIAS1 EN1 RANGE CODE3 CODE2 CODE1 CODE0 IN1IP IN1IN IN1QP IN1QN
+ AIP AIN AQP AQN VCM1 foulex

* Path 2, antenna 2 at -13 MHz. I and Q are exchanged at its inputs and exchanged back at its outputs,
* which turns the positive-frequency filter into the negative-frequency one.
xp2 VDD VSS IBIAS2 EN2 RANGE CODE3 CODE2 CODE1 CODE0 IN2QP IN2QN IN2IP IN2IN
+ BQP BQN BIP BIN VCM2 foulex

* Summed pins, path 2 held at path 1's common mode while it is off
xsum VDD VSS HOLD VCM1 AIP AIN AQP AQN BIP BIN BQP BQN OUTIP OUTIN OUTQP OUTQN fx_sum

.ends foulex_dual
