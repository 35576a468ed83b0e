RC network for the settling run
* The divider settles at once to 0.6 V, and the RC node charges to 1.2 V with a 2 us time constant.
vdd vdd 0 dc 1.2
r1 vdd mid 1k
r2 mid 0 1k
c1 mid 0 1p
r3 vdd slow 2k
c3 slow 0 1n
.end
