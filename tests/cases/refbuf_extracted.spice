* refbuf, extracted by Magic: every device, a few of its wiring capacitors
.subckt refbuf INP INN OUT VBN PD VDD VSS
X0 VDD VDD VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=9.6418p ps=66.33u w=2u l=0.5u pre_layout=0
X1 sink_foot pdb VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.13u pre_layout=0
X2 VDD n1 n1 VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X3 n1 INN tail VSS sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X4 VSS pdb sink_foot VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X5 zc n2 VSS rppd l=6u w=1u b=0
X6 sink_foot VBN OUT VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X7 sink_foot pdb VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X8 VDD VDD VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.5u pre_layout=0
X9 OUT n2 VDD VDD sg13_lv_pmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.5u pre_layout=0
X10 OUT VBN sink_foot VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X11 VSS pdb sink_foot VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X12 sink_foot pdb VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X13 tail VBN tail_foot VSS sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X14 pdb PD VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X15 VSS pdb sink_foot VSS sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X16 sink_foot VBN OUT VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X17 n2 INP tail VSS sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X18 OUT VBN sink_foot VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X19 tail_foot VBN tail VSS sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X20 OUT n2 VDD VDD sg13_lv_pmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.5u pre_layout=0
X21 tail INN n1 VSS sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X22 tail_foot pdb VSS VSS sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.13u pre_layout=0
X23 OUT VBN sink_foot VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X24 zc OUT cap_cmim l=21u w=21u
X25 VDD n2 OUT VDD sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.5u pre_layout=0
X26 VSS VSS VSS VSS sg13_lv_nmos ad=3.4p pd=20.68u as=42.2086p ps=0.16747m w=10u l=1u pre_layout=0
X27 VSS VSS VSS VSS sg13_lv_nmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=1u pre_layout=0
X28 OUT pdb VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X29 OUT VBN sink_foot VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X30 sink_foot VBN OUT VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X31 pdb PD VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X32 n2 n1 VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X33 tail INP n2 VSS sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X34 sink_foot VBN OUT VSS sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X35 sink_foot VBN OUT VSS sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
Cw0 INN INP 9.2305e-16
Cw21 OUT VSS 7.30215e-15
Cw29 OUT zc 1.49526e-15
Cw40 VBN tail 5.899e-16
Cw70 tail tail_foot 9.8596e-16
Rfloat0 net_23_2_41 0 1e15
.ends refbuf
