* fx_capbank2 switched capacitor bank, slice 2

.subckt fx_capbank2 A B TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN VCM VSS

* c = 1.835 pF, cextra = 0.381 pF. A MIM of side s holds 1.5 fF/um2 s^2 + 0.16 fF/um s,
* and every side is the nearest step to its target, 5 nm for the units and 10 nm for the large plates.

* Fixed part, always connected
* 0.76 c = 1394.6 fF, drawn 1394.8 fF
xcfix A B cap_cmim w=30.44u l=30.44u

* Wide bits
* Unit 0.036 c = 66.06 fF, drawn 66.10 fF
xcw0_0 sw0 B cap_cmim w=6.585u l=6.585u
* Binary with its segment, 1.2 um per pF of c per unit
xmw0 A TW0 sw0 VSS sg13_lv_nmos w=2.2u l=0.2u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
* 200 kOhm, light load on the output when open
xrhw0 sw0 VCM VSS rppd w=0.5u l=391u

xcw1_0 sw1 B cap_cmim w=6.585u l=6.585u
xcw1_1 sw1 B cap_cmim w=6.585u l=6.585u
* Binary with its segment, 1.2 um per pF of c per unit
xmw1 A TW1 sw1 VSS sg13_lv_nmos w=4.4u l=0.2u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
* 200 kOhm, light load on the output when open
xrhw1 sw1 VCM VSS rppd w=0.5u l=391u

xcw2_0 sw2 B cap_cmim w=6.585u l=6.585u
xcw2_1 sw2 B cap_cmim w=6.585u l=6.585u
xcw2_2 sw2 B cap_cmim w=6.585u l=6.585u
xcw2_3 sw2 B cap_cmim w=6.585u l=6.585u
* Binary with its segment, 1.2 um per pF of c per unit
xmw2 A TW2 sw2 VSS sg13_lv_nmos w=8.8u l=0.2u ng=2 as=2.992p ad=1.672p ps=18.96u pd=9.56u
* 200 kOhm, light load on the output when open
xrhw2 sw2 VCM VSS rppd w=0.5u l=391u

xcw3_0 sw3 B cap_cmim w=6.585u l=6.585u
xcw3_1 sw3 B cap_cmim w=6.585u l=6.585u
xcw3_2 sw3 B cap_cmim w=6.585u l=6.585u
xcw3_3 sw3 B cap_cmim w=6.585u l=6.585u
xcw3_4 sw3 B cap_cmim w=6.585u l=6.585u
xcw3_5 sw3 B cap_cmim w=6.585u l=6.585u
xcw3_6 sw3 B cap_cmim w=6.585u l=6.585u
xcw3_7 sw3 B cap_cmim w=6.585u l=6.585u
* Binary with its segment, 1.2 um per pF of c per unit, phase spread below 2 mrad at the range's upper edge (switch table, L = 0.2 um)
xmw3 A TW3 sw3 VSS sg13_lv_nmos w=17.6u l=0.2u ng=4 as=4.664p ad=3.344p ps=28.52u pd=19.12u
* 200 kOhm, light load on the output when open
xrhw3 sw3 VCM VSS rppd w=0.5u l=391u

* Narrow bits, three times each wide bit
xcn0_0 sn0 B cap_cmim w=6.585u l=6.585u
xcn0_1 sn0 B cap_cmim w=6.585u l=6.585u
xcn0_2 sn0 B cap_cmim w=6.585u l=6.585u
* As the wide bit, a quarter of its frequency carries three times its units
xmn0 A TN0 sn0 VSS sg13_lv_nmos w=2.2u l=0.2u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
* 200 kOhm, light load on the output when open
xrhn0 sn0 VCM VSS rppd w=0.5u l=391u

xcn1_0 sn1 B cap_cmim w=6.585u l=6.585u
xcn1_1 sn1 B cap_cmim w=6.585u l=6.585u
xcn1_2 sn1 B cap_cmim w=6.585u l=6.585u
xcn1_3 sn1 B cap_cmim w=6.585u l=6.585u
xcn1_4 sn1 B cap_cmim w=6.585u l=6.585u
xcn1_5 sn1 B cap_cmim w=6.585u l=6.585u
* As the wide bit, a quarter of its frequency carries three times its units
xmn1 A TN1 sn1 VSS sg13_lv_nmos w=4.4u l=0.2u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
* 200 kOhm, light load on the output when open
xrhn1 sn1 VCM VSS rppd w=0.5u l=391u

xcn2_0 sn2 B cap_cmim w=6.585u l=6.585u
xcn2_1 sn2 B cap_cmim w=6.585u l=6.585u
xcn2_2 sn2 B cap_cmim w=6.585u l=6.585u
xcn2_3 sn2 B cap_cmim w=6.585u l=6.585u
xcn2_4 sn2 B cap_cmim w=6.585u l=6.585u
xcn2_5 sn2 B cap_cmim w=6.585u l=6.585u
xcn2_6 sn2 B cap_cmim w=6.585u l=6.585u
xcn2_7 sn2 B cap_cmim w=6.585u l=6.585u
xcn2_8 sn2 B cap_cmim w=6.585u l=6.585u
xcn2_9 sn2 B cap_cmim w=6.585u l=6.585u
xcn2_10 sn2 B cap_cmim w=6.585u l=6.585u
xcn2_11 sn2 B cap_cmim w=6.585u l=6.585u
* As the wide bit, a quarter of its frequency carries three times its units
xmn2 A TN2 sn2 VSS sg13_lv_nmos w=8.8u l=0.2u ng=2 as=2.992p ad=1.672p ps=18.96u pd=9.56u
* 200 kOhm, light load on the output when open
xrhn2 sn2 VCM VSS rppd w=0.5u l=391u

xcn3_0 sn3 B cap_cmim w=6.585u l=6.585u
xcn3_1 sn3 B cap_cmim w=6.585u l=6.585u
xcn3_2 sn3 B cap_cmim w=6.585u l=6.585u
xcn3_3 sn3 B cap_cmim w=6.585u l=6.585u
xcn3_4 sn3 B cap_cmim w=6.585u l=6.585u
xcn3_5 sn3 B cap_cmim w=6.585u l=6.585u
xcn3_6 sn3 B cap_cmim w=6.585u l=6.585u
xcn3_7 sn3 B cap_cmim w=6.585u l=6.585u
xcn3_8 sn3 B cap_cmim w=6.585u l=6.585u
xcn3_9 sn3 B cap_cmim w=6.585u l=6.585u
xcn3_10 sn3 B cap_cmim w=6.585u l=6.585u
xcn3_11 sn3 B cap_cmim w=6.585u l=6.585u
xcn3_12 sn3 B cap_cmim w=6.585u l=6.585u
xcn3_13 sn3 B cap_cmim w=6.585u l=6.585u
xcn3_14 sn3 B cap_cmim w=6.585u l=6.585u
xcn3_15 sn3 B cap_cmim w=6.585u l=6.585u
xcn3_16 sn3 B cap_cmim w=6.585u l=6.585u
xcn3_17 sn3 B cap_cmim w=6.585u l=6.585u
xcn3_18 sn3 B cap_cmim w=6.585u l=6.585u
xcn3_19 sn3 B cap_cmim w=6.585u l=6.585u
xcn3_20 sn3 B cap_cmim w=6.585u l=6.585u
xcn3_21 sn3 B cap_cmim w=6.585u l=6.585u
xcn3_22 sn3 B cap_cmim w=6.585u l=6.585u
xcn3_23 sn3 B cap_cmim w=6.585u l=6.585u
* As the wide bit, a quarter of its frequency carries three times its units, phase spread below 2 mrad (switch table, L = 0.2 um)
xmn3 A TN3 sn3 VSS sg13_lv_nmos w=17.6u l=0.2u ng=4 as=4.664p ad=3.344p ps=28.52u pd=19.12u
* 200 kOhm, light load on the output when open
xrhn3 sn3 VCM VSS rppd w=0.5u l=391u

* Narrow copy of the fixed part
* 0.76 c + cextra/3 = 1521.6 fF, drawn 1521.9 fF
xcn_fix_0 sfn B cap_cmim w=31.8u l=31.8u
xcn_fix_1 sfn B cap_cmim w=31.8u l=31.8u
xcn_fix_2 sfn B cap_cmim w=31.8u l=31.8u
* 51.5 um per pF of c, phase spread 2 mrad at 5.325 MHz, open switch 4.7 % of C (switch table, L = 0.2 um)
xmfn A FN sfn VSS sg13_lv_nmos w=94.4u l=0.2u ng=16 as=19.706p ad=17.936p ps=112.88u pd=100.48u
* 200 kOhm, light load on the output when open
xrhfn sfn VCM VSS rppd w=0.5u l=391u

.ends fx_capbank2
