* reference buffer output impedance against the trip bench's fitted network
.include ../spice/bias.spice
.include ../spice/refbuf.spice

* buffer in unity gain at the common mode
vdd vdd 0 {vdd}
vpd pd 0 0
xbias pd vbn vdd 0 bias
vtap tap 0 {vcm}
xbuf tap out out vbn pd vdd 0 refbuf
ibuf 0 out dc 0 ac 1

* Pick the corner's fit by the supply, because the deck sees no process name. These values must equal
* BUFFER_FIT of window_adc.thresholds, which a test checks.
.param fit_r0 = {vdd > 1.25 ? 53.9 : vdd < 1.15 ? 60.2 : 56.7}
.param fit_l = {vdd > 1.25 ? 2.834e-6 : vdd < 1.15 ? 7.013e-6 : 4.17e-6}
.param fit_r_high = {vdd > 1.25 ? 1059 : vdd < 1.15 ? 1426 : 1191}
.param fit_r_c = {vdd > 1.25 ? 205 : vdd < 1.15 ? 394 : 258}
.param fit_c_out = {vdd > 1.25 ? 178.9e-15 : vdd < 1.15 ? 185.4e-15 : 177.6e-15}

* fitted network
rfit 0 fit_inductor {fit_r0}
lfit fit_inductor fit {fit_l}
rfithigh 0 fit {fit_r_high}
rfitout fit fit_output {fit_r_c}
cfitout fit_output 0 {fit_c_out}
ifit 0 fit dc 0 ac 1

.save v(out) v(fit)

.control
set num_threads=1
ac dec 40 1meg 300meg

* write the buffer's impedance for python3 -m window_adc.zout_fit
wrdata zout.txt v(out)
let zbuf = abs(v(out))
let zfit = abs(v(fit))
meas ac zbuf_50mhz find zbuf at=50meg
meas ac zfit_50mhz find zfit at=50meg
meas ac zbuf_100mhz find zbuf at=100meg
meas ac zfit_100mhz find zfit at=100meg
meas ac zbuf_300mhz find zbuf at=300meg
meas ac zfit_300mhz find zfit at=300meg

* largest complex error of the fit up to 300 MHz
let error = abs(v(fit) / v(out) - 1)
let zout_fit_error_pct = vecmax(error) * 100
echo zout_fit_error_pct = $&zout_fit_error_pct
.endc

.end
