# mk/review.mk: review runs outside CI, their results recorded in the design notes and the review
# runs. Included by the Makefile (which sets SIGNOFF and PYTHON). REVIEW_J cores each (default 3).
#
#   make offset-vs-ramp  the comparator's offset by the search instrument and by a ramp, on the same
#                        five mismatch draws at tt (benches/offset_ramp.sp: both thresholds per draw,
#                        comparator cycles, CPU and wall time of each phase; review/offset_vs_ramp.py
#                        tabulates them and fails on a draw where the two disagree)
#   make crossings       each block's shortest bench once at the crossings of the ranges
#                        (review/crossings.toml: seven corners), without mismatch
#   make mc-long         the trim bench with 100 mismatch samples at tt and at ss_cold, the offset
#                        bench with 100 at ff_hot; review/mc_summary.py gives the distributions

REVIEW_J ?= 3
CROSSING_CORNERS := ss_cold_hv,ff_hot_lv,ff_cold_lv,ss_rlow_cold,ss_rlow_hot,ff_rhigh_cold,ff_rhigh_hot
# the blocks' shortest benches: core, amplifier and start-up (startup, start_dc, loop, psrr); trim
# network (tc_ends: the whole circuit with the code fused at 0, 31 and 63); comparator (offset,
# biased by the core); the whole circuit (trim, which trims at 27 C whatever the corner)
CROSSING_BENCHES := startup start_dc loop psrr tc_ends offset trim
# the block dev benches, run for the record: their stand-in sources are keyed to the supplies of
# tt, ss_cold and ff_hot (design notes 18, R21) and are off by up to ~40% at the crossings, where a
# failure of theirs is the stand-in's (each prints the stand-in's current beside the core's)
CROSSING_DEV_BENCHES := trim_dev cmp_dev
MC_SAMPLES ?= 100

.PHONY: offset-vs-ramp crossings mc-long

offset-vs-ramp: build layout
	@mkdir -p build/review
	@t0=$$(date +%s); \
	$(SIGNOFF) sim signoff/peltrim.toml offset_ramp --corner tt --samples 5 -j $(REVIEW_J) \
	    --out build/signoff/offset_vs_ramp > build/review/offset_vs_ramp.txt 2>&1; rc=$$?; \
	t1=$$(date +%s); cat build/review/offset_vs_ramp.txt; \
	test $$rc -eq 0 || { echo "offset-vs-ramp: signoff sim ended with status $$rc" >&2; exit $$rc; }; \
	$(PYTHON) review/offset_vs_ramp.py build/signoff/offset_vs_ramp $$((t1 - t0)) \
	    > build/review/offset_vs_ramp_summary.txt; rc=$$?; cat build/review/offset_vs_ramp_summary.txt; \
	exit $$rc

crossings: build layout
	@mkdir -p build/review
	$(SIGNOFF) sim review/crossings.toml $(CROSSING_DEV_BENCHES) --corner $(CROSSING_CORNERS) \
	    --samples 0 -j $(REVIEW_J) --out build/signoff/crossings_dev > build/review/crossings_dev.txt 2>&1; \
	    echo "crossings: dev benches (stand-in bias), signoff sim status $$? (for the record)"; \
	    cat build/review/crossings_dev.txt
	$(SIGNOFF) sim review/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	    --samples 0 -j $(REVIEW_J) --out build/signoff/crossings > build/review/crossings.txt 2>&1; \
	    rc=$$?; cat build/review/crossings.txt; cat build/signoff/crossings/spec/table.md; exit $$rc

mc-long: build layout
	@mkdir -p build/review
	@for c in tt ss_cold; do \
	  echo "==== trim, $$c, $(MC_SAMPLES) samples (signoff sim status below; a failed sample is listed by the summary)"; \
	  $(SIGNOFF) sim signoff/peltrim.toml trim --corner $$c --samples $(MC_SAMPLES) -j $(REVIEW_J) \
	      --out build/signoff/mc_long_trim_$$c > build/review/mc_long_trim_$$c.txt 2>&1; \
	  echo "signoff sim status $$?"; tail -n 2 build/review/mc_long_trim_$$c.txt; \
	done; \
	echo "==== offset, ff_hot, $(MC_SAMPLES) samples"; \
	$(SIGNOFF) sim signoff/peltrim.toml offset --corner ff_hot --samples $(MC_SAMPLES) -j $(REVIEW_J) \
	    --out build/signoff/mc_long_offset_ff_hot > build/review/mc_long_offset_ff_hot.txt 2>&1; \
	echo "signoff sim status $$?"; tail -n 2 build/review/mc_long_offset_ff_hot.txt; \
	$(PYTHON) review/mc_summary.py build/signoff/mc_long_trim_tt build/signoff/mc_long_trim_ss_cold \
	    build/signoff/mc_long_offset_ff_hot > build/review/mc_long_summary.txt; rc=$$?; \
	cat build/review/mc_long_summary.txt; exit $$rc
