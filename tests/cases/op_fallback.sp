Unbiased coupling node for the operating-point log test
* A 1 nA leakage flows into a coupling capacitor whose far node has no DC path,
* so gmin and source stepping fail and ngspice falls back to a transient operating point.
vin in 0 dc 0.4
cc in x 1p
ileak 0 x 1n

.control
op
print v(x)
.endc

.end
