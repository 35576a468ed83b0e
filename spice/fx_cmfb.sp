* fx_cmfb output common-mode feedback
.subckt fx_cmfb VDD VSS OUTP OUTN CMS CMR VCM X1P X1N VBP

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

* mirror load: nmos L=2 at gm/ID 9.4 (3.2 uA/um), long so that its output conductance adds little offset
xm9b D9 D9 VSS VSS sg13_lv_nmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u
xm9a E D9 VSS VSS sg13_lv_nmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.6u pd=16.6u

* offset current into D9: pmos L=1, 4.9 uA from the IREF diode at tt. It is the nominal E-side current,
* so the error pair balances at the injection that the first stage needs at tt
xm12 VC VBP VDD VDD sg13_lv_pmos w=5.5u l=1u ng=1 as=1.87p ad=1.87p ps=11.68u pd=11.68u

* E level: xm14 stacks on D9 and gates the cascode xmc10, so E sits one matched VGS below VC, about
* at D9. Keep both at the same size and current because the E to D9 difference sets the mirror and
* error-pair offset. Both are nmos L=0.35 at gm/ID 22 (0.9 uA/um)
xm14 VC VC D9 VSS sg13_lv_nmos w=3u l=0.35u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmc10 G10 VC E VSS sg13_lv_nmos w=3u l=0.35u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u

* injection mirror into the first-stage outputs: pmos L=0.35, 21 uA per side at tt, 6 uA at ss_cold
* and 45 uA at ff_hot (read before it was widened). Its 1:6 is weaker than the 1:8 that a non-cascoded first stage needed, because
* the cascoded first-stage outputs have about three times the common-mode impedance. Both sides are three
* times the first drawing at the same ratio, which makes the mirror stronger in large signal: at ss, 125 C,
* 1.08 V with bcs passives the whole filter otherwise kept a common-mode cycle of 35 to 50 ns after EN,
* with the input pairs cut off in each high phase. It cost about 5 degrees of common-mode margin, most
* likely through the lower impedance of the wider diode at G10 against the lag network
xm10 G10 G10 VDD VDD sg13_lv_pmos w=1.05u l=0.35u ng=1 as=0.357p ad=0.357p ps=2.78u pd=2.78u
xm6p X1P G10 VDD VDD sg13_lv_pmos w=6.3u l=0.35u ng=1 as=2.142p ad=2.142p ps=13.28u pd=13.28u
xm6n X1N G10 VDD VDD sg13_lv_pmos w=6.3u l=0.35u ng=1 as=2.142p ad=2.142p ps=13.28u pd=13.28u

* lag network on G10: 7.2 kOhm rppd and 3.8 pF MIM, a zero at 6 MHz. It keeps the DC gain of the
* mirror and cuts the gain near the common-mode crossover. At ss_cold, where G10 carries only 1 uA,
* a 2.4 pF capacitor put the zero too close to the 12 MHz crossover and left 58 degrees in place
xrl10 G10 L10 VSS rppd w=0.5u l=14u
xcl10 L10 VDD cap_cmim w=50u l=50u
.ends fx_cmfb
