# mk/docs.mk: the datasheet (docs/datasheet.md) and its curves. Included by the Makefile.
#   make datasheet-runs  the row benches with every block as its schematic, the rows' own samples
#                        (build/signoff/datasheet_schematic): the datasheet's schematic column
#   make datasheet       the datasheet's table, from the last `make test` (extracted), the schematic
#                        runs above and `make yield` (docs/datasheet_table.py)
#   make plots           the datasheet's curves, docs/*.png (docs/plots.py, matplotlib), from the
#                        same runs; and the layout's picture (make layout-png)
DATASHEET_J ?= 3
ROW_BENCHES := trim offset tc_range psrr psrr_vdd startup startup_slow iq noise loop model logic reset flow
.PHONY: datasheet-runs datasheet plots

datasheet-runs: build layout
	$(SIGNOFF) sim signoff/peltrim.toml $(ROW_BENCHES) --schematic -j $(DATASHEET_J) --out build/signoff/datasheet_schematic

datasheet:
	$(PYTHON) docs/datasheet_table.py

plots: layout-png
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) docs/plots.py
