* Three-way reference selector

.subckt selector SEL1 SEL0 REFCP REFCN REFUP REFUN REFDP REFDN REFP REFN VDD VSS

* invert select bits
xm1 sel1b SEL1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ static decode: minimum size
xm2 sel1b SEL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ static decode: minimum size
xm3 sel0b SEL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ static decode: minimum size
xm4 sel0b SEL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ static decode: minimum size

* decode 01 to REFU
xm5 upb sel1b VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ static decode: minimum size
xm6 upb SEL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ static decode: minimum size
xm7 upb sel1b upstack VSS sg13_lv_nmos w=0.15u l=0.13u  $ static decode: minimum size
xm8 upstack SEL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ static decode: minimum size
xm9 up upb VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ static decode: minimum size
xm10 up upb VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ static decode: minimum size

* decode 10 to REFD
xm11 downb SEL1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ static decode: minimum size
xm12 downb sel0b VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ static decode: minimum size
xm13 downb SEL1 downstack VSS sg13_lv_nmos w=0.15u l=0.13u  $ static decode: minimum size
xm14 downstack sel0b VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ static decode: minimum size
xm15 down downb VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ static decode: minimum size
xm16 down downb VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ static decode: minimum size

* decode 00 and 11 to REFC
xm17 centreb upb VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ static decode: minimum size
xm18 centreb downb VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ static decode: minimum size
xm19 centreb upb centrestack VSS sg13_lv_nmos w=0.15u l=0.13u  $ static decode: minimum size
xm20 centrestack downb VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ static decode: minimum size
xm21 centre centreb VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ static decode: minimum size
xm22 centre centreb VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ static decode: minimum size

* centre gates
xm23 REFCP centre REFP VSS sg13_lv_nmos w=1.2u l=0.13u  $ tg nmos: nearly off at 0.54 V and ss, helps the pmos
xm24 REFCP centreb REFP VDD sg13_lv_pmos w=2.4u l=0.13u  $ tg pmos: at 0.54 V and ss the gate node recovers to 1 mV within the 10 ns half period
xm25 REFCN centre REFN VSS sg13_lv_nmos w=1.2u l=0.13u  $ tg nmos: nearly off at 0.54 V and ss, helps the pmos
xm26 REFCN centreb REFN VDD sg13_lv_pmos w=2.4u l=0.13u  $ tg pmos: at 0.54 V and ss the gate node recovers to 1 mV within the 10 ns half period

* up gates
xm27 REFUP up REFP VSS sg13_lv_nmos w=1.2u l=0.13u  $ tg nmos: nearly off at 0.54 V and ss, helps the pmos
xm28 REFUP upb REFP VDD sg13_lv_pmos w=2.4u l=0.13u  $ tg pmos: at 0.54 V and ss the gate node recovers to 1 mV within the 10 ns half period
xm29 REFUN up REFN VSS sg13_lv_nmos w=1.2u l=0.13u  $ tg nmos: nearly off at 0.54 V and ss, helps the pmos
xm30 REFUN upb REFN VDD sg13_lv_pmos w=2.4u l=0.13u  $ tg pmos: at 0.54 V and ss the gate node recovers to 1 mV within the 10 ns half period

* down gates
xm31 REFDP down REFP VSS sg13_lv_nmos w=1.2u l=0.13u  $ tg nmos: nearly off at 0.54 V and ss, helps the pmos
xm32 REFDP downb REFP VDD sg13_lv_pmos w=2.4u l=0.13u  $ tg pmos: at 0.54 V and ss the gate node recovers to 1 mV within the 10 ns half period
xm33 REFDN down REFN VSS sg13_lv_nmos w=1.2u l=0.13u  $ tg nmos: nearly off at 0.54 V and ss, helps the pmos
xm34 REFDN downb REFN VDD sg13_lv_pmos w=2.4u l=0.13u  $ tg pmos: at 0.54 V and ss the gate node recovers to 1 mV within the 10 ns half period

.ends selector
