* tail current with known waveforms
vdd vdd 0 pwl(0 0 10n 1.2)
vdd1 vdd_probe 0 pwl(0 0 10n 1.2)
rbuf vdd_probe 0 15k

* lines at VDD before release
vrefcp3 refcp3 0 1.2
vrefcn3 refcn3 0 1.2
vrefup3 refup3 0 1.2
vrefun3 refun3 0 1.2
vrefdp3 refdp3 0 1.2
vrefdn3 refdn3 0 1.2

* VBN leg current, in volts
vleg leg 0 50u
