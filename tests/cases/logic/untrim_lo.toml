# Peltrim logic bench parameter set: untrimmed VREF 8% low, VREF(31.5) = 0.5520 V at 27 C.
# This folder's tt set with R_base's error eps_base set to -0.0866243, the value at which
# the model (model/peltrim_model.py) gives VREF(31.5) -8% of 0.600 V at 27 C (found
# by bisection on the model's VREF(31.5) against eps_base, then rounded to six digits).
# Everything else as tt. The logic bench
# (benches/logic/run_logic.py) takes VREF(k) at 27 C and VREF at T2 against the TC code
# from it through the model.
name = "untrim_lo"
vbe0 = 0.672445
vg0 = 1.10972
eta = 5.61171
n_dvbe = 1.01195
n_drift = [5.62462e-05, -0.00012544, -9.78096e-05, 0.0, 0.000205092, 0.000488948, 0.000814575, 0.00116025]
vos0 = -1.3435e-05
vos_drift = [3.3981e-06, 2.0922e-06, 8.615e-07, 0.0, -1.3526e-06, -3.441e-06, -6.987e-06, -1.3617e-05]
g_out = 0.000626073
g_out_tc = -1.51182e-06
leak_fine = [6e-13, 6.00003e-13, 6.00098e-13, 6.00917e-13, 6.13147e-13, 7.62242e-13, 2.0526e-12, 1.06151e-11]
leak_coarse = [5.99999e-13, 6.00001e-13, 6.0018e-13, 6.01689e-13, 6.24228e-13, 8.99008e-13, 3.27711e-12, 1.90576e-11]
tc_ron_main = [75.4743, 81.3217, 86.9057, 90.5671, 95.3608, 100.379, 105.211, 109.869]
tc_ron_group = [151.057, 162.758, 173.932, 181.258, 190.85, 200.891, 210.56, 219.881]
tc_ron_tree = [100.657, 108.454, 115.901, 120.784, 127.176, 133.868, 140.312, 146.524]
tc_leak_main = [7.94254e-13, 7.49956e-13, 7.09044e-13, 7.00884e-13, 8.56926e-13, 2.20718e-12, 9.518e-12, 4.07927e-11]
tc_leak_group = [7.94254e-13, 7.49845e-13, 7.06657e-13, 6.86992e-13, 7.44599e-13, 1.40446e-12, 5.08107e-12, 2.08879e-11]
tc_leak_tree = [7.94309e-13, 7.49956e-13, 7.07906e-13, 6.93973e-13, 8.00748e-13, 1.80578e-12, 7.29949e-12, 3.08404e-11]
q3_vbe0 = 0.672445
q3_vg0 = 1.10972
q3_eta = 5.61171
eps_base = -0.0866243
vcos = 0.0
noise_vrms = 3.31e-04
source = "typed in for the logic bench: tt with eps_base for an untrimmed VREF 8% low"

[w1p41]
head = 277.891
head_tc1 = 0.000102703
head_tc2 = 2.54772e-07
body_per_um = 230.307
body_tc1 = 0.000507471
body_tc2 = 1.22181e-06

[w5p73]
head = 72.7577
head_tc1 = 9.73086e-05
head_tc2 = 2.38565e-07
body_per_um = 56.6421
body_tc1 = 0.000507508
body_tc2 = 1.22115e-06

# VREF's noise at a strobe: 331 uVrms over 10 Hz to 100 kHz, the noise bench's .noise estimate
# at tt (every set takes tt's figure), split as in Peltrim design review, R28: about 66 uVrms of
# flicker below a 15-strobe window, held for a whole window, and the rest white, drawn for each
# strobe (sqrt(331^2 - 66^2) = 324 uVrms)
[noise]
white_vrms = 3.244e-04
flicker_vrms = 6.6e-05
