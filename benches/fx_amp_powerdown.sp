fx_amp power-down current
* One amplifier as fx_bias leaves it with EN low (IREF at VDD, VCM at VSS), wired as a narrow-range
* integrator whose resistors sit at the input driver's VDD/3. The bank holds pull toward VCM.

.include $ROOT/spice/fx_amp.sp

* supplies and the power-down levels of fx_bias
vdd vdd 0 {vdd}
viref vdd iref dc 0
vcm vcm 0 dc 0
vdrive drive 0 {vdd/3}

* integrator in place, resistors to the driver, 200 kOhm holds to VCM
xdut vdd 0 inp inn outp outn vcm iref cms cms fx_amp
ri1 inp drive 2.5k
ri2 inn drive 2.5k
cf1 outn inp 16p
cf2 outp inn 16p
rf1 outn inp 10k
rf2 outp inn 10k
r01 outp drive 4.7k
r02 outn drive 4.7k
rx1 outp drive 10k
rx2 outn drive 10k
rh1 inp vcm 200k
rh2 inn vcm 200k
cl1 outp 0 1p
cl2 outn 0 1p

.control
set num_threads=1

* Take the current from a transient, because a failed operating point would fall back to one
tran 10n 20u
* VDD feeds the IREF pin through viref, so its current is counted once, in i(vdd)
meas tran supply_current avg i(vdd) from=19u to=20u
meas tran iref_current avg i(viref) from=19u to=20u
let powerdown_na = -supply_current*1e9
let iref_na = iref_current*1e9
echo "powerdown_na = $&powerdown_na"
echo "iref_na = $&iref_na"

* bias nodes at the end of the record
meas tran v_iref find v(iref) at=20u
meas tran v_tail find v(xdut.xota.tail) at=20u
meas tran v_vbn find v(xdut.vbn) at=20u
meas tran v_nb find v(xdut.nb) at=20u
meas tran v_vbp2 find v(xdut.vbp2) at=20u
meas tran v_vbc find v(xdut.vbc) at=20u
meas tran v_g10 find v(xdut.xcmfb.g10) at=20u
meas tran v_ct find v(xdut.xcmfb.ct) at=20u
meas tran v_x1p find v(xdut.x1p) at=20u
meas tran v_x1n find v(xdut.x1n) at=20u
meas tran v_outp find v(outp) at=20u
meas tran v_outn find v(outn) at=20u
meas tran v_on find v(xdut.on) at=20u
meas tran v_vhalf find v(xdut.vhalf) at=20u
meas tran v_vc find v(xdut.xcmfb.vc) at=20u
meas tran v_d9 find v(xdut.xcmfb.d9) at=20u
meas tran v_e find v(xdut.xcmfb.e) at=20u
.endc
.end
