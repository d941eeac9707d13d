# Peltrim: a trimmed 0.600 V current-mode bandgap reference on SKY130.
#   make build     d_cosim libraries of the trim logic and the offset search instrument (build/cosim)
#   make trim      the main job: the whole circuit powers up and trims itself at typical; prints the
#                  code, the untrimmed and the trimmed VREF, and the second insertion's TC code
#   make test      pytest (product tests), then `signoff run` on each configuration in signoff/
#   make tables    regenerate the gm/ID tables (tables/gmid_*.csv) and the StrongARM delay table
#   make bench B=name [C=tt]   one bench at one corner, no mismatch (while designing)
#   make r1        the trim search with VTST moved to need codes below 16 and above 48 (R1), tt
#   make r10       the error amplifier across its input common mode at ss_cold and ff_hot (R10)
#   make start-trip  the start-up's release threshold at each corner, then 30 mismatch samples
#   make start-dc  the whole circuit's DC solution from a zero start, 30 mismatch samples a corner (R6)
#   make tc-ends   TC with the code fused at 0, 31 and 63 at tt, ff_hot and ff at 1.62 V (R3, R8)
include mk/build.mk
# further targets, one file each: mk/layout.mk (the drawn comparator), mk/review.mk (runs outside CI)
include $(filter-out mk/build.mk,$(sort $(wildcard mk/*.mk)))

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(sort $(wildcard signoff/*.toml))
LIMITS  := $(wildcard signoff/*.limits.toml)
RUNCONFIGS := $(filter-out $(LIMITS),$(CONFIGS))
B ?= trim
C ?= tt

.DEFAULT_GOAL := build
.PHONY: trim test pytest signoff tables bench tc-ends r1 r10 start-trip start-dc

trim: build layout
	$(SIGNOFF) sim signoff/peltrim.toml trim --corner tt --samples 0 | tee build/trim_tt.txt
	@log=build/signoff/peltrim.sim.trim/spec/trim/tt_temp_27/run.log; \
	  test -f $$log || { echo "make trim: no run log $$log" >&2; exit 1; }; \
	  echo "---- Peltrim trim at typical (tt, 27 C, comparator core extracted), from $$log"; \
	  grep -E '^(code|vref_untrimmed_v|vref_untrimmed_pct|vref_v|vref_err_pct|trim_done|cmp_en_after|tc_ppm|v27_v|tc_code|tc2_ppm|shift27_pct|acc_temp_pct) = ' $$log; \
	  grep -qE '^vref_err_pct = ' $$log || { echo "make trim: no trimmed VREF in the log" >&2; exit 1; }

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build layout
	@test -n "$(RUNCONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@for c in $(RUNCONFIGS); do \
	  echo "==== signoff run $$c"; \
	  $(SIGNOFF) run $$c > build/signoff_$$(basename $$c .toml).txt 2>&1; rc=$$?; \
	  cat build/signoff_$$(basename $$c .toml).txt; \
	  tail -n 1 build/signoff_$$(basename $$c .toml).txt | grep -qE '^SIGNOFF (PASS|OPEN)' || exit 1; \
	  test $$rc -eq 0 || exit $$rc; \
	done

test: pytest signoff

tables:
	$(PYTHON) tools/gmid.py
	$(PYTHON) tools/sa_delay.py

bench: build layout
	$(SIGNOFF) sim signoff/peltrim.toml $(B) --corner $(C) --samples 0

r1: build layout
	$(SIGNOFF) sim signoff/peltrim.toml trim_r1 --corner tt --samples 0

r10: build layout
	$(SIGNOFF) sim signoff/peltrim.toml amp_cm --corner ss_cold,ff_hot --samples 0

start-trip: build layout
	$(SIGNOFF) sim signoff/peltrim.toml start_trip --corner tt,ss_cold,ff_hot --samples 0
	$(SIGNOFF) sim signoff/peltrim.toml start_trip --corner tt,ss_cold,ff_hot --samples 30 --out build/signoff/start_trip_mc

tc-ends: build layout
	$(SIGNOFF) sim signoff/peltrim.toml tc_ends --corner tt,ff_hot --samples 0
	$(SIGNOFF) sim signoff/peltrim.toml tc_ends --corner ff_hot --samples 0 --at vdd=1.62 --out build/signoff/tc_ends_ff_1v62

start-dc: build layout
	$(SIGNOFF) sim signoff/peltrim.toml start_dc --corner tt,ss_cold,ff_hot --samples 30 --out build/signoff/start_dc_mc
