* reference buffer offset over the ladder range
.include ../spice/bias.spice
.include ../spice/refbuf.spice

vdd vdd 0 {vdd}
vpd pd 0 0
xbias pd vbn vdd 0 bias

* ladder tap and unity-gain buffer
vtap_source tap_source 0 {vcm}
rtap tap_source tap 2k
xbuf tap out out vbn pd vdd 0 refbuf
cline out 0 300f

.save v(out) v(tap) v(xbuf.tail) v(xbuf.tail_foot) @n.xbuf.xm5.nsg13_lv_nmos[ids] @n.xbuf.xm5.nsg13_lv_nmos[gm]

.control
set num_threads=1

* sweep the tap over the ladder range
dc vtap_source 0.536 0.664 0.002
let offset_mv = (v(out) - v(tap)) * 1e3
let offset_max_mv = vecmax(abs(offset_mv))
let offset_bottom_mv = offset_mv[0]
let offset_top_mv = offset_mv[length(offset_mv) - 1]
echo offset_bottom_mv = $&offset_bottom_mv
echo offset_top_mv = $&offset_top_mv
echo offset_max_mv = $&offset_max_mv

* tail headroom at the bottom of the range, with V_DS,sat taken as 2 I_D / g_m
alter vtap_source dc = 0.536
op
let tail_vds = v(xbuf.tail) - v(xbuf.tail_foot)
let tail_vdsat = 2 * @n.xbuf.xm5.nsg13_lv_nmos[ids] / @n.xbuf.xm5.nsg13_lv_nmos[gm]
let tail_vdsat_mv = tail_vdsat * 1e3
let tail_headroom_mv = (tail_vds - tail_vdsat) * 1e3
echo tail_vdsat_mv = $&tail_vdsat_mv
echo tail_headroom_mv = $&tail_headroom_mv
.endc

.end
