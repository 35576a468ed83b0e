* fx_cmfb: output common-mode feedback
.subckt fx_cmfb VDD VSS OUTP OUTN CMS CMR VCM X1P X1N VBP VBN

* sense: rppd about 40 kOhm per side with MIM bypass
xrsp OUTP CMS VSS rppd w=0.5u l=76u
xrsn OUTN CMS VSS rppd w=0.5u l=76u
xcsp OUTP CMS cap_cmim w=14.1u l=14.1u
xcsn OUTN CMS cap_cmim w=14.1u l=14.1u

* error amplifier tail: three fingers of the IREF diode, 37.5 uA
xm8 CT VBP VDD VDD sg13_lv_pmos w=84.8u l=1u ng=4 as=22.5p ad=16.1p ps=129u pd=86.3u

* error pair in its own n-well: pmos L=0.35 at the input pair's 1.56 uA/um
xm7a E CMR CT CT sg13_lv_pmos w=16u l=0.35u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xm7b D9 VCM CT CT sg13_lv_pmos w=16u l=0.35u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u

* mirror load: nmos L=0.5 at gm/ID 10 (9.2 uA/um)
xm9b D9 D9 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm9a E D9 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* E bias sink: nmos L=2 from VBN, 7.5 uA
xm11 E VBN VSS VSS sg13_lv_nmos w=2.9u l=2u ng=1 as=0.986p ad=0.986p ps=6.48u pd=6.48u

* E diode and injection sources into the first-stage outputs, 1:2
xm10 E E VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm6p X1P E VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6n X1N E VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
xcpcms CMS VSS cparasitic c=5f
xcpct CT VSS cparasitic c=3f
xcpe E VSS cparasitic c=3f
xcpd9 D9 VSS cparasitic c=2f
.ends fx_cmfb
