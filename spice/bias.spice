* Constant-gm bias

.subckt bias PD VBN VDD VSS

* invert PD
xmi1p pdb PD VDD VDD sg13_lv_pmos w=1u l=0.13u  $ static gate drive, no speed need
xmi1n pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ static gate drive, no speed need

* Open the core at the foot of xrs in power-down. With vbp clamped to VDD and core
* grounded, the 80 um xmb2 otherwise leaks about 3 uA at ff and 105 C.
* beta multiplier core
xmb1 core core VSS VSS sg13_lv_nmos w=20u l=0.5u ng=2  $ core diode: 21 uA at tt, 13 uA at ss, 33 uA at ff
xmb2 vbp core src VSS sg13_lv_nmos w=80u l=0.5u ng=8  $ four times xmb1, sets the gm of the loop
xrs src core_foot VSS rppd w=1u l=11u  $ about 2.9 kOhm, 20 uA core at tt
xmb7 core_foot pdb VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2  $ about 30 Ohm, 1% of xrs
xmb3 vbp vbp VDD VDD sg13_lv_pmos w=8u l=1u  $ mirror diode, long for equal branch currents
xmb4 core vbp VDD VDD sg13_lv_pmos w=8u l=1u  $ mirror output into the core diode

* The buffers hang on a diode of their own rather than on the core diode. Any load
* on VBN (gate leakage at ff, or the solver's gmin on each gate) would otherwise be
* fed back around the loop and pull the core towards its zero state.
* The leg runs at four times the core current. While the lines recover after a wake,
* the six outputs' gate-drain charge flows into VBN for about 25 ns, far longer than
* VBN's time constant, and the tails follow it. With a leg at the core current they
* rose 5.2% at ss.
* VBN output branch
xmb5 VBN vbp VDD VDD sg13_lv_pmos w=32u l=1u ng=4  $ four times xmb4: 85 uA at tt, 52 uA at ss, 133 uA at ff
xmb6 VBN VBN VSS VSS sg13_lv_nmos w=80u l=0.5u ng=8  $ four times xmb1, at the density the buffer tails and sinks copy

* Keep the sense pull-up in the microamp range. A pull-up of a few nanoamps leaves
* the sense node floating, and the operating point at ss then failed with six buffers.
* start-up sense
xms1 sense_mid core VDD VDD sg13_lv_pmos w=0.5u l=1u  $ strong enough that xms2 alone sets the pull-up
xms2 sense PD sense_mid VDD sg13_lv_pmos w=0.15u l=2u  $ opens the pull-up in power-down, limits it to 1.6 uA at ss and 3 uA at ff
xms3 sense core VSS VSS sg13_lv_nmos w=10u l=0.5u  $ half the diode density, trips at a quarter of the settled core current or below
xms4 sense PD VSS VSS sg13_lv_nmos w=1u l=0.13u  $ holds the start-up off in power-down

* start-up kick
xms5 vbp sense VSS VSS sg13_lv_nmos w=4u l=0.13u  $ pulls the PMOS gates hard, charges about 3 pF of mirror gates on VBN within 40 ns

* power-down clamps
xmc1 VBN PD VSS VSS sg13_lv_nmos w=2u l=0.13u  $ grounds every NMOS mirror gate
xmc3 core PD VSS VSS sg13_lv_nmos w=1u l=0.13u  $ empties the core diode, so the start-up always sees a cold core on wake
xmc2 vbp pdb VDD VDD sg13_lv_pmos w=2u l=0.13u  $ lifts every PMOS mirror gate to VDD

.ends bias
