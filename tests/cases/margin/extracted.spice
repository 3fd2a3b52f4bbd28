* ------------------------------------------------------------------------------
* extracted.spice    flat extraction of block with two dummies
* ------------------------------------------------------------------------------

.subckt block VDD VSS IN OUT
X0 VSS IN IN VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=2u
X1 IN IN VSS VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=2u
X2 VSS IN IN VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=2u
X3 VDD bias OUT VDD sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=10u l=1u
X4 OUT bias VDD VDD sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=10u l=1u
X5 bias bias VDD VDD sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=10u l=1u
X6 xu_s IN VSS VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=2u
X7 VSS IN xu_s VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=2u
X8 OUT IN xu_s VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=0.5u
X9 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=2u
X10 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=10u l=1u
X11 bias a0 VSS rppd l=10u w=0.5u
R0 a0 VSS 0.1
C0 OUT VSS 2f
.ends block
