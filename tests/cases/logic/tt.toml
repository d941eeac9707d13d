# Peltrim logic bench parameter set: typical (tt, 27 C). Typed in, not generated: the values of
# the model's tt set (tests/cases/model/tt.toml, written by model/model_bench.py) rounded to five
# or six significant digits. The logic bench (benches/logic/run_logic.py) takes VREF(k) at 27 C
# from it through the model; the temperature coefficients are kept so that the set is whole.
name = "tt"
vbe0 = 0.694601
vg0 = 1.10058
eta = 6.1197
n_dvbe = 1.01260
vos0 = -1.227e-05
vos_tc = -8.49e-08
vcos = 0.0
noise_vrms = 3.31e-04
source = "typed in for the logic bench: the model's tt values, rounded"

[w1p41]
head = 277.909
head_tc1 = 1.0336e-04
head_tc2 = 2.410e-07
body_per_um = 230.307
body_tc1 = 5.0746e-04
body_tc2 = 1.2220e-06

[w5p73]
head = 72.7577
head_tc1 = 9.7309e-05
head_tc2 = 2.3857e-07
body_per_um = 56.6421
body_tc1 = 5.0751e-04
body_tc2 = 1.2212e-06

# VREF's noise at a strobe: 331 uVrms over 10 Hz to 100 kHz, the noise bench's .noise estimate
# at tt (every set takes tt's figure), split as in Peltrim design review, R28: about 66 uVrms of
# flicker below a 15-strobe window, held for a whole window, and the rest white, drawn for each
# strobe (sqrt(331^2 - 66^2) = 324 uVrms)
[noise]
white_vrms = 3.244e-04
flicker_vrms = 6.6e-05
