* refbuf, extracted by Magic: every device, a few of its wiring capacitors
.subckt refbuf INP INN OUT VBN PD VDD VSS
X0 VDD VDD VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=9.8958p ps=69.85u w=2u l=0.5u pre_layout=0
X1 sink_foot pdb VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.13u pre_layout=0
X2 VDD n1 n1 VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X3 pdb PD VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X4 n1 INN tail VSS sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X5 VSS pdb sink_foot VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X6 zc n2 VSS rppd l=6u w=1u b=0
X7 OUT n2 VDD VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X8 sink_foot VBN OUT VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X9 sink_foot pdb VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X10 VDD VDD VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.5u pre_layout=0
X11 OUT VBN sink_foot VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X12 VSS pdb sink_foot VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X13 sink_foot pdb VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X14 OUT n2 VDD VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X15 VDD n2 OUT VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X16 tail VBN tail_foot VSS sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X17 VDD n2 OUT VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X18 VSS pdb sink_foot VSS sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X19 sink_foot VBN OUT VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X20 n2 INP tail VSS sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X21 VDD n2 OUT VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X22 OUT pdb VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X23 OUT VBN sink_foot VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X24 OUT n2 VDD VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X25 OUT n2 VDD VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X26 tail_foot VBN tail VSS sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X27 OUT n2 VDD VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X28 tail INN n1 VSS sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X29 tail_foot pdb VSS VSS sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.13u pre_layout=0
X30 OUT VBN sink_foot VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X31 zc OUT cap_cmim l=21u w=21u
X32 VDD n2 OUT VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X33 VDD n2 OUT VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X34 VSS VSS VSS VSS sg13_lv_nmos ad=3.4p pd=20.68u as=55.3484p ps=0.26801m w=10u l=1u pre_layout=0
X35 VSS VSS VSS VSS sg13_lv_nmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=1u pre_layout=0
X36 OUT VBN sink_foot VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X37 sink_foot VBN OUT VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X38 VDD n2 OUT VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X39 pdb PD VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X40 n2 n1 VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X41 OUT n2 VDD VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X42 tail INP n2 VSS sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X43 sink_foot VBN OUT VSS sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X44 sink_foot VBN OUT VSS sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
Cw0 INN INP 9.2244e-16
Cw18 OUT VBN 2.02635e-15
Cw20 OUT VSS 7.24793e-15
Cw28 OUT zc 1.4941e-15
Cw39 VBN tail 5.8551e-16
Cw68 tail tail_foot 9.8594e-16
Rfloat0 net_23_2_41 0 1e15
.ends refbuf
