* bank, extracted by Magic
.subckt bank A B T VCM VSS
X0 s T A VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.2u
X1 A T s VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.2u
X2 s B cap_cmim l=8u w=8u
X3 B B cap_cmim l=8u w=8u
X4 s n1 VSS rppd l=10u w=0.5u
X5 n1 n2 VSS rppd l=20u w=0.5u
X6 n2 VCM VSS rppd l=10u w=0.5u
C0 n1 VSS 4e-15
C1 n2 VSS 8e-15
C2 n1 f1 1e-15
C3 A B 2e-15
C4 s VSS 1e-15
Rfloat0 f1 0 1e15
.ends bank
