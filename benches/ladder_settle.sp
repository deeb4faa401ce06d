* ladder tap settling from power-down
.include ../spice/bias.spice
.include ../spice/ladder.spice
.include ../spice/tg_mux2.spice
.include ../spice/refbuf.spice

* supplies and bench reference
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 10

* power-down released at 20 ns from its steady state
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_source pd 50

* bias
xbias pd vbn vdd 0 bias

* ladder at the codes of seed 7's trim at tt: CP 14, CN 17, UP 5, UN 5, DP 8, DN 8
xladder vref pd
+ 0 vdd vdd vdd 0
+ vdd 0 0 0 vdd
+ 0 0 vdd 0 vdd
+ 0 0 vdd 0 vdd
+ 0 vdd 0 0 0
+ 0 vdd 0 0 0
+ tcp tcn tup tun tdp tdn vdd 0 ladder

* six buffers in unity gain
xbufcp tcp bufcp bufcp vbn pd vdd 0 refbuf
xbufcn tcn bufcn bufcn vbn pd vdd 0 refbuf
xbufup tup bufup bufup vbn pd vdd 0 refbuf
xbufun tun bufun bufun vbn pd vdd 0 refbuf
xbufdp tdp bufdp bufdp vbn pd vdd 0 refbuf
xbufdn tdn bufdn bufdn vbn pd vdd 0 refbuf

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

* The operating point with PD high is the power-down steady state, lines at VDD. It needs more iterations at ss.
.option itl1=2000 itl6=2000

.save v(vdd) v(vref) v(tcp) v(tcn) v(tup) v(tun) v(tdp) v(tdn) v(refcp3) v(refcn3) v(refup3) v(refun3) v(refdp3) v(refdn3) v(xladder.t24) i(vref)

.control
set num_threads=1
tran 0.2n 320n
linearize

let t_release = 20n
let t_end = 320n
let last = length(time) - 1
let first_final = floor(last * 300 / 320)
let vcm_bench = mean(v(vref)[first_final, last]) * 2 / 3
let before = floor(last * 19 / 320)
let drained = 1

* check the power-down state from the start to the release: every line at VDD
foreach node refcp3 refcn3 refup3 refun3 refdp3 refdn3
  let lowest = vecmin(v($node)[0, before])
  echo pd_{$node}_v = $&lowest
  if lowest lt (v(vdd)[0] - 20m)
    echo $node not at VDD in power-down
    let drained = 0
  end
end

* time each buffer input (t) and line's far end (ref) to 1 mV, after checking both against the tap map
compose taps values 30 33 37 27 24 40 30 33 37 27 24 40
compose worst values 0 0
let index = 0
foreach node tcp tcn tup tun tdp tdn refcp3 refcn3 refup3 refun3 refdp3 refdn3
  let wave = v($node)
  let final = mean(wave[first_final, last])
  let drift_mv = abs(wave[last] - wave[first_final]) * 1e3
  let error_mv = (final - vcm_bench - (taps[index] - 32) * 2e-3) * 1e3
  let outside = abs(wave - final) gt 1e-3
  let settle = (vecmax(time * outside) - t_release) * 1e9
  if (drift_mv gt 0.2) or (abs(error_mv) gt 5) or (drained eq 0)
    echo $node failed: drift $&drift_mv mV, $&error_mv mV off the tap map
    let settle = (t_end - t_release) * 1e9
  end
  if settle lt 0
    let settle = 0
  end
  echo settle_{$node}_ns = $&settle
  let kind = floor(index / 6)
  if settle gt worst[kind]
    let worst[kind] = settle
  end
  let index = index + 1
end

* the string alone, at the lowest tap in use
let wave = v(xladder.t24)
let final = mean(wave[first_final, last])
let outside = abs(wave - final) gt 1e-3
let string_settle_ns = (vecmax(time * outside) - t_release) * 1e9
echo string_settle_ns = $&string_settle_ns

let string_ua = -mean(i(vref)[first_final, last]) * 1e6
let tap_settle_ns = worst[0]
let line_settle_ns = worst[1]
echo string_ua = $&string_ua
echo line_settle_ns = $&line_settle_ns
echo tap_settle_ns = $&tap_settle_ns
.endc

.end
