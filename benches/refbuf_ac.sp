* reference buffer loop phase margin with the array on its line
.include ../spice/refbuf.spice
.include ../spice/comparator.spice
.include ../spice/selector.spice
.include ../spice/sr_latch.spice
.include ../spice/slice.spice
.include ../spice/bias.spice

* supplies, clock low so every comparator precharges
vdd vdd 0 {vdd}
vclock clock 0 0
vpd pd 0 0
vsel1 sel1_source 0 {vdd}
vsel0 sel0_source 0 {vdd}
rsel1 sel1_source sel1 1k
rsel0 sel0_source sel0 1k

* bias and the REFCP buffer from its ladder tap
xbias pd vbn vdd 0 bias
vtap tap_source 0 {vcm}
rtap tap_source tap 20k
xbuf tap inn out vbn pd vdd 0 refbuf

* Break the loop with a large inductor and inject through a large capacitor, so the DC loop stays closed.
lbreak out inn 1e6
cinject inn inject 1
vinject inject 0 dc 0 ac 1

* REFCP line, 1.5 mm of Metal2 in three sections
rline1 out line1 33
cline1 line1 0 50f
rline2 line1 line2 33
cline2 line2 0 50f
rline3 line2 line3 34
cline3 line3 0 50f

* other reference lines through their buffers' output impedance
vrefcn refcn_source 0 {vcm}
rrefcn refcn_source refcn 500
vrefup refup_source 0 {vcm + 0.03}
rrefup refup_source refup 500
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

* 31 slices along the line
xslice0 clock inp inn_in line1 refcn refup refun refdp refdn sel1 sel0 dout0 vdd 0 slice
xslice1 clock inp inn_in line1 refcn refup refun refdp refdn sel1 sel0 dout1 vdd 0 slice
xslice2 clock inp inn_in line1 refcn refup refun refdp refdn sel1 sel0 dout2 vdd 0 slice
xslice3 clock inp inn_in line1 refcn refup refun refdp refdn sel1 sel0 dout3 vdd 0 slice
xslice4 clock inp inn_in line1 refcn refup refun refdp refdn sel1 sel0 dout4 vdd 0 slice
xslice5 clock inp inn_in line1 refcn refup refun refdp refdn sel1 sel0 dout5 vdd 0 slice
xslice6 clock inp inn_in line1 refcn refup refun refdp refdn sel1 sel0 dout6 vdd 0 slice
xslice7 clock inp inn_in line1 refcn refup refun refdp refdn sel1 sel0 dout7 vdd 0 slice
xslice8 clock inp inn_in line1 refcn refup refun refdp refdn sel1 sel0 dout8 vdd 0 slice
xslice9 clock inp inn_in line1 refcn refup refun refdp refdn sel1 sel0 dout9 vdd 0 slice
xslice10 clock inp inn_in line2 refcn refup refun refdp refdn sel1 sel0 dout10 vdd 0 slice
xslice11 clock inp inn_in line2 refcn refup refun refdp refdn sel1 sel0 dout11 vdd 0 slice
xslice12 clock inp inn_in line2 refcn refup refun refdp refdn sel1 sel0 dout12 vdd 0 slice
xslice13 clock inp inn_in line2 refcn refup refun refdp refdn sel1 sel0 dout13 vdd 0 slice
xslice14 clock inp inn_in line2 refcn refup refun refdp refdn sel1 sel0 dout14 vdd 0 slice
xslice15 clock inp inn_in line2 refcn refup refun refdp refdn sel1 sel0 dout15 vdd 0 slice
xslice16 clock inp inn_in line2 refcn refup refun refdp refdn sel1 sel0 dout16 vdd 0 slice
xslice17 clock inp inn_in line2 refcn refup refun refdp refdn sel1 sel0 dout17 vdd 0 slice
xslice18 clock inp inn_in line2 refcn refup refun refdp refdn sel1 sel0 dout18 vdd 0 slice
xslice19 clock inp inn_in line2 refcn refup refun refdp refdn sel1 sel0 dout19 vdd 0 slice
xslice20 clock inp inn_in line3 refcn refup refun refdp refdn sel1 sel0 dout20 vdd 0 slice
xslice21 clock inp inn_in line3 refcn refup refun refdp refdn sel1 sel0 dout21 vdd 0 slice
xslice22 clock inp inn_in line3 refcn refup refun refdp refdn sel1 sel0 dout22 vdd 0 slice
xslice23 clock inp inn_in line3 refcn refup refun refdp refdn sel1 sel0 dout23 vdd 0 slice
xslice24 clock inp inn_in line3 refcn refup refun refdp refdn sel1 sel0 dout24 vdd 0 slice
xslice25 clock inp inn_in line3 refcn refup refun refdp refdn sel1 sel0 dout25 vdd 0 slice
xslice26 clock inp inn_in line3 refcn refup refun refdp refdn sel1 sel0 dout26 vdd 0 slice
xslice27 clock inp inn_in line3 refcn refup refun refdp refdn sel1 sel0 dout27 vdd 0 slice
xslice28 clock inp inn_in line3 refcn refup refun refdp refdn sel1 sel0 dout28 vdd 0 slice
xslice29 clock inp inn_in line3 refcn refup refun refdp refdn sel1 sel0 dout29 vdd 0 slice
xslice30 clock inp inn_in line3 refcn refup refun refdp refdn sel1 sel0 dout30 vdd 0 slice

.save v(out) v(inn)

.control
set num_threads=1

* all slices on REFC (select 11)
ac dec 40 1k 10g
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
let margin = 180 + phase_at_unity
echo all slices on the line: unity_hz = $&unity_hz margin_deg = $&margin

* no slice on the line (select 01, REFU)
alter vsel1 dc = 0
ac dec 40 1k 10g
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
let margin = 180 + phase_at_unity
echo no slice on the line: unity_hz = $&unity_hz margin_deg = $&margin

* worse of the two
let worst = margin
if ac1.margin lt margin
  let worst = ac1.margin
end
echo phase_margin_deg = $&worst
.endc

.end
