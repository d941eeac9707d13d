# Peltrim logic bench parameter set: slow process with high resistors.
# Copied from the model's ss_cold set (tests/cases/model/ss_cold.toml, fitted by the
# model bench to its block runs at ss_cold over -40 to 125 C), each value rounded to six
# significant digits; its noise spectrum is left out. The logic bench
# (benches/logic/run_logic.py) takes VREF(k) at 27 C and VREF at T2 against the TC code
# from it through the model.
name = "ss_hr"
vbe0 = 0.673399
vg0 = 1.11052
eta = 5.60253
n_dvbe = 1.0125
n_drift = [0.000477967, 0.000105216, -1.67892e-05, 0.0, 0.000112107, 0.0003116, 0.000565602, 0.000848616]
vos0 = -1.10295e-05
vos_drift = [1.93428e-06, 1.09964e-06, 4.154e-07, 0.0, -5.806e-07, -1.3853e-06, -2.5231e-06, -3.3857e-06]
g_out = 0.000699082
g_out_tc = -2.07662e-06
leak_fine = [6e-13, 6.00003e-13, 6.00098e-13, 6.00917e-13, 6.13147e-13, 7.62242e-13, 2.0526e-12, 1.06151e-11]
leak_coarse = [5.99999e-13, 6.00001e-13, 6.0018e-13, 6.01689e-13, 6.24228e-13, 8.99008e-13, 3.27711e-12, 1.90576e-11]
tc_ron_main = [99.7133, 104.333, 108.818, 111.795, 115.735, 119.91, 123.977, 127.939]
tc_ron_group = [199.853, 209.104, 218.083, 224.045, 231.936, 240.297, 248.441, 256.376]
tc_ron_tree = [133.046, 139.208, 145.189, 149.161, 154.417, 159.986, 165.411, 170.695]
tc_leak_main = [7.95142e-13, 7.50955e-13, 7.09988e-13, 7.018e-13, 8.57953e-13, 2.20823e-12, 9.51905e-12, 4.0794e-11]
tc_leak_group = [7.95142e-13, 7.50788e-13, 7.07628e-13, 6.87936e-13, 7.45598e-13, 1.40547e-12, 5.08216e-12, 2.08891e-11]
tc_leak_tree = [7.95142e-13, 7.50844e-13, 7.08877e-13, 6.94861e-13, 8.01831e-13, 1.80683e-12, 7.30063e-12, 3.08415e-11]
q3_vbe0 = 0.673399
q3_vg0 = 1.11052
q3_eta = 5.60253
vcos = 0.0
noise_vrms = 3.31e-04
source = "the model's ss_cold set, rounded, for the logic bench"

[w1p41]
head = 311.137
head_tc1 = 0.000104631
head_tc2 = 2.58148e-07
body_per_um = 260.165
body_tc1 = 0.000507458
body_tc2 = 1.22183e-06

[w5p73]
head = 81.8871
head_tc1 = 9.85205e-05
head_tc2 = 2.37107e-07
body_per_um = 64.3612
body_tc1 = 0.000507439
body_tc2 = 1.22206e-06

# VREF's noise at a strobe: 331 uVrms over 10 Hz to 100 kHz, the noise bench's .noise estimate
# at tt (every set takes tt's figure), split as in Peltrim design review, R28: about 66 uVrms of
# flicker below a 15-strobe window, held for a whole window, and the rest white, drawn for each
# strobe (sqrt(331^2 - 66^2) = 324 uVrms)
[noise]
white_vrms = 3.244e-04
flicker_vrms = 6.6e-05
