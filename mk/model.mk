# mk/model.mk: Peltrim's model (model/peltrim_model.py) outside CI. Included by the Makefile.
#   make model        the model's bench (row model_agreement) at the three corners, no mismatch
#   make model-cases  the same runs, and their fitted parameter sets copied to tests/cases/model/
#                     (generated files: each says so in its first lines)
#   make yield        the trimmed yield (R19): the model's bench for each corner's parameter set,
#                     the blocks' mismatch (bench model_blocks) and the comparator's offset (bench
#                     offset, extracted core) under 30 samples a corner, then model/trim_yield.py draws
#                     10^5 trims a corner; printed and kept in build/yield.txt
YIELD_J ?= 4
.PHONY: model model-cases yield

model: build layout
	$(SIGNOFF) sim signoff/peltrim.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3

model-cases: build layout
	$(SIGNOFF) sim signoff/peltrim.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/signoff/model_cases
	@for c in tt ss_cold ff_hot; do \
	  f=build/signoff/model_cases/spec/model/$$c/params.toml; \
	  test -f $$f || { echo "model-cases: no $$f" >&2; exit 1; }; \
	  cp $$f tests/cases/model/$$c.toml; echo "tests/cases/model/$$c.toml from $$f"; \
	done

yield: build layout
	$(SIGNOFF) sim signoff/peltrim.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/signoff/yield_model
	$(SIGNOFF) sim signoff/peltrim.toml model_blocks --corner tt,ss_cold,ff_hot --samples 30 -j $(YIELD_J) --out build/signoff/yield_blocks
	$(SIGNOFF) sim signoff/peltrim.toml offset --corner tt,ss_cold,ff_hot --samples 30 -j $(YIELD_J) --out build/signoff/yield_offset
	$(PYTHON) model/trim_yield.py | tee build/yield.txt
