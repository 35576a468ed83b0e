* Foulex dual receiver bench fixture

.param en=1 dual=1 rng=0 c0=1 c1=1 c2=1 c3=0
.param side=1 ain=1 amp1=0 freq1=13meg amp2=0 freq2=14meg
.param side2=-1 ain2=0 amp3=0 freq3=13meg
.param vcm={vdd/3}

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0

* one IBIAS per path from a PMOS mirror on a copy of VDD, so that each source stops at its compliance
* when its path is off, and i(vdd), i(vibias1) and i(vibias2) are the pins' currents
ebias vbias 0 vdd 0 1
iref nref 0 dc 10u
xmref nref nref vbias vbias sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmout1 nmirror1 nref vbias vbias sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vibias1 nmirror1 ibias1 0
xmout2 nmirror2 nref vbias vbias sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vibias2 nmirror2 ibias2 0

* control pins through 1 kOhm
ven ens 0 {vdd*en}
ren ens en 1k
vdual duals 0 {vdd*dual}
rdual duals dual 1k
vrange ranges 0 {vdd*rng}
rrange ranges range 1k
vcode3 code3s 0 {vdd*c3}
rcode3 code3s code3 1k
vcode2 code2s 0 {vdd*c2}
rcode2 code2s code2 1k
vcode1 code1s 0 {vdd*c1}
rcode1 code1s code1 1k
vcode0 code0s 0 {vdd*c0}
rcode0 code0s code0 1k

* antenna 1, quadrature source with 1 kOhm per pin and two tones
* Q lags I by 90 degrees for side = 1 (a positive frequency) and leads it for side = -1.
vip1 sip1 0 dc {vcm} ac {ain/2} 0 sin({vcm} {amp1/2} {freq1} 0 0 90)
vip2 sip sip1 dc 0 sin(0 {amp2/2} {freq2} 0 0 90)
rip sip in1ip 1k noisy=0
vin1 sin1 0 dc {vcm} ac {ain/2} 180 sin({vcm} {amp1/2} {freq1} 0 0 270)
vin2 sin sin1 dc 0 sin(0 {amp2/2} {freq2} 0 0 270)
rin sin in1in 1k noisy=0
vqp1 sqp1 0 dc {vcm} ac {ain/2} {-90*side} sin({vcm} {amp1/2} {freq1} 0 0 {90-90*side})
vqp2 sqp sqp1 dc 0 sin(0 {amp2/2} {freq2} 0 0 {90-90*side})
rqp sqp in1qp 1k noisy=0
vqn1 sqn1 0 dc {vcm} ac {ain/2} {180-90*side} sin({vcm} {amp1/2} {freq1} 0 0 {270-90*side})
vqn2 sqn sqn1 dc 0 sin(0 {amp2/2} {freq2} 0 0 {270-90*side})
rqn sqn in1qn 1k noisy=0

* antenna 2, one tone, at -13 MHz for side2 = -1 (Q leading I)
vbip sbip 0 dc {vcm} ac {ain2/2} 0 sin({vcm} {amp3/2} {freq3} 0 0 90)
rbip sbip in2ip 1k noisy=0
vbin sbin 0 dc {vcm} ac {ain2/2} 180 sin({vcm} {amp3/2} {freq3} 0 0 270)
rbin sbin in2in 1k noisy=0
vbqp sbqp 0 dc {vcm} ac {ain2/2} {-90*side2} sin({vcm} {amp3/2} {freq3} 0 0 {90-90*side2})
rbqp sbqp in2qp 1k noisy=0
vbqn sbqn 0 dc {vcm} ac {ain2/2} {180-90*side2} sin({vcm} {amp3/2} {freq3} 0 0 {270-90*side2})
rbqn sbqn in2qn 1k noisy=0

* receiver and its ADC loads
xdut vdd vss ibias1 ibias2 en dual range code3 code2 code1 code0 in1ip in1in in1qp in1qn in2ip in2in in2qp in2qn
+ outip outin outqp outqn foulex_dual
cloadip outip 0 1p
cloadin outin 0 1p
cloadqp outqp 0 1p
cloadqn outqn 0 1p
