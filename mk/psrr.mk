# ---- SUPPLY REJECTION UNDER MISMATCH
# The row psrr_1k is judged on the nominal run alone, so the mean is read from the samples' own
# run logs (one psrr_db a log).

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

PSRR_LOAD_OUT ?= build/signoff/psrr_load
PSRR_LOAD_SHARES ?= 0,1,2,3,4,5

.PHONY: psrr-load

# signoff sim exits 1 because the row misses 50 dB beyond 2 pF, so the status is only reported and
# the script fails on any share without a figure
psrr-load:
	@mkdir -p $(dir $(PSRR_LOAD_OUT))
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(SIGNOFF) sim signoff/peltrim.toml psrr_vdd --corner ss_cold --schematic --samples 0 -j 2 \
	    --at cvdd_pf=$(PSRR_LOAD_SHARES) --out $(PSRR_LOAD_OUT) > $(PSRR_LOAD_OUT).txt 2>&1; \
	  echo "psrr-load: signoff sim status $$?"; cat $(PSRR_LOAD_OUT).txt
	$(PYTHON) docs/psrr_load.py
