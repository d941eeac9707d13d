# mk/flow.mk: the trim logic through the stock OpenROAD flow. Included by the Makefile.
#   make flow   flow/run.sh into build/flow/ (ORFS under $FLOW_HOME, sky130hd, two cores): the
#               routed block in build/flow/orfs/, the make log in build/flow/flow_make.log, then
#               the bench's figures (routing violations, derate, setup and hold slack at the slow
#               and fast corners). Under `signoff sim ... flow` the same script runs in signoff's
#               own folder instead.

.PHONY: flow

flow:
	env -u SIGNOFF_DIR bash flow/run.sh
