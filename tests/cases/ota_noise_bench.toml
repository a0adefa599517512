# the model bench on the schematic ota of circuits/ota.spice (the sizer's seed-1 sizing), 2026-12-26:
#   signoff sim signoff/coobiq.toml model --corner tt --samples 0 --schematic -j 1 --out /tmp/noise-model-tt
#   signoff sim signoff/coobiq.toml model --corner ff_hot --samples 0 --schematic -j 1 --out /tmp/noise-model-ff_hot
# figures from each run's model.json, ratios from
#   python3 scripts/ota_noise_compare.py /tmp/noise-model-C/spec/model/C
# estimate_ratio is the estimate's filter-level ota noise over the bench's, each with its own open-loop gain

[tt]
ota_uvrms = 137.077
ktc_uvrms = 98.213
ota_gain_db = 56.672
gbw_hz = 24.32291e6
input_cap_f = 2.167552e-13
unit_cap_f = 50.86255e-15
transfer_s = 94.024e-9
estimate_ratio = 0.954

[ff_hot]
ota_uvrms = 147.724
ktc_uvrms = 116.045
ota_gain_db = 55.183
gbw_hz = 22.26421e6
input_cap_f = 2.139693e-13
unit_cap_f = 45.88205e-15
transfer_s = 95.363e-9
estimate_ratio = 0.952
