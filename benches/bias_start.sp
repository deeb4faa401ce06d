* bias start-up with six reference buffers
.include ../spice/bias.spice
.include ../spice/refbuf.spice

* supply ramp and power-down release
vdd vdd 0 pwl(0 0 10n {vdd})
vdd1 vdd_probe 0 pwl(0 0 10n {vdd})
vpd pd_source 0 pwl(0 0 10n {vdd} 20n {vdd} 20.1n 0)
rpd pd_source pd 50

* bias
xbias pd vbn vdd 0 bias

* ladder taps at the common mode
vtap tap_source 0 {vcm}
rtap tap_source tap 20k
ctap tap 0 100f

* six buffers in unity gain on the same PD, the first one on its own supply
xbuf1 tap out1 out1 vbn pd vdd_probe 0 refbuf
xbuf2 tap out2 out2 vbn pd vdd 0 refbuf
xbuf3 tap out3 out3 vbn pd vdd 0 refbuf
xbuf4 tap out4 out4 vbn pd vdd 0 refbuf
xbuf5 tap out5 out5 vbn pd vdd 0 refbuf
xbuf6 tap out6 out6 vbn pd vdd 0 refbuf

* reference lines
cl1 out1 0 300f
cl2 out2 0 300f
cl3 out3 0 300f
cl4 out4 0 300f
cl5 out5 0 300f
cl6 out6 0 300f

.save i(vdd1) v(vbn)

.control
set num_threads=1
tran 50p 220n
linearize

* settled current of one buffer
let ibuf = -i(vdd1)
let t_release = 20n
let t_end = 220n
let last = length(time) - 1
let first_final = floor(last * 200 / 220)
let ifinal = mean(ibuf[first_final, last])
let ibuf_ua = ifinal * 1e6
echo ibuf_ua = $&ibuf_ua

* last time outside the 5% band
let outside = abs(ibuf - ifinal) gt (0.05 * ifinal)
let t_last = vecmax(time * outside)
let start = (t_last - t_release) * 1e9
if start lt 0
  let start = 0
end

* Print the whole window for a buffer current outside half to twice its 150 uA design value,
* because a bias that stays off settles at once to nanoamps and would pass the band test.
let design = 150e-6
if (ifinal lt (0.5 * design)) or (ifinal gt (2 * design))
  echo bias current off its design value
  let start = (t_end - t_release) * 1e9
end
echo start_ns = $&start
.endc

.end
