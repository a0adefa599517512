# excerpt of coobiq/sg13_lv_process.toml cut to one length and two corners for the reader's tests

[sweep]
width_um = 5.0
vds = 0.4
lengths_um = [1]
lambda_overdrives = [0.08, 0.15, 0.25, 0.35]
lambda_drain_voltages = [0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8]
densities = [2e-07, 2.52e-07, 3.17e-07, 3.99e-07, 5.02e-07, 6.32e-07, 7.96e-07, 1e-06, 1.26e-06, 1.59e-06, 2e-06, 2.52e-06, 3.17e-06, 3.99e-06, 5.02e-06, 6.32e-06, 7.96e-06, 1e-05, 1.26e-05, 1.59e-05, 2e-05]
rppd_width_um = 0.5

[mismatch]
avt_nmos = 0.0039
abeta_nmos = 0.005
avt_pmos = 0.0022
abeta_pmos = 0.0033

[tt]
temp = 27.0
vdd = 1.2

[tt.passives]
rppd_sheet = 253.91
rppd_ends = 139.99
cmim_area = 0.0015
cmim_perimeter = 4e-11

[tt.noise.nmos]
flicker = 2.4795e-10
gamma = 0.74641

[tt.noise.pmos]
flicker = 5.9949e-10
gamma = 1.3759

[tt.nmos."1"]
vt = 0.20931
kp = 0.000264511
cgg = 0.00603933
cdd = 9.5529e-10
ron = 0.00303313
lambda = [
  [0.99856, 0.85724, 0.74851, 0.65678, 0.57986, 0.51639, 0.42003],
  [1.15615, 0.67776, 0.54182, 0.47134, 0.41604, 0.37138, 0.30431],
  [2.58968, 0.96773, 0.4094, 0.33342, 0.2894, 0.25637, 0.20873],
  [3.97445, 2.01652, 0.48329, 0.28416, 0.23186, 0.20095, 0.16045],
]
vdss = [
  [0.13009, 0.13009, 0.13009, 0.13009, 0.13009, 0.13009, 0.13009],
  [0.15991, 0.15991, 0.15991, 0.15991, 0.15991, 0.15991, 0.15991],
  [0.21627, 0.21627, 0.21627, 0.21627, 0.21627, 0.21627, 0.21627],
  [0.28036, 0.28036, 0.28036, 0.28036, 0.28036, 0.28036, 0.28036],
]
overdrive = [0.00381, 0.01283, 0.02216, 0.03196, 0.04224, 0.05315, 0.06475, 0.07700, 0.09028, 0.10467, 0.11998, 0.13668, 0.15468, 0.17435, 0.19578, 0.21934, 0.24527, 0.27354, 0.30521, 0.34064, 0.37966]

[tt.pmos."1"]
vt = 0.3222
kp = 6.62094e-05
cgg = 0.00689443
cdd = 8.10842e-10
ron = 0.0143382
lambda = [
  [0.47489, 0.26285, 0.15426, 0.1121, 0.08854, 0.07337, 0.05492],
  [0.92186, 0.36843, 0.17545, 0.12038, 0.09249, 0.07535, 0.05523],
  [2.4556, 0.8732, 0.22197, 0.12482, 0.08885, 0.06957, 0.04892],
  [3.89328, 1.93731, 0.41722, 0.15663, 0.09384, 0.0679, 0.04456],
]
vdss = [
  [0.12672, 0.12672, 0.12672, 0.12672, 0.12673, 0.12673, 0.12674],
  [0.15737, 0.15738, 0.15738, 0.15739, 0.15739, 0.15740, 0.15741],
  [0.21386, 0.21386, 0.21387, 0.21388, 0.21388, 0.21389, 0.21390],
  [0.27779, 0.27779, 0.27780, 0.27780, 0.27781, 0.27782, 0.27783],
]
overdrive = [0.06684, 0.07891, 0.09178, 0.10568, 0.12070, 0.13707, 0.15495, 0.17430, 0.19582, 0.21970, 0.24575, 0.27485, 0.30702, 0.34309, 0.38359, 0.42966, 0.48276, 0.54442, 0.62034, 0.71802, 0.84888]

[ss_cold]
temp = -20.0
vdd = 1.08

[ss_cold.passives]
rppd_sheet = 277.31
rppd_ends = 146.25
cmim_area = 0.0016497
cmim_perimeter = 3.9994e-11

[ss_cold.noise.nmos]
flicker = 2.1732e-10
gamma = 0.74009

[ss_cold.noise.pmos]
flicker = 5.3424e-10
gamma = 1.3774

[ss_cold.nmos."1"]
vt = 0.29265
kp = 0.000352687
cgg = 0.00626613
cdd = 9.71344e-10
ron = 0.00278706
lambda = [
  [0.95614, 0.86679, 0.75862, 0.66437, 0.58595, 0.52151, 0.42395],
  [1.01058, 0.65334, 0.53431, 0.46377, 0.40862, 0.36434, 0.29819],
  [2.48845, 0.88774, 0.39775, 0.32607, 0.28238, 0.24959, 0.20256],
  [3.93045, 1.94684, 0.45052, 0.27561, 0.22628, 0.19585, 0.15574],
]
vdss = [
  [0.11640, 0.11640, 0.11640, 0.11640, 0.11640, 0.11640, 0.11640],
  [0.15022, 0.15022, 0.15022, 0.15022, 0.15022, 0.15022, 0.15022],
  [0.21046, 0.21046, 0.21046, 0.21046, 0.21046, 0.21046, 0.21046],
  [0.27614, 0.27613, 0.27613, 0.27613, 0.27613, 0.27613, 0.27613],
]
overdrive = [0.00224, 0.00994, 0.01792, 0.02633, 0.03518, 0.04459, 0.05464, 0.06528, 0.07685, 0.08940, 0.10280, 0.11744, 0.13326, 0.15055, 0.16943, 0.19019, 0.21305, 0.23799, 0.26594, 0.29719, 0.33159]

[ss_cold.pmos."1"]
vt = 0.39884
kp = 8.03695e-05
cgg = 0.00703458
cdd = 8.25346e-10
ron = 0.0147377
lambda = [
  [0.47745, 0.30201, 0.18462, 0.13459, 0.10629, 0.08802, 0.06578],
  [0.8642, 0.38502, 0.19526, 0.1344, 0.10309, 0.08383, 0.06127],
  [2.4609, 0.87421, 0.23354, 0.13282, 0.09438, 0.07368, 0.05158],
  [3.9433, 1.97398, 0.43128, 0.16368, 0.09802, 0.07068, 0.0461],
]
vdss = [
  [0.11321, 0.11321, 0.11321, 0.11322, 0.11322, 0.11323, 0.11323],
  [0.14748, 0.14748, 0.14749, 0.14749, 0.14750, 0.14750, 0.14751],
  [0.20789, 0.20789, 0.20790, 0.20791, 0.20791, 0.20792, 0.20793],
  [0.27437, 0.27438, 0.27438, 0.27439, 0.27440, 0.27440, 0.27442],
]
overdrive = [0.06119, 0.07193, 0.08343, 0.09591, 0.10945, 0.12426, 0.14049, 0.15809, 0.17771, 0.19952, 0.22333, 0.24994, 0.27936, 0.31229, 0.34917, 0.39091, 0.43855, 0.49299, 0.55829, 0.63919, 0.74234]
