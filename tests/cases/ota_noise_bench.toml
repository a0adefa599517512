# the model bench on the schematic ota of circuits/ota.spice (the sizer's seed-1 sizing), 2026-12-26:
#   signoff sim signoff/coobiq.toml model --corner tt --samples 0 --schematic -j 1 --out /tmp/noise-model-tt
#   signoff sim signoff/coobiq.toml model --corner ff_hot --samples 0 --schematic -j 1 --out /tmp/noise-model-ff_hot
# figures from each run's model.json, ratios from
#   python3 scripts/ota_noise_compare.py /tmp/noise-model-C/spec/model/C
# estimate_ratio is the estimate's filter-level ota noise over the bench's, each with its own open-loop gain

[tt]
ota_uvrms = 198.869
ktc_uvrms = 98.218
ota_gain_db = 56.623
gbw_hz = 29.10964e6
input_cap_f = 1.053036e-13
unit_cap_f = 50.86255e-15
transfer_s = 94.023e-9
estimate_ratio = 0.958

[ff_hot]
ota_uvrms = 206.085
ktc_uvrms = 116.053
ota_gain_db = 55.055
gbw_hz = 24.51066e6
input_cap_f = 1.04064e-13
unit_cap_f = 45.88205e-15
transfer_s = 95.361e-9
estimate_ratio = 0.956
