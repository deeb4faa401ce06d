* slice, extracted: devices renumbered, xm3 in two fingers, one dummy
.subckt slice A B OUT VDD VSS
X0 xpair_tail B OUT VSS sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.13u
X1 OUT A xpair_tail VSS sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.13u
X2 VDD A OUT VDD sg13_lv_pmos w=2u l=0.5u m=2
X3 OUT A VDD VDD sg13_lv_pmos w=2u l=0.5u m=2
X4 VSS VSS xpair_tail VSS sg13_lv_nmos w=1u l=0.13u
X5 OUT VSS VSS rppd w=0.5u l=10u
C0 OUT VSS 1.2f
C1 xpair_tail VSS 0.4f
.ends slice
