* A hand-written extraction in Magic's form, for tests/test_fingers.py
.subckt amp VDD VSS INP OUT
X0 VDD INP t VDD sg13_lv_pmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.4u pre_layout=0
X1 t INP VDD VDD sg13_lv_pmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.4u pre_layout=0
X2 VDD INP t VDD sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.4u pre_layout=0
X3 VDD INP t VDD sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.4u pre_layout=0
X4 OUT t VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.18u pre_layout=0 m=2
X5 OUT t VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.18u pre_layout=0
X6 OUT t VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.35u pre_layout=0
X7 t OUT cap_cmim l=28.3u w=28.3u
X8 t n1 VSS rppd l=45u w=0.5u
Cw0 t VSS 1.5f
.ends amp
