fx_amp open loop and loop gain in place
* Amplifier A runs open loop into its in-place load (DC servo only), B and C run closed
* as lossy integrators of the narrow (16 pF) and wide (3.9 pF) range. All three carry the
* loads of the last slice at CODE 15, the worst position in place: the 1 pF ADC input on each
* output, and the switch, C_p and C_a capacitance on each virtual ground. fx_bias feeds all three.

.include $ROOT/spice/fx_bias.sp

* supplies and bias
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vcm vcm 0 {vdd/3}
ibias vdd ibias dc 10u
ven en 0 {vdd}
xbias vdd 0 ibias en irefa irefb irefc iref4 iref5 iref6 vcmb fx_bias
rir4 vdd iref4 1k
rir5 vdd iref5 1k
rir6 vdd iref6 1k

* A: open loop, AC at the inputs, outputs held at zero differential by a slow servo
xa vdda 0 ina inb oap oan vcm irefa cmsa cmsa fx_amp
vsa ina fba dc 0 ac 0.5
vsb inb fbb dc 0 ac -0.5
efba fba vcm lpa 0 -0.5
efbb fbb vcm lpa 0 0.5
eoda oda 0 oap oan 1
rlpa oda lpa 1meg
clpa lpa 0 1
cfa1 oan vga1 2.7p
cfa2 oap vga2 2.7p
rfa1 oan vga1 10k
rfa2 oap vga2 10k
rva1 vga1 vcm 2.5k
rva2 vga2 vcm 2.5k
cva1 vga1 vcm 1.4p
cva2 vga2 vcm 1.4p
r0a1 oap vcm 3.8k
r0a2 oan vcm 3.8k
rxa1 oap vcm 10k
rxa2 oan vcm 10k
caa1 oap vcm 0.15p
caa2 oan vcm 0.15p
cpa1 oap 0 1p
cpa2 oan 0 1p

* B: narrow range, 16 pF, 2.5 kOhm source side, Tian probes at the outputs and between CMS and CMR
xb vdd 0 inbp inbn bap ban vcm irefb cmsb cmrb fx_amp
vpbp obp bap dc 0 ac 0
vpbn obn ban dc 0 ac 0
iibp 0 obp dc 0 ac 0
iibn 0 obn dc 0 ac 0
vpbc cmrb cmsb dc 0 ac 0
iibc 0 cmrb dc 0 ac 0
rib1 inbp vcm 2.5k
rib2 inbn vcm 2.5k
cfb1 obn inbp 16p
cfb2 obp inbn 16p
rfb1 obn inbp 10k
rfb2 obp inbn 10k
r0b1 obp vcm 4.7k
r0b2 obn vcm 4.7k
rxb1 obp vcm 10k
rxb2 obn vcm 10k
cab1 obp vcm 0.15p
cab2 obn vcm 0.15p
cvb1 inbp vcm 1.5p
cvb2 inbn vcm 1.5p
cpb1 obp 0 1p
cpb2 obn 0 1p

* C: wide range, 3.9 pF, 1.3 kOhm source side, same probes
xc vdd 0 incp incn cap can vcm irefc cmsc cmrc fx_amp
vpcp ocp cap dc 0 ac 0
vpcn ocn can dc 0 ac 0
iicp 0 ocp dc 0 ac 0
iicn 0 ocn dc 0 ac 0
vpcc cmrc cmsc dc 0 ac 0
iicc 0 cmrc dc 0 ac 0
ric1 incp vcm 1.3k
ric2 incn vcm 1.3k
cfc1 ocn incp 3.9p
cfc2 ocp incn 3.9p
rfc1 ocn incp 10k
rfc2 ocp incn 10k
r0c1 ocp vcm 4.7k
r0c2 ocn vcm 4.7k
rxc1 ocp vcm 10k
rxc2 ocn vcm 10k
cac1 ocp vcm 0.15p
cac2 ocn vcm 0.15p
cpc1 ocp 0 1p
cpc2 ocn 0 1p
cvc1 incp vcm 1p
cvc2 incn vcm 1p

.control
op
let idd_ma = -i(vdda)*1000
let vout_cm = (v(obp)+v(obn))/2
let vout_cm_wide = (v(ocp)+v(ocn))/2
echo "idd_ma = $&idd_ma"
echo "vout_cm = $&vout_cm"
echo "vout_cm_wide = $&vout_cm_wide"

* differential loop, voltage then current injection
alter @vpbp[acmag] = 0.5
alter @vpbn[acmag] = -0.5
alter @vpcp[acmag] = 0.5
alter @vpcn[acmag] = -0.5
ac dec 40 10 3g
let ad = (v(oap)-v(oan))/(v(ina)-v(inb))
meas ac a0_db find vdb(ad) at=1k
meas ac a0_phase find vp(ad) at=1k
let a0_phase_deg = a0_phase*180/pi
meas ac ft_hz when vdb(ad)=0
let ft_mhz = ft_hz/1e6
echo "a0_db = $&a0_db"
echo "a0_phase_deg = $&a0_phase_deg"
echo "ft_mhz = $&ft_mhz"

* gain-bandwidth and phase in the passband, as the filter sees them
meas ac a20_db find vdb(ad) at=20e6
meas ac p20_rad find vp(ad) at=20e6
let gbw_mhz = 20*10^(a20_db/20)
let phase20_deg = p20_rad*180/pi
echo "gbw_mhz = $&gbw_mhz"
echo "phase20_deg = $&phase20_deg"
let tvb = -(v(bap)-v(ban))/(v(obp)-v(obn))
let tvc = -(v(cap)-v(can))/(v(ocp)-v(ocn))
alter @vpbp[acmag] = 0
alter @vpbn[acmag] = 0
alter @vpcp[acmag] = 0
alter @vpcn[acmag] = 0
alter @iibp[acmag] = 0.5
alter @iibn[acmag] = -0.5
alter @iicp[acmag] = 0.5
alter @iicn[acmag] = -0.5
ac dec 40 10 3g
let ixb = i(vpbp)-i(vpbn)
let ixc = i(vpcp)-i(vpcn)
let tdb = (ac1.tvb*ixb/(1-ixb) - 1)/(ac1.tvb + ixb/(1-ixb) + 2)
let tdc = (ac1.tvc*ixc/(1-ixc) - 1)/(ac1.tvc + ixc/(1-ixc) + 2)
meas ac ugf_db when vdb(tdb)=0
meas ac ph_db find vp(tdb) when vdb(tdb)=0
meas ac ugf_dc when vdb(tdc)=0
meas ac ph_dc find vp(tdc) when vdb(tdc)=0

* common-mode loop at CMS to CMR
alter @iibp[acmag] = 0
alter @iibn[acmag] = 0
alter @iicp[acmag] = 0
alter @iicn[acmag] = 0
alter @vpbc[acmag] = 1
alter @vpcc[acmag] = 1
ac dec 40 10 3g
let tcvb = -v(cmsb)/v(cmrb)
let tcvc = -v(cmsc)/v(cmrc)
alter @vpbc[acmag] = 0
alter @vpcc[acmag] = 0
alter @iibc[acmag] = 1
alter @iicc[acmag] = 1
ac dec 40 10 3g
let icb = i(vpbc)
let icc = i(vpcc)
let tcb = (ac3.tcvb*icb/(1-icb) - 1)/(ac3.tcvb + icb/(1-icb) + 2)
let tcc = (ac3.tcvc*icc/(1-icc) - 1)/(ac3.tcvc + icc/(1-icc) + 2)
meas ac ugf_cb when vdb(tcb)=0
meas ac ph_cb find vp(tcb) when vdb(tcb)=0
meas ac ugf_cc when vdb(tcc)=0
meas ac ph_cc find vp(tcc) when vdb(tcc)=0

* phase margins, worst of the two ranges
let pm_diff_narrow_deg = 180 + ac2.ph_db*180/pi
let pm_diff_wide_deg = 180 + ac2.ph_dc*180/pi
let pm_cm_narrow_deg = 180 + ph_cb*180/pi
let pm_cm_wide_deg = 180 + ph_cc*180/pi
let pm_diff_deg = (pm_diff_narrow_deg + pm_diff_wide_deg - abs(pm_diff_narrow_deg - pm_diff_wide_deg))/2
let pm_cm_deg = (pm_cm_narrow_deg + pm_cm_wide_deg - abs(pm_cm_narrow_deg - pm_cm_wide_deg))/2
let ugf_diff_mhz = ac2.ugf_db/1e6
let ugf_cm_mhz = ugf_cb/1e6
echo "pm_diff_deg = $&pm_diff_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "pm_diff_narrow_deg = $&pm_diff_narrow_deg"
echo "pm_diff_wide_deg = $&pm_diff_wide_deg"
echo "pm_cm_narrow_deg = $&pm_cm_narrow_deg"
echo "pm_cm_wide_deg = $&pm_cm_wide_deg"
echo "ugf_diff_mhz = $&ugf_diff_mhz"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
.endc
.end
