* ladder tap settling from power-down
.include ../spice/bias.spice
.include ../spice/ladder.spice
.include ../spice/tg_mux2.spice
.include ../spice/refbuf.spice

* supplies and bench reference
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 10

* power-down released at 20 ns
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
xbufcp tcp lcp lcp vbn pd vdd 0 refbuf
xbufcn tcn lcn lcn vbn pd vdd 0 refbuf
xbufup tup lup lup vbn pd vdd 0 refbuf
xbufun tun lun lun vbn pd vdd 0 refbuf
xbufdp tdp ldp ldp vbn pd vdd 0 refbuf
xbufdn tdn ldn ldn vbn pd vdd 0 refbuf

* reference lines
clcp lcp 0 300f
clcn lcn 0 300f
clup lup 0 300f
clun lun 0 300f
cldp ldp 0 300f
cldn ldn 0 300f

* Drain the buffer outputs before the release, because that is the worst power-down state.
* The operating point needs more iterations at ss, because the transient operating point that ngspice falls
* back to drops the initial conditions and leaves the lines near 0.84 V.
.option itl1=2000 itl6=2000
.ic v(lcp)=0 v(lcn)=0 v(lup)=0 v(lun)=0 v(ldp)=0 v(ldn)=0

.save v(vref) v(tcp) v(tcn) v(tup) v(tun) v(tdp) v(tdn) v(lcp) v(lcn) v(lup) v(lun) v(ldp) v(ldn) v(xladder.t24) i(vref)

.control
set num_threads=1
tran 50p 320n
linearize

let t_release = 20n
let t_end = 320n
let last = length(time) - 1
let first_final = floor(last * 300 / 320)
let vcm_bench = mean(v(vref)[first_final, last]) * 2 / 3
let before = floor(last * 19 / 320)
let drained = 1

* check the worst power-down state at release
foreach node lcp lcn lup lun ldp ldn
  let start = vecmax(abs(v($node)[0, before]))
  if start gt 50m
    echo $node not drained before release: $&start V
    let drained = 0
  end
end

* time each buffer input (t) and output (l) to 1 mV, after checking both against the tap map
compose taps values 30 33 37 27 24 40 30 33 37 27 24 40
compose worst values 0 0
let index = 0
foreach node tcp tcn tup tun tdp tdn lcp lcn lup lun ldp ldn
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
