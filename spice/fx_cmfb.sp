* fx_cmfb output common-mode feedback
.subckt fx_cmfb VDD VSS OUTP OUTN CMS CMR VCM X1P X1N VBP VBN

* sense: rppd about 40 kOhm per side with 0.3 pF MIM bypass
xrsp OUTP CMS VSS rppd w=0.5u l=76u
xrsn OUTN CMS VSS rppd w=0.5u l=76u
xcsp OUTP CMS cap_cmim w=14.1u l=14.1u
xcsn OUTN CMS cap_cmim w=14.1u l=14.1u

* error amplifier tail: four fingers of the IREF diode, 50 uA
xm8 CT VBP VDD VDD sg13_lv_pmos w=84.8u l=1u ng=4 as=22.5p ad=16.1p ps=129u pd=86.3u

* error pair in its own n-well: pmos L=0.35 at the input pair's 1.6 uA/um
xm7a E CMR CT CT sg13_lv_pmos w=16u l=0.35u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xm7b D9 VCM CT CT sg13_lv_pmos w=16u l=0.35u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u

* mirror load: nmos L=0.5 near gm/ID 8 (12.5 uA/um)
xm9b D9 D9 VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm9a E D9 VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* E bias sink from VBN, 9 uA, half the injection current at tt
xm11 E VBN VSS VSS sg13_lv_nmos w=1.7u l=1u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u

* E diode, with 21 kOhm rppd that keeps E below CT at ff_hot, and 1:2 pmos sources into the
* first-stage outputs (17 uA each at tt, up to 100 uA with E low)
xm10 G10 G10 VDD VDD sg13_lv_pmos w=0.7u l=0.35u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xr10 G10 E VSS rppd w=0.5u l=40u
xm6p X1P G10 VDD VDD sg13_lv_pmos w=1.4u l=0.35u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xm6n X1N G10 VDD VDD sg13_lv_pmos w=1.4u l=0.35u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u

* wire estimates
xcpcms CMS VSS cparasitic c=5f
xcpct CT VSS cparasitic c=3f
xcpe E VSS cparasitic c=3f
xcpg10 G10 VSS cparasitic c=2f
xcpd9 D9 VSS cparasitic c=2f
.ends fx_cmfb
