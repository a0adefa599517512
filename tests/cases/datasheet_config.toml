[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27
params = { fclk = 5e6 }

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -20
res = "wcs"
cap = "wcs"
params = { fclk = 5e6 }

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 105
res = "bcs"
cap = "bcs"
params = { fclk = 5e6 }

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
name = "psrr_vdd"
figure = "rejection.psrr_vdd_inband_db"
min = 46.23
corners = ["tt", "ss_cold"]
reason = "a rejection run is long"
unit = "dB"
about = "VDD to VOUT in band"

[[spec]]
name = "switch_tau"
figure = "switches.worst_tau_ns"
max = 5
unit = "ns"
about = "worst switch time constant"

[[cell]]
name = "bias"
schematic = "tests/cases/datasheet_cells/bias.spice"

[[cell]]
name = "ota"
schematic = "tests/cases/datasheet_cells/ota.spice"
layout = "build/layout/ota.gds"

[[cell]]
name = "tgate"
schematic = "tests/cases/datasheet_cells/tgate.spice"

[[cell]]
name = "clkgen"
schematic = "tests/cases/datasheet_cells/clkgen.spice"

[[bench]]
name = "response"
deck = "benches/response.sp"

[[bench]]
name = "dcgain"
deck = "benches/dcgain.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "settling"
deck = "benches/settling.sp"

[[bench]]
name = "wakeup"
deck = "benches/wakeup.sp"

[[bench]]
name = "powerdown"
deck = "benches/powerdown.sp"

[[bench]]
name = "rejection"
deck = "benches/rejection.sp"

[[bench]]
name = "switches"
deck = "benches/switches.sp"

[[bench]]
name = "model"
cell = ["bias", "ota", "tgate", "clkgen"]
command = "python3 -m coobiq.model_bench"

[[bench]]
name = "logic"
command = "make -s logic-bench"
no_corners = "digital simulation"

[[bench]]
name = "flow"
command = "make -s flow-bench"
no_corners = "the flow times its own corners"
