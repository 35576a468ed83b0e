fx_bias power-down current

* EN low, IBIAS from a 10 uA PMOS mirror, every IREF on an amplifier's IREF diode
vdd vdd 0 {vdd}
ven en 0 0
vss vssb 0 0
vib ibm ibias 0
xbias vdd vssb ibias en iref1 iref2 iref3 iref4 iref5 iref6 vcm fx_bias

iref gref 0 10u
xmr gref gref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmm ibm gref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

xmd1 iref1 iref1 vdd vdd sg13_lv_pmos w=42.4u l=1u ng=2 as=14.42p ad=8.056p ps=86.16u pd=43.16u
xmd2 iref2 iref2 vdd vdd sg13_lv_pmos w=42.4u l=1u ng=2 as=14.42p ad=8.056p ps=86.16u pd=43.16u
xmd3 iref3 iref3 vdd vdd sg13_lv_pmos w=42.4u l=1u ng=2 as=14.42p ad=8.056p ps=86.16u pd=43.16u
xmd4 iref4 iref4 vdd vdd sg13_lv_pmos w=42.4u l=1u ng=2 as=14.42p ad=8.056p ps=86.16u pd=43.16u
xmd5 iref5 iref5 vdd vdd sg13_lv_pmos w=42.4u l=1u ng=2 as=14.42p ad=8.056p ps=86.16u pd=43.16u
xmd6 iref6 iref6 vdd vdd sg13_lv_pmos w=42.4u l=1u ng=2 as=14.42p ad=8.056p ps=86.16u pd=43.16u

.control
set num_threads=1
op

* everything that fx_bias sinks leaves through its VSS pin
let pd_bias_ua = i(vss)*1e6
let pd_ibias_ua = i(vib)*1e6
let pd_iref_v = v(iref1)
let pd_vcm_mv = v(vcm)*1000
let pd_pg_v = v(xbias.pg)
let pd_ng_mv = v(xbias.ng)*1000
let pd_vnc_mv = v(xbias.vnc)*1000
echo "pd_bias_ua = $&pd_bias_ua"
echo "pd_ibias_ua = $&pd_ibias_ua"
echo "pd_iref_v = $&pd_iref_v"
echo "pd_vcm_mv = $&pd_vcm_mv"
echo "pd_pg_v = $&pd_pg_v"
echo "pd_ng_mv = $&pd_ng_mv"
echo "pd_vnc_mv = $&pd_vnc_mv"
.endc
.end
