* Reference buffer

.subckt refbuf INP INN OUT VBN PD VDD VSS

* invert PD
xmi1p pdb PD VDD VDD sg13_lv_pmos w=1u l=0.13u  $ static gate drive for 70 um of switches, no speed need
xmi1n pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ static gate drive for 70 um of switches, no speed need

* input pair
xm1 n1 INN tail VSS sg13_lv_nmos w=20u l=1u ng=2  $ 10.8 uA at tt, 5.6 at ss, 18.4 at ff, long for a V_T sigma of 0.87 mV
xm2 n2 INP tail VSS sg13_lv_nmos w=20u l=1u ng=2  $ 10.8 uA at tt, 5.6 at ss, 18.4 at ff, long for a V_T sigma of 0.87 mV

* mirror load
xm3 n1 n1 VDD VDD sg13_lv_pmos w=2u l=0.5u  $ 10.8 uA at tt, short enough to keep the mirror pole high
xm4 n2 n1 VDD VDD sg13_lv_pmos w=2u l=0.5u  $ 10.8 uA at tt, short enough to keep the mirror pole high

* Open the tail and the sink at their sources in power-down. A grounded VBN alone leaves
* about 0.6 uA of subthreshold leakage in xm5 and 3 uA in xm7 at ff and 105 C.
* tail
xm5 tail VBN tail_foot VSS sg13_lv_nmos w=20u l=0.5u ng=2  $ a quarter of xmb6, 21.6 uA at tt, 11.3 at ss, 36.8 at ff, V_DS,sat 96 mV at tt and 67 at ss
xm8 tail_foot pdb VSS VSS sg13_lv_nmos w=10u l=0.13u  $ a sixth of xm9 for the same drop (1.3 mV at tt), so the feet add no systematic offset

* output stage
xm6 OUT n2 VDD VDD sg13_lv_pmos w=24u l=0.5u ng=12  $ twelve of xm4's 2 um fingers, so the ratio carries no narrow-width error
xm7 OUT VBN sink_foot VSS sg13_lv_nmos w=90u l=0.5u ng=9  $ 123 uA at tt, 72 at ss, 192 at ff, its larger V_DS lifts the 4.5 width ratio to 5.7
xm9 sink_foot pdb VSS VSS sg13_lv_nmos w=60u l=0.13u ng=6  $ 2.1 mV drop at the 192 uA sink of ff, since 5 mV already cost 7% of the sink current

* Lift the output to VDD in power-down. Behind its isolation resistor the output otherwise floats, and the
* macro's power-down operating point failed at ss. Grounding it instead needed a clamp on n2 to keep xm6
* off, and n2 then took 25 ns longer to slew down on wake at ss.
xm10 OUT pdb VDD VDD sg13_lv_pmos w=2u l=0.13u  $ off with its own source and gate at VDD while active

* Miller compensation
xrz n2 zc VSS rppd w=1u l=6u  $ 1.6 kOhm at tt, above xm6's 1/gm of 1.1 kOhm, puts the zero in the left half-plane near 450 MHz
xcc zc OUT cap_cmim w=21u l=21u  $ 0.66 pF

.ends refbuf
