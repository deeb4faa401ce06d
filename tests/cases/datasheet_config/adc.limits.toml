# Hand-made limits for the datasheet tests.

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_1p20V_27C"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_1p08V_m40C"
process = "ss"
vdd = 1.08
temp = -40

[[spec]]
name = "wake"
figure = "wake.wake_ns"
max = 200
unit = "ns"
about = "wake-up time"

[[spec]]
name = "wake_100ns"
figure = "wake.wake_ns"
max = 100
unit = "ns"
stretch = true
about = "the same wake-up, stretch limit"

[[spec]]
name = "phase_margin"
figure = "buffer_ac.phase_margin_deg"
min = 50
unit = "deg"
about = "buffer phase margin"

[[spec]]
name = "resolve_mismatch"
figure = "resolve.resolve_ns"
max = 4
unit = "ns"
samples = 3
corners = ["ss_1p08V_m40C"]
reason = "slow corner"
about = "resolution time over mismatch samples"

[[spec]]
name = "offset_spread"
figure = "resolve.trip_mv"
min = 20
max = 40
unit = "mV"
samples = 30
statistic = "sigma"
about = "sigma_OS"

[[spec]]
name = "sndr_yield"
figure = "model.sndr_pass_seeds"
min = 45
unit = "seeds"
corners = ["ss_1p08V_m40C"]
reason = "slow corner"
about = "seeds of 50 at 19 dB or more"

[[spec]]
name = "osdm_gain"
figure = "model.osdm_gain_db"
min = 3
unit = "dB"
stretch = true
corners = ["ss_1p08V_m40C"]
reason = "slow corner"
about = "median SNDR gain over one reference"

[[spec]]
name = "pd_current"
figure = "pd_current.ipd_ua"
max = 10
unit = "uA"
about = "power-down current"

[[spec]]
name = "logic_reset"
figure = "logic_reset.unknown_outputs"
max = 0
unit = "outputs"
corners = ["tt_1p20V_27C"]
reason = "RTL"
about = "unknown outputs after reset"
