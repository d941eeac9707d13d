# mk/logic.mk: the trim logic's Icarus benches. Included by the Makefile.
#
#   make logic   signoff sim of bench `logic` (benches/logic/run_logic.py: the self-checking bench
#                benches/logic/tb_pt_trim_ctrl.sv against the model's VREF(k), row logic_bench) and
#                of bench `reset` (benches/logic/run_reset.py: tb_reset.sv, row logic_reset)
# Both run in Icarus (iverilog -g2012, vvp) on one core in a few seconds; their work files go to
# signoff's run folders under build/signoff/.

.PHONY: logic

logic:
	$(SIGNOFF) sim signoff/peltrim.toml logic --corner tt
	$(SIGNOFF) sim signoff/peltrim.toml reset --corner tt
