fx_amp open loop and noise for the filter model
* One amplifier from fx_bias, open loop into the in-place load of the amp bench's amplifier A, held at
* zero differential output by a slow DC servo. The load resistors are noiseless, so .noise reads the
* amplifier alone. The load is repeated in benches/model.py (BLOCK_LOAD) for the transconductance fit.

* supplies and bias
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/3}
ibias vdd ibias dc 10u
ven en 0 {vdd}
xbias vdd 0 ibias en iref irefb irefc irefd irefe ireff vcmb fx_bias
rirb vdd irefb 1k
rirc vdd irefc 1k
rird vdd irefd 1k
rire vdd irefe 1k
rirf vdd ireff 1k

* amplifier, AC at the inputs
xa vdd 0 ina inb oap oan vcm iref cms cms fx_amp
vsa ina fba dc 0 ac 0.5
vsb inb fbb dc 0 ac -0.5
efba fba vcm lpa 0 -0.5
efbb fbb vcm lpa 0 0.5
eoda oda 0 oap oan 1
rlpa oda lpa 1meg noisy=0
clpa lpa 0 1

* output current drive, off until the output admittance run
iya 0 oap dc 0 ac 0
iyb oan 0 dc 0 ac 0

* in-place load
cfa1 oan vga1 2.7p
cfa2 oap vga2 2.7p
rfa1 oan vga1 10k noisy=0
rfa2 oap vga2 10k noisy=0
rva1 vga1 vcm 2.5k noisy=0
rva2 vga2 vcm 2.5k noisy=0
cva1 vga1 vcm 1.4p
cva2 vga2 vcm 1.4p
r0a1 oap vcm 3.8k noisy=0
r0a2 oan vcm 3.8k noisy=0
rxa1 oap vcm 10k noisy=0
rxa2 oan vcm 10k noisy=0
caa1 oap vcm 0.15p
caa2 oan vcm 0.15p
cpa1 oap 0 1p
cpa2 oan 0 1p

.control
op
let vout_cm = (v(oap)+v(oan))/2
echo "vout_cm = $&vout_cm"

* open-loop gain
ac dec 40 1k 3g
let ad = (v(oap)-v(oan))/(v(ina)-v(inb))
meas ac a0_db find vdb(ad) at=1k
meas ac a0_phase find vp(ad) at=1k
meas ac ft_hz when vdb(ad)=0
let a0_phase_deg = a0_phase*180/pi
let ft_mhz = ft_hz/1e6
echo "a0_db = $&a0_db"
echo "a0_phase_deg = $&a0_phase_deg"
echo "ft_mhz = $&ft_mhz"

* gain and input admittance at 13 and 20 MHz
ac lin 1 13meg 13meg
let gain13 = (v(oap)-v(oan))/(v(ina)-v(inb))
let yin13 = -i(vsa)/v(ina)
let gain13_db = db(gain13)
let phase13_deg = cph(gain13)*180/pi
let cin_ff = imag(yin13)/(2*pi*13e6)*1e15
let gin_us = real(yin13)*1e6
echo "gain13_db = $&gain13_db"
echo "phase13_deg = $&phase13_deg"
echo "cin_ff = $&cin_ff"
echo "gin_us = $&gin_us"
ac lin 1 20meg 20meg
let gain20 = (v(oap)-v(oan))/(v(ina)-v(inb))
let gain20_db = db(gain20)
let phase20_deg = cph(gain20)*180/pi
let gbw_mhz = 20*mag(gain20)
echo "gain20_db = $&gain20_db"
echo "phase20_deg = $&phase20_deg"
echo "gbw_mhz = $&gbw_mhz"

* input-referred differential noise at 13 MHz
noise v(oap,oan) vsa lin 1 13meg 13meg
print onoise_spectrum

* driven input, then 1 A differential into the output with the input held, for the transconductance fit
ac dec 10 100k 2g
wrdata model_amp_input.txt v(oap,oan) v(xa.x1p,xa.x1n) i(vsa) i(vsb) v(ina,inb)
alter @vsa[acmag] = 0
alter @vsb[acmag] = 0
alter @iya[acmag] = 0.5
alter @iyb[acmag] = 0.5
ac dec 10 100k 2g
wrdata model_amp_output.txt v(oap,oan) v(xa.x1p,xa.x1n) i(vsa) i(vsb) v(ina,inb)
.endc
