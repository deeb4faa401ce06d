* reference buffer loop phase margin with the array on its line
.include ../spice/refbuf.spice
.include ../spice/comparator.spice
.include ../spice/selector.spice
.include ../spice/sr_latch.spice
.include ../spice/slice.spice
.include ../spice/bias.spice

* Solve with KLU. With the default sparse solver every operating point at ss fell back to minutes of gmin
* stepping, and after the select alter it wandered past the rppd's vmax.
.option klu

* supplies, clock low so every comparator precharges
vdd vdd 0 {vdd}
vclock clock 0 0
vpd pd 0 0
vsel1 sel1_source 0 {vdd}
vsel0 sel0_source 0 {vdd}
rsel1 sel1_source sel1 1k
rsel0 sel0_source sel0 1k

* bias, and the REFCP and REFUP buffers from their ladder taps
xbias pd vbn vdd 0 bias
vtapc tapc_source 0 {vcm}
rtapc tapc_source tapc 20k
xbufc tapc innc outc vbn pd vdd 0 refbuf
vtapu tapu_source 0 {vcm + 0.03}
rtapu tapu_source tapu 20k
xbufu tapu innu outu vbn pd vdd 0 refbuf

* Break each loop with a large inductor and inject through a large capacitor, so the DC loop stays closed.
lbreakc outc innc 1e6
cinjectc innc injectc 1
vinjectc injectc 0 dc 0 ac 1
lbreaku outu innu 1e6
cinjectu innu injectu 1
vinjectu injectu 0 dc 0 ac 0

* REFCP line: isolation, 1.5 mm of Metal2 in three sections, decoupling as in adc_core
xisoc outc linec0 0 rppd w=1u l=4u
rlinec1 linec0 linec1 33
clinec1 linec1 0 50f
rlinec2 linec1 linec2 33
clinec2 linec2 0 50f
rlinec3 linec2 linec3 34
clinec3 linec3 0 50f
xdecc1 linec1 0 cap_cmim w=29.8u l=29.8u
xdecc2 linec2 0 cap_cmim w=29.8u l=29.8u
xdecc3 linec3 0 cap_cmim w=29.8u l=29.8u

* REFUP line, the same with the shifted lines' decoupling
xisou outu lineu0 0 rppd w=1u l=4u
rlineu1 lineu0 lineu1 33
clineu1 lineu1 0 50f
rlineu2 lineu1 lineu2 33
clineu2 lineu2 0 50f
rlineu3 lineu2 lineu3 34
clineu3 lineu3 0 50f
xdecu1 lineu1 0 cap_cmim w=14.9u l=14.9u
xdecu2 lineu2 0 cap_cmim w=14.9u l=14.9u
xdecu3 lineu3 0 cap_cmim w=14.9u l=14.9u

* other reference lines through their buffers' output impedance
vrefcn refcn_source 0 {vcm}
rrefcn refcn_source refcn 500
vrefun refun_source 0 {vcm - 0.03}
rrefun refun_source refun 500
vrefdp refdp_source 0 {vcm - 0.03}
rrefdp refdp_source refdp 500
vrefdn refdn_source 0 {vcm + 0.03}
rrefdn refdn_source refdn 500

* differential input at the common mode
vinp inp_source 0 {vcm}
vinn inn_source 0 {vcm}
rinp inp_source inp 100
rinn inn_source inn_in 100

* 31 slices along both lines
xslice0 clock inp inn_in linec1 refcn lineu1 refun refdp refdn sel1 sel0 dout0 vdd 0 slice
xslice1 clock inp inn_in linec1 refcn lineu1 refun refdp refdn sel1 sel0 dout1 vdd 0 slice
xslice2 clock inp inn_in linec1 refcn lineu1 refun refdp refdn sel1 sel0 dout2 vdd 0 slice
xslice3 clock inp inn_in linec1 refcn lineu1 refun refdp refdn sel1 sel0 dout3 vdd 0 slice
xslice4 clock inp inn_in linec1 refcn lineu1 refun refdp refdn sel1 sel0 dout4 vdd 0 slice
xslice5 clock inp inn_in linec1 refcn lineu1 refun refdp refdn sel1 sel0 dout5 vdd 0 slice
xslice6 clock inp inn_in linec1 refcn lineu1 refun refdp refdn sel1 sel0 dout6 vdd 0 slice
xslice7 clock inp inn_in linec1 refcn lineu1 refun refdp refdn sel1 sel0 dout7 vdd 0 slice
xslice8 clock inp inn_in linec1 refcn lineu1 refun refdp refdn sel1 sel0 dout8 vdd 0 slice
xslice9 clock inp inn_in linec1 refcn lineu1 refun refdp refdn sel1 sel0 dout9 vdd 0 slice
xslice10 clock inp inn_in linec2 refcn lineu2 refun refdp refdn sel1 sel0 dout10 vdd 0 slice
xslice11 clock inp inn_in linec2 refcn lineu2 refun refdp refdn sel1 sel0 dout11 vdd 0 slice
xslice12 clock inp inn_in linec2 refcn lineu2 refun refdp refdn sel1 sel0 dout12 vdd 0 slice
xslice13 clock inp inn_in linec2 refcn lineu2 refun refdp refdn sel1 sel0 dout13 vdd 0 slice
xslice14 clock inp inn_in linec2 refcn lineu2 refun refdp refdn sel1 sel0 dout14 vdd 0 slice
xslice15 clock inp inn_in linec2 refcn lineu2 refun refdp refdn sel1 sel0 dout15 vdd 0 slice
xslice16 clock inp inn_in linec2 refcn lineu2 refun refdp refdn sel1 sel0 dout16 vdd 0 slice
xslice17 clock inp inn_in linec2 refcn lineu2 refun refdp refdn sel1 sel0 dout17 vdd 0 slice
xslice18 clock inp inn_in linec2 refcn lineu2 refun refdp refdn sel1 sel0 dout18 vdd 0 slice
xslice19 clock inp inn_in linec2 refcn lineu2 refun refdp refdn sel1 sel0 dout19 vdd 0 slice
xslice20 clock inp inn_in linec3 refcn lineu3 refun refdp refdn sel1 sel0 dout20 vdd 0 slice
xslice21 clock inp inn_in linec3 refcn lineu3 refun refdp refdn sel1 sel0 dout21 vdd 0 slice
xslice22 clock inp inn_in linec3 refcn lineu3 refun refdp refdn sel1 sel0 dout22 vdd 0 slice
xslice23 clock inp inn_in linec3 refcn lineu3 refun refdp refdn sel1 sel0 dout23 vdd 0 slice
xslice24 clock inp inn_in linec3 refcn lineu3 refun refdp refdn sel1 sel0 dout24 vdd 0 slice
xslice25 clock inp inn_in linec3 refcn lineu3 refun refdp refdn sel1 sel0 dout25 vdd 0 slice
xslice26 clock inp inn_in linec3 refcn lineu3 refun refdp refdn sel1 sel0 dout26 vdd 0 slice
xslice27 clock inp inn_in linec3 refcn lineu3 refun refdp refdn sel1 sel0 dout27 vdd 0 slice
xslice28 clock inp inn_in linec3 refcn lineu3 refun refdp refdn sel1 sel0 dout28 vdd 0 slice
xslice29 clock inp inn_in linec3 refcn lineu3 refun refdp refdn sel1 sel0 dout29 vdd 0 slice
xslice30 clock inp inn_in linec3 refcn lineu3 refun refdp refdn sel1 sel0 dout30 vdd 0 slice

.save v(outc) v(innc) v(outu) v(innu)

.control
set num_threads=1

* all slices on REFC (select 11), none on REFU
ac dec 40 1k 10g
let loop = -v(outc) / v(innc)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
let margin = 180 + phase_at_unity
echo REFC line with all slices: unity_hz = $&unity_hz margin_deg = $&margin
alter vinjectc acmag = 0
alter vinjectu acmag = 1
ac dec 40 1k 10g
let loop = -v(outu) / v(innu)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
let margin = 180 + phase_at_unity
echo REFU line with no slice: unity_hz = $&unity_hz margin_deg = $&margin

* all slices on REFU (select 01), none on REFC
alter vsel1 dc = 0
ac dec 40 1k 10g
let loop = -v(outu) / v(innu)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
let margin = 180 + phase_at_unity
echo REFU line with all slices: unity_hz = $&unity_hz margin_deg = $&margin
alter vinjectu acmag = 0
alter vinjectc acmag = 1
ac dec 40 1k 10g
let loop = -v(outc) / v(innc)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
let margin = 180 + phase_at_unity
echo REFC line with no slice: unity_hz = $&unity_hz margin_deg = $&margin

* worst of the four
let worst = ac1.margin
if ac2.margin lt worst
  let worst = ac2.margin
end
if ac3.margin lt worst
  let worst = ac3.margin
end
if margin lt worst
  let worst = margin
end
echo phase_margin_deg = $&worst
.endc

.end
