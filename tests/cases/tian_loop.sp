Tian probe on an ideal two-pole loop
* An inverting VCVS with a 1 kHz pole drives a second RC pole that is loaded
* by the feedback resistor at the break point. The loop is broken at x-y.
.param gain=1000 vac=1 iac=0

* amplifier and first pole
e1 n1 0 0 x {gain}
r1 n1 n2 1k noisy=0
c1 n2 0 159.155n
e2 n3 0 n2 0 1

* second pole and load
r2 n3 y 1k noisy=0
c2 y 0 636.62p
rfb x 0 1k noisy=0

* probe
vprobe y x dc 0 ac {vac}
iprobe 0 x dc 0 ac {iac}

.control
ac dec 100 10 100meg
let va1 = v(x)
let ib1 = -i(vprobe)
wrdata voltage_run.txt va1 ib1
alterparam vac=0
alterparam iac=1
reset
ac dec 100 10 100meg
let va2 = v(x)
let ib2 = -i(vprobe)
wrdata current_run.txt va2 ib2
.endc

.end
