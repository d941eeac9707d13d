# mk/model.mk: Peltrim's model (model/peltrim_model.py) outside CI. Included by the Makefile.
#   make model        the model's bench (rows model_agreement and ratio_err) at the three corners
#   make model-cases  the same runs, and their fitted parameter sets copied to tests/cases/model/
#                     (generated files: each says so in its first lines)
#   make yield        the trimmed yield (R19, R24, R33), single and two-temperature trim: the model's
#                     bench for each corner's parameter set, the blocks' mismatch (bench model_blocks)
#                     and the comparator's offset at 27 C and at T2 (bench offset, extracted core, at
#                     1.80 V as on the tester) under 30 samples a corner, then model/trim_yield.py
#                     draws 10^5 parts a corner; printed and kept in build/yield.txt
#   make yield-runs   the block runs alone; yield-model-runs, yield-block-runs, yield-offset-runs
#                     each a part of them; make yield-report the draws alone, on the runs made
YIELD_J ?= 2
T2 ?= 100
YIELD_RUNS = build/signoff
.PHONY: model model-cases yield yield-report yield-runs yield-model-runs yield-block-runs \
        yield-offset-runs

model: build layout
	$(SIGNOFF) sim signoff/peltrim.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 2

model-cases: build layout
	$(SIGNOFF) sim signoff/peltrim.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/signoff/model_cases
	@for c in tt ss_cold ff_hot; do \
	  f=build/signoff/model_cases/spec/model/$$c/params.toml; \
	  test -f $$f || { echo "model-cases: no $$f" >&2; exit 1; }; \
	  cp $$f tests/cases/model/$$c.toml; echo "tests/cases/model/$$c.toml from $$f"; \
	done

YIELD_REPORT = $(PYTHON) model/trim_yield.py --runs $(YIELD_RUNS) --t2 $(T2) > build/yield.txt; \
	  rc=$$?; cat build/yield.txt; exit $$rc

yield: yield-runs
	$(YIELD_REPORT)

yield-report:
	$(YIELD_REPORT)

yield-runs: yield-model-runs yield-block-runs yield-offset-runs

yield-model-runs: build layout
	$(SIGNOFF) sim signoff/peltrim.toml model --corner tt,ss_cold,ff_hot --samples 0 -j $(YIELD_J) --out $(YIELD_RUNS)/yield_model

yield-block-runs: build layout
	$(SIGNOFF) sim signoff/peltrim.toml model_blocks --corner tt,ss_cold,ff_hot --samples 30 -j $(YIELD_J) --out $(YIELD_RUNS)/yield_blocks

yield-offset-runs: build layout
	$(SIGNOFF) sim signoff/peltrim.toml offset --corner tt,ss_cold,ff_hot --samples 30 -j $(YIELD_J) --at temp=27 --at vdd=1.8 --out $(YIELD_RUNS)/yield_offset_27
	$(SIGNOFF) sim signoff/peltrim.toml offset --corner tt,ss_cold,ff_hot --samples 30 -j $(YIELD_J) --at temp=$(T2) --at vdd=1.8 --out $(YIELD_RUNS)/yield_offset_t2
