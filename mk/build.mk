# mk/build.mk: d_cosim libraries of the trim logic and the offset search instrument.
# Included by the Makefile; also runs alone from the repository root: make -f mk/build.mk build
#
#   build/cosim/pt_trim_ctrl_cosim.so           pt_trim_ctrl (trim bench, logic tests)
#   build/cosim/pt_search_nN/pt_search_cosim.so  pt_search with N = 10 (offset runs), 11 and 12
#                                               (tests), one folder each: ngspice's vlnggen names
#                                               the library after the first *.v file it is given
# Each library is made by `ngspice -- vlnggen ...` (Verilator, then g++ to a shared library) in its
# own folder. The `--` matters: without it ngspice takes Verilator's -GN=12 as its own options and
# drops them, and the library is silently built with the default N. vlnggen can also end with
# status 0 after a failed Verilator or g++ step, so the recipe removes the old library first, fails
# when no new one appears (its log is kept beside the library), and checks the widths of the
# vectors in the port lists vlnggen generated: the trim logic's 20 inputs and 19 outputs, the
# search's 5 inputs and N + 4 outputs.
# vlnggen names every model class Vlng and d_cosim opens each library with RTLD_GLOBAL, so in a
# deck with two libraries (the trim deck's logic and its tester's search) the second one's shim
# would run the first one's model. The recipe links each library again from vlnggen's objects with
# -Wl,-Bsymbolic, which binds a library's own references to its own definitions.

PT_ROOT        := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
PT_RTL         := $(PT_ROOT)/rtl
PT_COSIM       := $(PT_ROOT)/build/cosim
PT_BUILD_MK    := $(PT_ROOT)/mk/build.mk
PT_NGSPICE     ?= ngspice
PT_SEARCH_NS   := 10 11 12

PT_TRIM_SO     := $(PT_COSIM)/pt_trim_ctrl_cosim.so
PT_SEARCH_SOS  := $(foreach n,$(PT_SEARCH_NS),$(PT_COSIM)/pt_search_n$(n)/pt_search_cosim.so)

# $(call pt_vlnggen,folder,library,vlnggen arguments)
define pt_vlnggen
	@mkdir -p $(1)
	@rm -f $(2)
	@echo "vlnggen $(notdir $(2)) in $(patsubst $(PT_ROOT)/%,%,$(1))"
	@cd $(1) && $(PT_NGSPICE) -- vlnggen $(3) </dev/null >vlnggen.log 2>&1 || true
	@test -f $(2) || { tail -n 30 $(1)/vlnggen.log; \
	    echo "build.mk: vlnggen made no $(2); log: $(1)/vlnggen.log" >&2; exit 1; }
	@cd $(1)/$(basename $(notdir $(2)))_obj_dir && rm -f $(2) && \
	    g++ --shared -Wl,-Bsymbolic verilator_shim.o verilated.o verilated_threads.o Vlng__ALL.a \
	    -pthread -lpthread -o $(2) || { echo "build.mk: relinking $(2) failed" >&2; exit 1; }
endef

.PHONY: build clean-build

build: $(PT_TRIM_SO) $(PT_SEARCH_SOS)

$(PT_TRIM_SO): $(PT_RTL)/pt_trim_ctrl_cosim.v $(PT_RTL)/pt_trim_ctrl.sv $(PT_BUILD_MK)
	$(call pt_vlnggen,$(@D),$@,$(PT_RTL)/pt_trim_ctrl_cosim.v $(PT_RTL)/pt_trim_ctrl.sv)
	@grep -q 'VL_DATA([0-9]*,in,19,0)' $(@D)/pt_trim_ctrl_cosim_obj_dir/inputs.h && \
	    grep -q 'VL_DATA([0-9]*,out,18,0)' $(@D)/pt_trim_ctrl_cosim_obj_dir/outputs.h || \
	    { rm -f $@; echo "build.mk: $@ does not have 20 inputs and 19 outputs" >&2; exit 1; }

$(PT_COSIM)/pt_search_n%/pt_search_cosim.so: $(PT_RTL)/pt_search_cosim.v $(PT_RTL)/pt_search.sv $(PT_BUILD_MK)
	$(call pt_vlnggen,$(@D),$@,-GN=$* $(PT_RTL)/pt_search_cosim.v $(PT_RTL)/pt_search.sv)
	@grep -q 'VL_DATA([0-9]*,out,$(shell expr $* + 3),0)' $(@D)/pt_search_cosim_obj_dir/outputs.h || \
	    { rm -f $@; echo "build.mk: $@ was not built with N = $*" >&2; exit 1; }
	@grep -q 'VL_DATA([0-9]*,in,4,0)' $(@D)/pt_search_cosim_obj_dir/inputs.h || \
	    { rm -f $@; echo "build.mk: $@ does not have 5 inputs" >&2; exit 1; }

clean-build:
	rm -rf $(PT_COSIM)
