# Peltrim logic bench parameter set: fast process with low resistors.
# Copied from the model's ff_hot set (tests/cases/model/ff_hot.toml, fitted by the
# model bench to its block runs at ff_hot over -40 to 125 C), each value rounded to six
# significant digits; its noise spectrum is left out. The logic bench
# (benches/logic/run_logic.py) takes VREF(k) at 27 C and VREF at T2 against the TC code
# from it through the model.
name = "ff_lr"
vbe0 = 0.671602
vg0 = 1.10893
eta = 5.61956
n_dvbe = 1.01143
n_drift = [-0.000370356, -0.00035856, -0.000183213, 0.0, 0.000303168, 0.000677186, 0.00107945, 0.00149495]
vos0 = -1.7268e-05
vos_drift = [5.4625e-06, 3.6897e-06, 1.6855e-06, 0.0, -3.1952e-06, -9.3491e-06, -2.28804e-05, -6.04463e-05]
g_out = 0.000534525
g_out_tc = -9.94632e-07
leak_fine = [6e-13, 6.00003e-13, 6.00098e-13, 6.00917e-13, 6.13147e-13, 7.62242e-13, 2.0526e-12, 1.06151e-11]
leak_coarse = [5.99999e-13, 6.00001e-13, 6.0018e-13, 6.01689e-13, 6.24228e-13, 8.99008e-13, 3.27711e-12, 1.90576e-11]
tc_ron_main = [61.4785, 67.3427, 73.0081, 76.751, 81.6787, 86.863, 91.8742, 96.7163]
tc_ron_group = [122.892, 134.612, 145.935, 153.416, 163.265, 173.626, 183.642, 193.32]
tc_ron_tree = [81.9568, 89.7739, 97.3261, 102.315, 108.884, 115.795, 122.475, 128.93]
tc_leak_main = [7.93476e-13, 7.49178e-13, 7.08211e-13, 7.00107e-13, 8.56093e-13, 2.20624e-12, 9.517e-12, 4.07916e-11]
tc_leak_group = [7.93421e-13, 7.4904e-13, 7.05824e-13, 6.86118e-13, 7.43711e-13, 1.40349e-12, 5.08014e-12, 2.08869e-11]
tc_leak_tree = [7.93476e-13, 7.49067e-13, 7.07046e-13, 6.93057e-13, 7.99971e-13, 1.80489e-12, 7.29861e-12, 3.08393e-11]
q3_vbe0 = 0.671602
q3_vg0 = 1.10893
q3_eta = 5.61956
vcos = 0.0
noise_vrms = 3.31e-04
source = "the model's ff_hot set, rounded, for the logic bench"

[w1p41]
head = 243.619
head_tc1 = 0.000103272
head_tc2 = 2.36726e-07
body_per_um = 197.837
body_tc1 = 0.000507436
body_tc2 = 1.22194e-06

[w5p73]
head = 63.4647
head_tc1 = 9.56918e-05
head_tc2 = 2.27787e-07
body_per_um = 48.3694
body_tc1 = 0.000507445
body_tc2 = 1.22213e-06

# VREF's noise at a strobe: 331 uVrms over 10 Hz to 100 kHz, the noise bench's .noise estimate
# at tt (every set takes tt's figure), split as in Peltrim design review, R28: about 66 uVrms of
# flicker below a 15-strobe window, held for a whole window, and the rest white, drawn for each
# strobe (sqrt(331^2 - 66^2) = 324 uVrms)
[noise]
white_vrms = 3.244e-04
flicker_vrms = 6.6e-05
