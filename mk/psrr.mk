# mk/psrr.mk: supply rejection under mismatch (Peltrim design review, R16), a run outside CI whose
# result is recorded in the project's review runs. Included by the Makefile.
#
#   make psrr-mc   the psrr bench (benches/psrr.sp; the comparator extracted, the rest schematic) at ss_cold over 30 mismatch samples,
#                  fixed seeds, then worst, mean and sigma of psrr_db over the samples
#
# The row psrr_1k has no samples: `signoff sim --samples 30` still runs the bench's 30 mismatch
# samples beside the nominal run and prints their range and sigma, while the row is judged on the
# nominal run alone. The mean is read from the samples' own run logs (one psrr_db a log); the
# summary is left in build/signoff/psrr_mc.summary, signoff's output in build/signoff/psrr_mc.txt.

PSRR_MC_OUT ?= build/signoff/psrr_mc
PSRR_MC_J   ?= 2

.PHONY: psrr-mc

psrr-mc:
	@mkdir -p $(dir $(PSRR_MC_OUT))
	$(SIGNOFF) sim signoff/peltrim.toml psrr --corner ss_cold --samples 30 -j $(PSRR_MC_J) --out $(PSRR_MC_OUT) > $(PSRR_MC_OUT).txt 2>&1; \
	  rc=$$?; cat $(PSRR_MC_OUT).txt; exit $$rc
	@logs=$$(ls $(PSRR_MC_OUT)/spec/psrr/ss_cold_sample_*/run.log 2>/dev/null); \
	  n=$$(echo $$logs | wc -w); \
	  test $$n -eq 30 || { echo "psrr-mc: $$n sample logs in $(PSRR_MC_OUT), not 30" >&2; exit 1; }; \
	  grep -h '^psrr_db = ' $$logs | awk '{ v = $$3; s += v; q += v * v; if (n == 0 || v < w) w = v; n++ } \
	    END { if (n != 30) { print "psrr-mc: " n " figures in 30 logs" > "/dev/stderr"; exit 1 } \
	          m = s / n; printf "psrr-mc (ss_cold, 30 samples, comparator extracted): worst %.2f dB, mean %.2f dB, sigma %.2f dB\n", \
	          w, m, sqrt((q - n * m * m) / (n - 1)) }' > $(PSRR_MC_OUT).summary || exit 1; \
	  cat $(PSRR_MC_OUT).summary

# ---- SUPPLY REJECTION AGAINST THE LOAD'S VDD SHARE
#   make psrr-load  the psrr_vdd bench at ss_cold with 0 to 5 pF of the 5 pF gate load on VDD,
#                   schematic, no mismatch; table in build/psrr_load.txt, curve docs/psrr_load.png

PSRR_LOAD_OUT ?= build/signoff/psrr_load
PSRR_LOAD_SHARES ?= 0,1,2,3,4,5

.PHONY: psrr-load

# signoff sim exits 1 because the row misses 50 dB beyond 2 pF, so the status is reported and the
# script instead fails on any share without a figure
psrr-load:
	@mkdir -p $(dir $(PSRR_LOAD_OUT))
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(SIGNOFF) sim signoff/peltrim.toml psrr_vdd --corner ss_cold --schematic --samples 0 -j 2 \
	    --at cvdd_pf=$(PSRR_LOAD_SHARES) --out $(PSRR_LOAD_OUT) > $(PSRR_LOAD_OUT).txt 2>&1; \
	  echo "psrr-load: signoff sim status $$?"; cat $(PSRR_LOAD_OUT).txt
	$(PYTHON) docs/psrr_load.py
