* Transmission-gate 2-to-1 mux

.subckt tg_mux2 A B S SB Y WELL VSS

* A passes while S is low
xna A SB Y VSS sg13_lv_nmos w=4u l=0.13u  $ n-half carries the low taps
xpa A S Y WELL sg13_lv_pmos w=12u l=0.13u  $ p-half carries the high taps and most of the middle

* B passes while S is high
xnb B S Y VSS sg13_lv_nmos w=4u l=0.13u  $ n-half carries the low taps
xpb B SB Y WELL sg13_lv_pmos w=12u l=0.13u  $ p-half carries the high taps and most of the middle

.ends tg_mux2
