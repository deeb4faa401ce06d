* bias start-up with six reference buffers on their lines
.include ../spice/bias.spice
.include ../spice/refbuf.spice

* Supply ramp, then PD held for 110 ns, so that the release starts from the power-down steady state. Each
* buffer lifts its line to VDD through the isolation resistor, and the deck checks every line before release.
vdd vdd 0 pwl(0 0 10n {vdd})
vdd1 vdd_probe 0 pwl(0 0 10n {vdd})
vpd pd_source 0 pwl(0 0 10n {vdd} 120n {vdd} 120.1n 0)
rpd pd_source pd 50

* bias
xbias pd vbn vdd 0 bias

* ladder taps at the common mode
vtap tap_source 0 {vcm}
rtap tap_source tap 20k
ctap tap 0 100f

* six buffers in unity gain on the same PD, the first one on its own supply
xbufcp tap bufcp bufcp vbn pd vdd_probe 0 refbuf
xbufcn tap bufcn bufcn vbn pd vdd 0 refbuf
xbufup tap bufup bufup vbn pd vdd 0 refbuf
xbufun tap bufun bufun vbn pd vdd 0 refbuf
xbufdp tap bufdp bufdp vbn pd vdd 0 refbuf
xbufdn tap bufdn bufdn vbn pd vdd 0 refbuf

* buffer isolation and line resistance, as in adc_core
xisocp bufcp refcp0 0 rppd w=1u l=4u
xisocn bufcn refcn0 0 rppd w=1u l=4u
xisoup bufup refup0 0 rppd w=1u l=4u
xisoun bufun refun0 0 rppd w=1u l=4u
xisodp bufdp refdp0 0 rppd w=1u l=4u
xisodn bufdn refdn0 0 rppd w=1u l=4u
rwrefcp1 refcp0 refcp1 30
rwrefcp2 refcp1 refcp2 30
rwrefcp3 refcp2 refcp3 30
rwrefcn1 refcn0 refcn1 30
rwrefcn2 refcn1 refcn2 30
rwrefcn3 refcn2 refcn3 30
rwrefup1 refup0 refup1 30
rwrefup2 refup1 refup2 30
rwrefup3 refup2 refup3 30
rwrefun1 refun0 refun1 30
rwrefun2 refun1 refun2 30
rwrefun3 refun2 refun3 30
rwrefdp1 refdp0 refdp1 30
rwrefdp2 refdp1 refdp2 30
rwrefdp3 refdp2 refdp3 30
rwrefdn1 refdn0 refdn1 30
rwrefdn2 refdn1 refdn2 30
rwrefdn3 refdn2 refdn3 30

* line decoupling, as in adc_core
xdecrefcp1 refcp1 0 cap_cmim w=29.8u l=29.8u
xdecrefcp2 refcp2 0 cap_cmim w=29.8u l=29.8u
xdecrefcp3 refcp3 0 cap_cmim w=29.8u l=29.8u
xdecrefcn1 refcn1 0 cap_cmim w=29.8u l=29.8u
xdecrefcn2 refcn2 0 cap_cmim w=29.8u l=29.8u
xdecrefcn3 refcn3 0 cap_cmim w=29.8u l=29.8u
xdecrefup1 refup1 0 cap_cmim w=14.9u l=14.9u
xdecrefup2 refup2 0 cap_cmim w=14.9u l=14.9u
xdecrefup3 refup3 0 cap_cmim w=14.9u l=14.9u
xdecrefun1 refun1 0 cap_cmim w=14.9u l=14.9u
xdecrefun2 refun2 0 cap_cmim w=14.9u l=14.9u
xdecrefun3 refun3 0 cap_cmim w=14.9u l=14.9u
xdecrefdp1 refdp1 0 cap_cmim w=14.9u l=14.9u
xdecrefdp2 refdp2 0 cap_cmim w=14.9u l=14.9u
xdecrefdp3 refdp3 0 cap_cmim w=14.9u l=14.9u
xdecrefdn1 refdn1 0 cap_cmim w=14.9u l=14.9u
xdecrefdn2 refdn2 0 cap_cmim w=14.9u l=14.9u
xdecrefdn3 refdn3 0 cap_cmim w=14.9u l=14.9u

* slices' gates on each section (11, 10 and 10 slices), with the trim's split of 21 slices on REFC and 5 each
* on REFU and REFD at 21 fF selected and 2.9 fF unselected
cslcp1 refcp1 0 167f
cslcp2 refcp2 0 152f
cslcp3 refcp3 0 152f
cslcn1 refcn1 0 167f
cslcn2 refcn2 0 152f
cslcn3 refcn3 0 152f
cslup1 refup1 0 64f
cslup2 refup2 0 58f
cslup3 refup3 0 58f
cslun1 refun1 0 64f
cslun2 refun2 0 58f
cslun3 refun3 0 58f
csldp1 refdp1 0 64f
csldp2 refdp2 0 58f
csldp3 refdp3 0 58f
csldn1 refdn1 0 64f
csldn2 refdn2 0 58f
csldn3 refdn3 0 58f

.save i(vdd1) v(vdd) v(vbn) v(refcp3) v(refcn3) v(refup3) v(refun3) v(refdp3) v(refdn3) @n.xbufcp.xm5.nsg13_lv_nmos[ids] @n.xbias.xmb6.nsg13_lv_nmos[ids]

.control
set num_threads=1
tran 50p 320n
linearize

let t_release = 120n
let t_end = 320n
let last = length(time) - 1
let first_final = floor(last * 300 / 320)
let before = floor(last * 119 / 320)
let start = 0

* check the power-down state just before release: every line at VDD
let vdd_final = v(vdd)[last]
foreach node refcp3 refcn3 refup3 refun3 refdp3 refdn3
  let level = v($node)[before]
  echo pd_{$node}_v = $&level
  if level lt (vdd_final - 20m)
    echo $node not at VDD before release
    let start = 1
  end
end

* settled tail current of one buffer, its supply current and the bias's own VBN leg
let itail = @n.xbufcp.xm5.nsg13_lv_nmos[ids]
let ibuf = -i(vdd1)
let ileg = @n.xbias.xmb6.nsg13_lv_nmos[ids]
let itail_final = mean(itail[first_final, last])
let ibuf_final = mean(ibuf[first_final, last])
let ileg_final = mean(ileg[first_final, last])
let itail_ua = itail_final * 1e6
let ibuf_ua = ibuf_final * 1e6
echo itail_ua = $&itail_ua
echo ibuf_ua = $&ibuf_ua

* last time outside the 5% band, the tail current for the row and the other two beside it
let outside = abs(itail - itail_final) gt (0.05 * itail_final)
let tail_start = (vecmax(time * outside) - t_release) * 1e9
let outside = abs(ibuf - ibuf_final) gt (0.05 * ibuf_final)
let supply_start_ns = (vecmax(time * outside) - t_release) * 1e9
let outside = abs(ileg - ileg_final) gt (0.05 * ileg_final)
let leg_start_ns = (vecmax(time * outside) - t_release) * 1e9
if tail_start lt 0
  let tail_start = 0
end
if supply_start_ns lt 0
  let supply_start_ns = 0
end
if leg_start_ns lt 0
  let leg_start_ns = 0
end
echo supply_start_ns = $&supply_start_ns
echo leg_start_ns = $&leg_start_ns

* Print the whole window for a tail current outside half to twice its 20 uA design value, because a bias
* that stays off settles at once to nanoamps and would pass the band test.
let design = 20e-6
if (itail_final lt (0.5 * design)) or (itail_final gt (2 * design))
  echo tail current off its design value
  let start = 1
end
if start eq 1
  let start_ns = (t_end - t_release) * 1e9
else
  let start_ns = tail_start
end
echo start_ns = $&start_ns

* Take the tail's peak deviation from its first turn inside the band, so that neither its approach into the
* band nor a start-up edge passing through it counts. A tail that never turns inside the band, or a start
* failed above, prints 100.
let deviation = (itail - itail_final) / itail_final * 100
let count = length(time)
let index = vector(count)
let slope = deviation[1, last] - deviation[0, last - 1]
let turning = (slope[0, last - 2] * slope[1, last - 1]) le 0
let settled = (abs(deviation[1, last - 1]) le 5) and (time[1, last - 1] gt t_release)
let turn = vecmin(index[1, last - 1] + (1 - (turning and settled)) * count)
if (start eq 1) or (turn ge count)
  let tail_peak_pct = 100
else
  let later = index ge turn
  let high = vecmax(deviation * later)
  let low = vecmin(deviation * later)
  if high ge (0 - low)
    let tail_peak_pct = high
  else
    let tail_peak_pct = low
  end
end
echo tail_peak_pct = $&tail_peak_pct
.endc

.end
