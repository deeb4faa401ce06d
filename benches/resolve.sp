* Slice trip point and resolution time

.include ../spice/slice.spice
.include ../spice/comparator.spice
.include ../spice/selector.spice
.include ../spice/sr_latch.spice

* supply and clock
* The capacitors on clk and on the inputs stand for their lines across the array. Without them the 100 ohm clock node stalls the timestep in the decision.
vsupply vdd 0 {vdd}
vclock clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 9.95n 20n)
rclock clk_src clk 100
cclock clk 0 20f

* differential input about vcm
vcommon cm 0 {vcm}
vhalfp inp_dc cm dc 0
vhalfn inn_dc cm dc 0
rinp inp_dc inp 1k
rinn inn_dc inn 1k
cinp inp 0 100f
cinn inn 0 100f

* reference lines through the buffer output impedance
vrefcp refcp_src 0 {vcm}
vrefcn refcn_src 0 {vcm}
vrefup refup_src 0 {vcm+30m}
vrefun refun_src 0 {vcm-30m}
vrefdp refdp_src 0 {vcm-30m}
vrefdn refdn_src 0 {vcm+30m}
rrefcp refcp_src refcp 500
rrefcn refcn_src refcn 500
rrefup refup_src refup 500
rrefun refun_src refun 500
rrefdp refdp_src refdp 500
rrefdn refdn_src refdn 500
crefcp refcp 0 200f
crefcn refcn 0 200f
crefup refup 0 200f
crefun refun 0 200f
crefdp refdp 0 200f
crefdn refdn 0 200f

* select the centre reference
vsel1 sel1_src 0 0
vsel0 sel0_src 0 0
rsel1 sel1_src sel1 1k
rsel0 sel0_src sel0 1k

* slice under test
xdut clk inp inn refcp refcn refup refun refdp refdn sel1 sel0 dout vdd 0 slice
cdout dout 0 10f

* start each run with a known decision
* Each run is one clock cycle from the operating point, with DOUT held at dinit while it is found. The tail and integration nodes are precharged, so this cycle decides within 0.1 mV of one that follows an earlier decision.
.param dinit=0
.ic v(dout)={dinit}

.control
save v(dout) v(clk) v(vdd)

* skip the plain Newton start
* The operating point always falls back to gmin stepping here, so the first 100 iterations of every run are spent for nothing.
option noopiter

* tighten the truncation error
* The decision is set within 0.2 ns of the clock edge, while the gates are still ringing from kickback. At the default trtol=7 the trip point moved by up to 0.8 mV from run to run.
option trtol=1

* keep results in the constant plot
* Vectors made after the first tran would live in that run's plot and vanish from view at the next run, so every result is declared here.
let low = -0.15
let high = 0.15
let vhalf = 0
let middle = 0
let decision = 0
let step = 0
let trip = 0
let trip_mv = 0
let width = 0
let delay_low = 0
let delay_high = 0
let level_low = 0
let level_high = 0
let resolve_ns = 0
let supply = 0
let converged = 1

* bisect to 0.1 mV
while step < 12
  let middle = (low + high)/2
  alter vhalfp dc = middle/2
  alter vhalfn dc = -middle/2
  tran 100p 5.5n
  let vhalf = v(vdd)[0]/2
  let decision = v(dout)[length(v(dout))-1]
  if decision > vhalf
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
  echo "step $&step: $&middle V gives $&decision V"
end
let trip = (low + high)/2
let trip_mv = trip*1000
let width = (high - low)*1000
echo "search: trip $&trip_mv mV within $&width mV"

* reject a trip point at the edge of the search
if high > 0.1499
  echo "Error: slice never decides high below +150 mV"
  let converged = 0
end
if low < -0.1499
  echo "Error: slice never decides low above -150 mV"
  let converged = 0
end

if converged = 1
  echo "trip_mv = $&trip_mv"

  * time the high decision from a low output
  alter vhalfp dc = (trip + 1m)/2
  alter vhalfn dc = -(trip + 1m)/2
  tran 100p 5.5n
  meas tran edge_high when v(clk)=$&vhalf rise=1
  meas tran out_high when v(dout)=$&vhalf rise=1 td=0.5n
  meas tran state_high find v(dout) at=5.5n
  let delay_high = (out_high - edge_high)*1e9
  let level_high = state_high
  echo "overdrive +1 mV: $&delay_high ns"

  * time the low decision from a high output
  * The reset that applies dinit also clears the options and the input sources, so they are set again.
  let supply = 2*vhalf
  alterparam dinit = $&supply
  reset
  option noopiter
  option trtol=1
  alter vhalfp dc = (trip - 1m)/2
  alter vhalfn dc = -(trip - 1m)/2
  tran 100p 5.5n
  meas tran edge_low when v(clk)=$&vhalf rise=1
  meas tran out_low when v(dout)=$&vhalf fall=1 td=0.5n
  meas tran state_low find v(dout) at=5.5n
  let delay_low = (out_low - edge_low)*1e9
  let level_low = state_low
  echo "overdrive -1 mV: $&delay_low ns"

  if level_low > vhalf
    echo "Error: slice decides high at 1 mV below its trip point"
  else
    if level_high < vhalf
      echo "Error: slice decides low at 1 mV above its trip point"
    else
      let resolve_ns = delay_low
      if delay_high > delay_low
        let resolve_ns = delay_high
      end
      echo "resolve_ns = $&resolve_ns"
    end
  end
end
.endc

.end
