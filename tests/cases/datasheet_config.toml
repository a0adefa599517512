[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -20
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 105
res = "bcs"
cap = "bcs"

[[spec]]
name = "gain_100k"
figure = "response.gain_100k_db"
min = -3.4
max = -2.6
unit = "dB"
about = "gain at 100 kHz"

[[spec]]
name = "gain_100k_mismatch"
figure = "response.gain_100k_db"
min = -3.4
max = -2.6
samples = 3
unit = "dB"
about = "gain at 100 kHz under mismatch"

[[spec]]
name = "dc_gain"
figure = "dcgain.gain_db"
min = -0.1
max = 0.1
unit = "dB"
about = "DC gain"

[[spec]]
name = "offset_mismatch"
figure = "offset.offset_mv"
min = -30
max = 30
samples = 10
statistic = "3sigma"
unit = "mV"
about = "untrimmed output offset, mean magnitude plus three sigma"

[[spec]]
name = "wake_time"
figure = "wakeup.wake_ns"
max = 1000
unit = "ns"
about = "enable to ready"

[[spec]]
name = "powerdown_current"
figure = "powerdown.ipd_ua"
max = 2
corners = ["ff_hot"]
unit = "uA"
about = "power-down current"

[[spec]]
name = "stopband"
figure = "response.gain_500k_db"
max = -25
unit = "dB"
about = "gain at 500 kHz"

[[spec]]
name = "step_settling"
figure = "settling.settle_us"
max = 13
corners = ["tt"]
unit = "us"
about = "step settling from ready"

[[spec]]
name = "model_agreement"
figure = "model.gain_error_50k_db"
max = 0.2
unit = "dB"
about = "model gain at 50 kHz against the transistors"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
unit = ""
about = "self-checking bench failures"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
corners = ["tt"]
unit = "ns"
about = "worst setup slack"

[[spec]]
name = "noise_stretch"
figure = "model.noise_uvrms"
max = 200
stretch = true
unit = "uVrms"
about = "input-referred noise, model estimate"

[[spec]]
name = "switch_tau"
figure = "switches.worst_tau_ns"
max = 5
unit = "ns"
about = "worst switch time constant"
