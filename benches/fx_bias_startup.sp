fx_bias start-up from EN

* supplies, EN after the supply has settled
vdd vdd 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 2u 0 2.001u {vdd})
xbias vdd 0 ibias en iref1 iref2 iref3 iref4 iref5 iref6 vcm fx_bias

* IBIAS: 10 uA PMOS mirror from VDD
iref gref 0 10u
xmr gref gref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmm ibias gref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* each IREF loaded by an amplifier's IREF diode
xmd1 d1 d1 vdd vdd sg13_lv_pmos w=42.4u l=1u ng=2 as=14.42p ad=8.056p ps=86.16u pd=43.16u
xmd2 d2 d2 vdd vdd sg13_lv_pmos w=42.4u l=1u ng=2 as=14.42p ad=8.056p ps=86.16u pd=43.16u
xmd3 d3 d3 vdd vdd sg13_lv_pmos w=42.4u l=1u ng=2 as=14.42p ad=8.056p ps=86.16u pd=43.16u
xmd4 d4 d4 vdd vdd sg13_lv_pmos w=42.4u l=1u ng=2 as=14.42p ad=8.056p ps=86.16u pd=43.16u
xmd5 d5 d5 vdd vdd sg13_lv_pmos w=42.4u l=1u ng=2 as=14.42p ad=8.056p ps=86.16u pd=43.16u
xmd6 d6 d6 vdd vdd sg13_lv_pmos w=42.4u l=1u ng=2 as=14.42p ad=8.056p ps=86.16u pd=43.16u
vi1 d1 iref1 0
vi2 d2 iref2 0
vi3 d3 iref3 0
vi4 d4 iref4 0
vi5 d5 iref5 0
vi6 d6 iref6 0

.control
set num_threads=1
save vdd en vcm i(vi1) i(vi2) i(vi3) i(vi4) i(vi5) i(vi6)
tran 1n 8u 0 2n
wrdata startup_waves.txt v(en) v(vcm) i(vi1) i(vi2) i(vi3) i(vi4) i(vi5) i(vi6)

* final values from the last microsecond, on a 1 ns grid
linearize v(vcm) i(vi1) i(vi2) i(vi3) i(vi4) i(vi5) i(vi6)
let last = time ge 7u
let span = mean(last)
let vcm_final = mean(v(vcm)*last)/span
let out = abs(v(vcm) - vcm_final) gt 0.01*abs(vcm_final)
let iref_min = 1
let iref_max = 0
foreach k 1 2 3 4 5 6
  let ik = i(vi$k)
  let final = mean(ik*last)/span
  let out = out or (abs(ik - final) gt 0.01*abs(final))
  let iref_min = (iref_min + abs(final) - abs(iref_min - abs(final)))/2
  let iref_max = (iref_max + abs(final) + abs(iref_max - abs(final)))/2
end

* last time outside the band, from EN's edge
let startup_us = (vecmax(time*out) - 2u)*1e6
let iref_final_ua = iref_min*1e6
let iref_spread_pct = 100*(iref_max - iref_min)/iref_min
echo "startup_us = $&startup_us"
echo "iref_final_ua = $&iref_final_ua"
echo "iref_spread_pct = $&iref_spread_pct"
echo "vcm_final_v = $&vcm_final"
.endc
.end
