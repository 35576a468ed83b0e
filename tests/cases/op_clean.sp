Biased coupling node for the operating-point log test
* The same node with a 1 GOhm bias resistor and a diode. The first operating
* point converges at once, and the second is found by source stepping alone.
vin in 0 dc 0.4
cc in x 1p
ileak 0 x 1n
rb x 0 1g
d1 x 0 dleak
.model dleak d is=1e-15

.control
op
print v(x)
optran 0 0 1 100n 10u 0
op
print v(x)
.endc

.end
