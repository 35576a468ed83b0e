fx_bias reference current and VCM
* Each IREF pin sinks from a source 0.5 V below VDD, near the amplifier diode's level.

vdd vdd 0 {vdd}
vload vload 0 {vdd-0.5}
ibias vdd ibias dc 10u
ven en 0 {vdd}
xbias vdd 0 ibias en iref1 iref2 iref3 iref4 iref5 iref6 vcm fx_bias
vi1 vload iref1 0
vi2 vload iref2 0
vi3 vload iref3 0
vi4 vload iref4 0
vi5 vload iref5 0
vi6 vload iref6 0

.control
op
let iref_ua = i(vi1)*1e6
let ihi = i(vi1)
let ilo = i(vi1)
foreach k 2 3 4 5 6
  let ik = i(vi$k)
  let ihi = (ihi + ik + abs(ihi - ik))/2
  let ilo = (ilo + ik - abs(ilo - ik))/2
end
let iref_spread_pct = 100*(ihi - ilo)/i(vi1)
let vcm_v = v(vcm)
let vcm_err_mv = 1000*(v(vcm) - v(vdd)/3)
let idd_bias_ma = -i(vdd)*1000
echo "iref_ua = $&iref_ua"
echo "iref_spread_pct = $&iref_spread_pct"
echo "vcm_v = $&vcm_v"
echo "vcm_err_mv = $&vcm_err_mv"
echo "idd_bias_ma = $&idd_bias_ma"
.endc
.end
