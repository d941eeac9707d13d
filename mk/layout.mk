# mk/layout.mk: the drawn comparator core. Included by the Makefile.
#   make layout       build/gds/pt_cmp.gds from layout/pt_cmp.py (gdstk, installed by pip if
#                     missing); the script reads the kit's sky130_fd_sc_hd GDS under PDK_ROOT at run time. Always redrawn (about
#                     a second), so that a changed script or a planted fault is never missed.
#   make layout-png   docs/pt_cmp_layout.png from that GDS (KLayout's Python module, $PYTHON_EXE)
# GDS is never committed; signoff/pt_cmp.toml reads build/gds/pt_cmp.gds.

PT_LAYOUT_PY  ?= python3
PT_KLAYOUT_PY ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
PT_GDS        := build/gds/pt_cmp.gds

.PHONY: layout layout-png

layout:
	@$(PT_LAYOUT_PY) -c 'import gdstk' 2>/dev/null || $(PT_LAYOUT_PY) -m pip install --quiet gdstk
	@mkdir -p $(dir $(PT_GDS))
	@rm -f $(PT_GDS)
	$(PT_LAYOUT_PY) layout/pt_cmp.py $(PT_GDS)
	@test -s $(PT_GDS) || { echo "layout.mk: layout/pt_cmp.py wrote no $(PT_GDS)" >&2; exit 1; }

layout-png: layout
	$(PT_KLAYOUT_PY) docs/pt_cmp_layout.py $(PT_GDS) docs/pt_cmp_layout.png 1600
