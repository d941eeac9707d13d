# Peltrim logic bench parameter set: slow process with high resistors, at 27 C. Typed in, not
# generated: this folder's tt set with
#   - every resistor head x 1.125 and every body x 370/325 (the kit's high resistor corner for
#     res_high_po: head factor 1 + 0.125, body sheet 325 + 45 ohm/sq against 325);
#   - vbe0 3.04 mV lower: Q1 carries 1/1.138 of tt's current (R1 is 13.8% higher), and one
#     pnp_05v5 unit at 27 C in an ngspice operating point at the kit's ss section read 0.69164 V
#     at 1.564 uA against 0.69468 V at 1.78 uA at tt.
# Everything else as tt. The logic bench (benches/logic/run_logic.py) takes VREF(k) at 27 C from it.
name = "ss_hr"
vbe0 = 0.691560
vg0 = 1.10058
eta = 6.1197
n_dvbe = 1.01260
vos0 = -1.227e-05
vos_tc = -8.49e-08
vcos = 0.0
noise_vrms = 3.31e-04
source = "typed in for the logic bench: tt with high resistors and ss VBE"

[w1p41]
head = 312.648
head_tc1 = 1.0336e-04
head_tc2 = 2.410e-07
body_per_um = 262.196
body_tc1 = 5.0746e-04
body_tc2 = 1.2220e-06

[w5p73]
head = 81.8524
head_tc1 = 9.7309e-05
head_tc2 = 2.3857e-07
body_per_um = 64.4849
body_tc1 = 5.0751e-04
body_tc2 = 1.2212e-06

# VREF's noise at a strobe: 331 uVrms over 10 Hz to 100 kHz, the noise bench's .noise estimate
# at tt (every set takes tt's figure), split as in Peltrim design review, R28: about 66 uVrms of
# flicker below a 15-strobe window, held for a whole window, and the rest white, drawn for each
# strobe (sqrt(331^2 - 66^2) = 324 uVrms)
[noise]
white_vrms = 3.244e-04
flicker_vrms = 6.6e-05
