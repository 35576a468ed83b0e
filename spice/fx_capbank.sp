* fx_capbank switched capacitor bank

.subckt fx_capbank A B TW3 TW2 TW1 TW0 TN3 TN2 TN1 TN0 FN VCM VSS c=3p cextra=0

* Geometry
* A square cap_cmim of side s gives 1.5 fF/um2 s^2 + 0.16 fF/um s, so each side below solves that
* quadratic. Every switch diffusion is taken as 0.29 um long and unshared.
.param cunit={0.036*c}
.param cfix={0.76*c}
.param cnarrow={0.76*c+cextra/3}
.param sunit={(-1.6e-16+sqrt(2.56e-32+6e-15*cunit))/3e-15*1e-6}
.param sfix={(-1.6e-16+sqrt(2.56e-32+6e-15*cfix))/3e-15*1e-6}
.param snarrow={(-1.6e-16+sqrt(2.56e-32+6e-15*cnarrow))/3e-15*1e-6}
.param wbit={1.2e6*c}
.param wfn={51.5e6*c}
.param dext=0.29e-6
* Metal5 bottom plate to substrate, 7.1 aF/um2 from the kit's extraction table
.param kbottom=7.1e-6

* Fixed part, always connected
xcfix A B cap_cmim w={sfix} l={sfix}
xpfix B VSS cparasitic c={kbottom*sfix*sfix}

* Wide bits
xcw0_0 sw0 B cap_cmim w={sunit} l={sunit}
xpw0 B VSS cparasitic c={1*kbottom*sunit*sunit}
xmw0 A TW0 sw0 VSS sg13_lv_nmos w={wbit} l=0.2u ng=1 as={wbit*dext} ad={wbit*dext} ps={2*(wbit+1*dext)} pd={2*(wbit+1*dext)} ; binary with its segment
xrhw0 sw0 VCM VSS rppd w=0.5u l=391u ; 200 kOhm, light load on the output when open

xcw1_0 sw1 B cap_cmim w={sunit} l={sunit}
xcw1_1 sw1 B cap_cmim w={sunit} l={sunit}
xpw1 B VSS cparasitic c={2*kbottom*sunit*sunit}
xmw1 A TW1 sw1 VSS sg13_lv_nmos w={2*wbit} l=0.2u ng=1 as={2*wbit*dext} ad={2*wbit*dext} ps={2*(2*wbit+1*dext)} pd={2*(2*wbit+1*dext)} ; binary with its segment
xrhw1 sw1 VCM VSS rppd w=0.5u l=391u ; 200 kOhm, light load on the output when open

xcw2_0 sw2 B cap_cmim w={sunit} l={sunit}
xcw2_1 sw2 B cap_cmim w={sunit} l={sunit}
xcw2_2 sw2 B cap_cmim w={sunit} l={sunit}
xcw2_3 sw2 B cap_cmim w={sunit} l={sunit}
xpw2 B VSS cparasitic c={4*kbottom*sunit*sunit}
xmw2 A TW2 sw2 VSS sg13_lv_nmos w={4*wbit} l=0.2u ng=2 as={4*wbit*dext} ad={4*wbit*dext} ps={2*(4*wbit+2*dext)} pd={2*(4*wbit+2*dext)} ; binary with its segment
xrhw2 sw2 VCM VSS rppd w=0.5u l=391u ; 200 kOhm, light load on the output when open

xcw3_0 sw3 B cap_cmim w={sunit} l={sunit}
xcw3_1 sw3 B cap_cmim w={sunit} l={sunit}
xcw3_2 sw3 B cap_cmim w={sunit} l={sunit}
xcw3_3 sw3 B cap_cmim w={sunit} l={sunit}
xcw3_4 sw3 B cap_cmim w={sunit} l={sunit}
xcw3_5 sw3 B cap_cmim w={sunit} l={sunit}
xcw3_6 sw3 B cap_cmim w={sunit} l={sunit}
xcw3_7 sw3 B cap_cmim w={sunit} l={sunit}
xpw3 B VSS cparasitic c={8*kbottom*sunit*sunit}
xmw3 A TW3 sw3 VSS sg13_lv_nmos w={8*wbit} l=0.2u ng=4 as={8*wbit*dext} ad={8*wbit*dext} ps={2*(8*wbit+4*dext)} pd={2*(8*wbit+4*dext)} ; binary with its segment, phase spread below 2 mrad at the range's upper edge (switch table, L = 0.2 um)
xrhw3 sw3 VCM VSS rppd w=0.5u l=391u ; 200 kOhm, light load on the output when open

* Narrow bits, three times each wide bit
xcn0_0 sn0 B cap_cmim w={sunit} l={sunit}
xcn0_1 sn0 B cap_cmim w={sunit} l={sunit}
xcn0_2 sn0 B cap_cmim w={sunit} l={sunit}
xpn0 B VSS cparasitic c={3*kbottom*sunit*sunit}
xmn0 A TN0 sn0 VSS sg13_lv_nmos w={wbit} l=0.2u ng=1 as={wbit*dext} ad={wbit*dext} ps={2*(wbit+1*dext)} pd={2*(wbit+1*dext)} ; binary with its segment
xrhn0 sn0 VCM VSS rppd w=0.5u l=391u ; 200 kOhm, light load on the output when open

xcn1_0 sn1 B cap_cmim w={sunit} l={sunit}
xcn1_1 sn1 B cap_cmim w={sunit} l={sunit}
xcn1_2 sn1 B cap_cmim w={sunit} l={sunit}
xcn1_3 sn1 B cap_cmim w={sunit} l={sunit}
xcn1_4 sn1 B cap_cmim w={sunit} l={sunit}
xcn1_5 sn1 B cap_cmim w={sunit} l={sunit}
xpn1 B VSS cparasitic c={6*kbottom*sunit*sunit}
xmn1 A TN1 sn1 VSS sg13_lv_nmos w={2*wbit} l=0.2u ng=1 as={2*wbit*dext} ad={2*wbit*dext} ps={2*(2*wbit+1*dext)} pd={2*(2*wbit+1*dext)} ; binary with its segment
xrhn1 sn1 VCM VSS rppd w=0.5u l=391u ; 200 kOhm, light load on the output when open

xcn2_0 sn2 B cap_cmim w={sunit} l={sunit}
xcn2_1 sn2 B cap_cmim w={sunit} l={sunit}
xcn2_2 sn2 B cap_cmim w={sunit} l={sunit}
xcn2_3 sn2 B cap_cmim w={sunit} l={sunit}
xcn2_4 sn2 B cap_cmim w={sunit} l={sunit}
xcn2_5 sn2 B cap_cmim w={sunit} l={sunit}
xcn2_6 sn2 B cap_cmim w={sunit} l={sunit}
xcn2_7 sn2 B cap_cmim w={sunit} l={sunit}
xcn2_8 sn2 B cap_cmim w={sunit} l={sunit}
xcn2_9 sn2 B cap_cmim w={sunit} l={sunit}
xcn2_10 sn2 B cap_cmim w={sunit} l={sunit}
xcn2_11 sn2 B cap_cmim w={sunit} l={sunit}
xpn2 B VSS cparasitic c={12*kbottom*sunit*sunit}
xmn2 A TN2 sn2 VSS sg13_lv_nmos w={4*wbit} l=0.2u ng=2 as={4*wbit*dext} ad={4*wbit*dext} ps={2*(4*wbit+2*dext)} pd={2*(4*wbit+2*dext)} ; binary with its segment
xrhn2 sn2 VCM VSS rppd w=0.5u l=391u ; 200 kOhm, light load on the output when open

xcn3_0 sn3 B cap_cmim w={sunit} l={sunit}
xcn3_1 sn3 B cap_cmim w={sunit} l={sunit}
xcn3_2 sn3 B cap_cmim w={sunit} l={sunit}
xcn3_3 sn3 B cap_cmim w={sunit} l={sunit}
xcn3_4 sn3 B cap_cmim w={sunit} l={sunit}
xcn3_5 sn3 B cap_cmim w={sunit} l={sunit}
xcn3_6 sn3 B cap_cmim w={sunit} l={sunit}
xcn3_7 sn3 B cap_cmim w={sunit} l={sunit}
xcn3_8 sn3 B cap_cmim w={sunit} l={sunit}
xcn3_9 sn3 B cap_cmim w={sunit} l={sunit}
xcn3_10 sn3 B cap_cmim w={sunit} l={sunit}
xcn3_11 sn3 B cap_cmim w={sunit} l={sunit}
xcn3_12 sn3 B cap_cmim w={sunit} l={sunit}
xcn3_13 sn3 B cap_cmim w={sunit} l={sunit}
xcn3_14 sn3 B cap_cmim w={sunit} l={sunit}
xcn3_15 sn3 B cap_cmim w={sunit} l={sunit}
xcn3_16 sn3 B cap_cmim w={sunit} l={sunit}
xcn3_17 sn3 B cap_cmim w={sunit} l={sunit}
xcn3_18 sn3 B cap_cmim w={sunit} l={sunit}
xcn3_19 sn3 B cap_cmim w={sunit} l={sunit}
xcn3_20 sn3 B cap_cmim w={sunit} l={sunit}
xcn3_21 sn3 B cap_cmim w={sunit} l={sunit}
xcn3_22 sn3 B cap_cmim w={sunit} l={sunit}
xcn3_23 sn3 B cap_cmim w={sunit} l={sunit}
xpn3 B VSS cparasitic c={24*kbottom*sunit*sunit}
xmn3 A TN3 sn3 VSS sg13_lv_nmos w={8*wbit} l=0.2u ng=4 as={8*wbit*dext} ad={8*wbit*dext} ps={2*(8*wbit+4*dext)} pd={2*(8*wbit+4*dext)} ; binary with its segment, phase spread below 2 mrad at the range's upper edge (switch table, L = 0.2 um)
xrhn3 sn3 VCM VSS rppd w=0.5u l=391u ; 200 kOhm, light load on the output when open

* Narrow copy of the fixed part
xcn_fix_0 sfn B cap_cmim w={snarrow} l={snarrow}
xcn_fix_1 sfn B cap_cmim w={snarrow} l={snarrow}
xcn_fix_2 sfn B cap_cmim w={snarrow} l={snarrow}
xpn_fix B VSS cparasitic c={3*kbottom*snarrow*snarrow}
xmfn A FN sfn VSS sg13_lv_nmos w={wfn} l=0.2u ng=16 as={wfn*dext} ad={wfn*dext} ps={2*(wfn+16*dext)} pd={2*(wfn+16*dext)} ; phase spread 2 mrad at 5.325 MHz, open switch 4.7 % of C (switch table, L = 0.2 um)
xrhfn sfn VCM VSS rppd w=0.5u l=391u ; 200 kOhm, light load on the output when open

.ends fx_capbank
