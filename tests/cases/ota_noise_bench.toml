# the model bench on the schematic ota of circuits/ota.spice (the sizer's seed-1 sizing), 2026-12-26:
#   signoff sim signoff/coobiq.toml model --corner tt --samples 0 --schematic -j 1 --out /tmp/noise-model-tt
#   signoff sim signoff/coobiq.toml model --corner ff_hot --samples 0 --schematic -j 1 --out /tmp/noise-model-ff_hot
# figures from each run's model.json, ratios from
#   python3 scripts/ota_noise_compare.py /tmp/noise-model-C/spec/model/C
# estimate_ratio is the estimate's filter-level ota noise over the bench's, each with its own open-loop gain

[tt]
ota_uvrms = 132.970
ktc_uvrms = 98.212
ota_gain_db = 56.479
gbw_hz = 24.49867e6
input_cap_f = 2.010214e-13
unit_cap_f = 50.86255e-15
transfer_s = 94.024e-9
estimate_ratio = 0.962

[ff_hot]
ota_uvrms = 147.898
ktc_uvrms = 116.044
ota_gain_db = 54.992
gbw_hz = 23.00813e6
input_cap_f = 1.985579e-13
unit_cap_f = 45.88205e-15
transfer_s = 95.362e-9
estimate_ratio = 0.958
