* fx_cmfb output common-mode feedback
.subckt fx_cmfb VDD VSS OUTP OUTN CMS CMR VCM X1P X1N VBP ON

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

* offset current into D9: pmos L=1, 4.9 uA from the IREF diode at tt, the current of xm14 and xmc10
xm12 VC VBP VDD VDD sg13_lv_pmos w=5.5u l=1u ng=1 as=1.87p ad=1.87p ps=11.68u pd=11.68u

* E level: xm14 stacks on D9 and gates the cascode xmc10, so E sits one matched VGS below VC, about
* at D9. Keep both at the same size and current because the E to D9 difference sets the mirror and
* error-pair offset. Both are nmos L=0.35 at gm/ID 22 (0.9 uA/um)
xm14 VC VC D9 VSS sg13_lv_nmos w=3u l=0.35u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xmc10 G10 VC E VSS sg13_lv_nmos w=3u l=0.35u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u

* injection mirror: a 0.35 um diode into 6.3 um per side, 1:18. The first stage needs 6 uA per side at
* ss_cold and 45 uA at ff_hot, and at 1:6 the error pair had to make up the spread of the diode current
* against the fixed xm12, which left the output common mode 8.9 mV under VCM at ss_cold. At 1:18 the
* diode carries a third of that spread and the lag network below keeps the gain near crossover. The
* 6.3 um sides stay, because a weaker mirror left a common-mode cycle after EN at ss, 125 C, 1.08 V, bcs
xm10 G10 G10 VDD VDD sg13_lv_pmos w=0.35u l=0.35u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xm6p X1P G10 VDD VDD sg13_lv_pmos w=6.3u l=0.35u ng=1 as=2.142p ad=2.142p ps=13.28u pd=13.28u
xm6n X1N G10 VDD VDD sg13_lv_pmos w=6.3u l=0.35u ng=1 as=2.142p ad=2.142p ps=13.28u pd=13.28u

* bleed into G10: 3.2 uA from the IREF diode at tt, so that xmc10 stays within a quarter of the current
* of xm14 while the diode takes only the 0.3 to 3 uA that the injection needs. Its width centres the common-mode
* offset over corners (-2.1 mV at ss_cold, +1.7 mV at ff_hot on the amp bench)
xm13 G10 VBP VDD VDD sg13_lv_pmos w=3.6u l=1u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u

* G10 to VDD in power-down, so that the injection mirror does not leak into X1
xmpu10 G10 ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* lag network on G10: 5.5 kOhm rppd and 5.4 pF MIM, a zero at 5.4 MHz. It keeps the DC gain of the
* mirror and cuts the gain near the 17 to 47 MHz common-mode crossover back to that of the 1:6 mirror
xrl10 G10 L10 VSS rppd w=0.5u l=10.5u
xcl10 L10 VDD cap_cmim w=60u l=60u
.ends fx_cmfb
