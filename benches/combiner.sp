* Quadrature combiner

* A bench instrument on the differential outputs (ip in qp qn), not part of the IP.
* Its output out is single ended to ground, and fc=3.25meg suits the narrow range.
* The low-pass on I and the high-pass on Q differ by 90 degrees at every frequency
* but have equal gain only at fc, so a -f tone cancels at fc alone. Read it there.
.subckt combiner ip in qp qn out fc=13meg
.param rsection=1k csection={1/(2*3.141592653589793*fc*rsection)}

* sense without loading the outputs
esensei di 0 ip in 1
esenseq dq 0 qp qn 1

* low-pass on I
rlow di li {rsection} noisy=0
clow li 0 {csection}

* high-pass on Q
chigh dq hq {csection}
rhigh hq 0 {rsection} noisy=0

* sum
esumi out mid li 0 1
esumq mid 0 hq 0 1
.ends combiner
