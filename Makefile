# accu-tick: two-step TDC on SKY130. One target per flow step; `make help` lists them.
# Main job:  make all      (prerequisites, every bench, spec check, hand-analysis numbers)
# Tests:     make test     (what .ci/run calls)
SHELL  := /bin/bash
TCL    := tclsh
FORM   ?= short
MAIN   := $(shell $(TCL) flow/corners.tcl main)
CI     := $(shell $(TCL) flow/corners.tcl ci)
# VIEW=pex runs the benches on build/pex/src (every drawn leaf replaced by its C extraction,
# flow/layout/pex_src.tcl; it copies the benches' post scripts too, so they are among its
# prerequisites) and keeps their figures in build/meas_pex
VIEW   ?= sch
export ACCU_VIEW := $(VIEW)
M      := build/meas$(if $(filter-out sch,$(VIEW)),_$(VIEW))
CFG    := flow/config.tcl $(if $(filter pex,$(VIEW)),build/pex/src/stamp)

# bench sources each bench result depends on
RING_SRC  := $(wildcard blocks/ring_cell/*.spice blocks/ring_cell/*.tcl) $(CFG)
VCDL_SRC  := $(wildcard char/vcdl_mismatch/*.spice) $(CFG)
LATCH_SRC := $(wildcard char/latch_offset/*.spice char/latch_offset/*.tcl) flow/lib/bisect.tcl $(CFG)
MOS_SRC   := $(wildcard char/mos_match/*.spice) $(CFG)
# the fine line and the DLL hang together (bias slices, replica ring): any netlist counts
ALL_SPICE := $(wildcard blocks/*/*.spice)
FINE_SRC  := $(ALL_SPICE) blocks/fine_line/fine_dnl.tcl flow/lib/decode.tcl $(CFG)
DLL_SRC   := $(ALL_SPICE) blocks/dll/dll_lock.tcl $(CFG)
ENC_SRC   := $(wildcard blocks/gates/*.spice blocks/fine_enc/*.spice) blocks/fine_enc/fine_enc.tcl \
              flow/lib/decode.tcl $(CFG)
# the whole conversion (residue block, core) hangs on every netlist
TDC_SRC   := $(ALL_SPICE) flow/lib/train.tcl blocks/residue/residue_sweep.tcl blocks/residue/sweep_steps.tcl blocks/tdc/tdc_conv.tcl flow/lib/decode.tcl $(CFG)
COARSE_SRC := $(wildcard blocks/gates/*.spice blocks/ring_cell/*.spice blocks/start_conv/*.spice \
              blocks/phase_flop/*.spice blocks/cnt_flop/*.spice blocks/coarse/*.spice) \
              blocks/coarse/coarse_t1.tcl blocks/coarse/coarse_tau.tcl blocks/cnt_flop/coarse_range.tcl blocks/ring_cell/ring_tau.tcl flow/lib/decode.tcl $(CFG)

.PHONY: help all test prereq release unmet results sim sim-pex sim-pexset sim-pex-list sim-ci sim-ci-sch sim-ci-schset sim-ci-pex sim-ci-pexset sim-ci-pex-list sim-ci-list sim-ring sim-char sim-coarse sim-fine sim-dll sim-enc sim-tdc sim-list spec hand hand-check hand-doc clean clean-meas
.DELETE_ON_ERROR:

help:            ## list the targets
	@grep -hE '^[a-z%-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/' | expand -t 18

all: clean-meas prereq   ## main job: every bench over the main corners and on the extracted leaves, spec check, hand analysis, layout sign-off
	$(MAKE) -k -j2 sim FORM=full; $(MAKE) -k -j2 sim-pex; $(MAKE) -k spec hand-check layout-test unmet

test:            ## the test suite CI runs (short benches, checker self-tests, spec table, faults)
	$(TCL) tests/run_tests.tcl

prereq:          ## check tools and the kit are where the flow expects them
	$(TCL) flow/prereq.tcl

SIM_RING := $(foreach c,$(MAIN),$(M)/ring_tau/$(c).tsv)
SIM_CHAR := $(foreach c,$(MAIN),$(M)/vcdl_tune/$(c).tsv) $(M)/vcdl_mm/mc.tsv $(M)/latch_off/mc.tsv $(M)/mos_avt/mc.tsv
SIM_COARSE := $(foreach c,$(CI),$(M)/coarse_tau/$(c).tsv $(M)/coarse_t1/$(c).tsv $(M)/coarse_range/$(c).tsv \
                $(M)/flop_window/$(c).tsv) $(M)/coarse_tau/mc.tsv

SIM_FINE := $(M)/latch_bank/mc.tsv $(foreach c,$(CI) mc,$(M)/fine_dnl/$(c).tsv)
SIM_DLL  := $(foreach c,$(CI) mc,$(M)/dll_lock/$(c).tsv)
SIM_ENC  := $(foreach c,$(CI),$(M)/fine_enc/$(c).tsv)
SIM_TDC  := $(foreach c,$(CI),$(M)/residue_sweep/$(c).tsv $(M)/tdc_conv/$(c).tsv) \
            $(foreach c,$(CI) mc,$(M)/tdc_density/$(c).tsv)

sim: sim-ring sim-char sim-coarse sim-dll sim-fine sim-enc sim-tdc   ## every bench at its corners (FORM=short|full)

sim-fine: $(SIM_FINE)    ## fine stage: latch offsets (MC), code-density DNL/INL at the DLL's lock, corners and MC

sim-dll: $(SIM_DLL)      ## DLL: cold-start lock, residual, delay vs caps, current (corners, one MC draw)

sim-enc: $(SIM_ENC)      ## fine encoder (thermometer -> A, bubbles) against its Tcl rule

sim-tdc: $(SIM_TDC)      ## whole conversion: residue sweep, conversions + current (corners), whole-TDC code density (corners, MC)

sim-coarse: $(SIM_COARSE)   ## coarse stage: tau per phase, T1 transfer, range, flop window, MC

sim-ring: $(SIM_RING)    ## coarse ring tau at the main corners

sim-char: $(SIM_CHAR)    ## hand-analysis characterisation decks

# the post-extraction view: the CI set of benches (corners and MC) on build/pex/src
# (the longest runs first, so that make -j starts them early: whole conversions, residue sweeps)
SIM_PEX := $(foreach c,$(CI),$(M)/tdc_conv/$(c).tsv $(M)/residue_sweep/$(c).tsv) \
           $(SIM_COARSE) $(SIM_DLL) $(SIM_FINE) $(SIM_ENC) $(SIM_TDC)

sim-pex:         ## every CI bench on the extracted leaves (VIEW=pex: build/meas_pex)
	$(MAKE) VIEW=pex sim-pexset

sim-pexset: $(SIM_PEX)

sim-pex-list:    ## print the figure files `make sim-pex` produces
	@echo $(sort $(SIM_PEX))

# CI's benches (tests/run_tests.tcl; README, "Tests"): the extracted view of every bench above
# (the sign-off view), and the schematic where it earns its minutes: the characterisation
# decks the hand analysis reads (ring_tau, vcdl_*, latch_off, mos_avt), the coarse stage's
# tau, flop window and range at every CI corner and tau under mismatch (the figures the docs
# quote and the needs of the faults), and the nominal tt_27 run of every bench a planted
# circuit fault reruns (the fault's clean twin: tests/faults/circuit_*.patch). The rest of the
# schematic view runs in the main job (make all).
SIM_SCH_CI := $(foreach b,residue_sweep coarse_t1 dll_lock fine_dnl fine_enc,$(M)/$(b)/tt_27.tsv) $(M)/coarse_tau/mc.tsv \
              $(foreach c,$(CI),$(M)/coarse_tau/$(c).tsv $(M)/flop_window/$(c).tsv $(M)/coarse_range/$(c).tsv) \
              $(SIM_CHAR) $(SIM_RING)

sim-ci: sim-ci-sch sim-ci-pex   ## CI's benches: the extracted view of every bench, the schematic's share (SIM_SCH_CI); both views at once under make -j

sim-ci-sch:
	$(MAKE) VIEW=sch sim-ci-schset

sim-ci-schset: $(SIM_SCH_CI)

sim-ci-pex:
	$(MAKE) VIEW=pex sim-ci-pexset

# the extracted view in CI: every bench of sim-pex but the T1 transfer at ss_125 and ff_m40 (a
# bench with no spec row, which CI's schematic share runs at tt_27 only, as the fault's twin)
SIM_PEX_CI := $(filter-out $(M)/coarse_t1/ss_125.tsv $(M)/coarse_t1/ff_m40.tsv,$(SIM_PEX))

sim-ci-pexset: $(SIM_PEX_CI)

sim-ci-pex-list:
	@echo $(sort $(SIM_PEX_CI))

sim-ci-list:     ## print the figure files `make sim-ci` produces (both views)
	@echo $(sort $(SIM_SCH_CI)); $(MAKE) -s --no-print-directory VIEW=pex sim-ci-pex-list

build/pex/src/stamp: $(wildcard blocks/*/*.mag blocks/*/*.spice blocks/*/*.tcl) flow/layout/pex_src.tcl flow/layout/leaves.tcl
	$(TCL) flow/layout/pex_src.tcl

sim-list:        ## print the figure files `make sim` produces (the tests count them)
	@echo $(SIM_RING) $(SIM_CHAR) $(SIM_COARSE) $(SIM_DLL) $(SIM_FINE) $(SIM_ENC) $(SIM_TDC)

$(M)/ring_tau/%.tsv: $(RING_SRC)
	$(TCL) flow/sim.tcl ring_tau $* $(FORM)

$(M)/coarse_tau/%.tsv: $(COARSE_SRC)
	$(TCL) flow/sim.tcl coarse_tau $* $(FORM)

$(M)/flop_window/%.tsv: $(COARSE_SRC) blocks/phase_flop/flop_window.tcl flow/lib/bisect.tcl
	$(TCL) flow/sim.tcl flop_window $* $(FORM)

$(M)/coarse_t1/%.tsv: $(M)/coarse_tau/%.tsv $(M)/flop_window/%.tsv $(COARSE_SRC)
	$(TCL) flow/sim.tcl coarse_t1 $* $(FORM)

$(M)/coarse_range/%.tsv: $(M)/coarse_tau/%.tsv $(COARSE_SRC)
	$(TCL) flow/sim.tcl coarse_range $* $(FORM)

$(M)/latch_bank/mc.tsv: $(wildcard blocks/gates/*.spice blocks/fine_latch/*.spice) blocks/fine_latch/latch_bank.tcl flow/lib/bisect.tcl $(CFG)
	$(TCL) flow/sim.tcl latch_bank mc $(FORM)

$(M)/fine_dnl/mc.tsv: $(M)/coarse_tau/tt_27.tsv $(M)/dll_lock/tt_27.tsv $(M)/latch_bank/mc.tsv $(FINE_SRC)
	$(TCL) flow/sim.tcl fine_dnl mc $(FORM)

$(M)/fine_dnl/%.tsv: $(M)/coarse_tau/%.tsv $(M)/dll_lock/%.tsv $(FINE_SRC)
	$(TCL) flow/sim.tcl fine_dnl $* $(FORM)

$(M)/dll_lock/mc.tsv: $(M)/coarse_tau/tt_27.tsv $(DLL_SRC)
	$(TCL) flow/sim.tcl dll_lock mc $(FORM)

$(M)/dll_lock/%.tsv: $(M)/coarse_tau/%.tsv $(DLL_SRC)
	$(TCL) flow/sim.tcl dll_lock $* $(FORM)

$(M)/residue_sweep/%.tsv: $(M)/coarse_tau/%.tsv $(M)/flop_window/%.tsv $(TDC_SRC)
	$(TCL) flow/sim.tcl residue_sweep $* $(FORM)

$(M)/tdc_conv/%.tsv: $(M)/coarse_tau/%.tsv $(M)/flop_window/%.tsv $(M)/dll_lock/%.tsv $(TDC_SRC)
	$(TCL) flow/sim.tcl tdc_conv $* $(FORM)

$(M)/tdc_density/mc.tsv: $(M)/coarse_tau/mc.tsv $(M)/fine_dnl/mc.tsv $(M)/residue_sweep/tt_27.tsv flow/tdc_density.tcl flow/lib/decode.tcl
	$(TCL) flow/tdc_density.tcl mc

$(M)/tdc_density/%.tsv: $(M)/coarse_tau/%.tsv $(M)/fine_dnl/%.tsv $(M)/residue_sweep/%.tsv flow/tdc_density.tcl flow/lib/decode.tcl
	$(TCL) flow/tdc_density.tcl $*

$(M)/fine_enc/%.tsv: $(ENC_SRC)
	$(TCL) flow/sim.tcl fine_enc $* $(FORM)

$(M)/vcdl_tune/%.tsv: $(M)/ring_tau/%.tsv $(VCDL_SRC)
	$(TCL) flow/sim.tcl vcdl_tune $* short

$(M)/vcdl_mm/mc.tsv: $(M)/ring_tau/tt_27.tsv $(VCDL_SRC)
	$(TCL) flow/sim.tcl vcdl_mm mc short

$(M)/latch_off/mc.tsv: $(LATCH_SRC)
	$(TCL) flow/sim.tcl latch_off mc short

$(M)/mos_avt/mc.tsv: $(MOS_SRC)
	$(TCL) flow/sim.tcl mos_avt mc short

spec:            ## hold every measured figure against spec/spec.tsv and the unmet list spec/unmet.tsv
	$(TCL) flow/spec_check.tcl

unmet:           ## print the unmet list (spec/unmet.tsv), every row
	$(TCL) flow/unmet.tcl

release:         ## check only: fails while a row of the unmet list is not out of reach after 3 recorded attempts
	$(TCL) flow/unmet.tcl -release

hand:            ## recompute the hand-analysis numbers (build/report/hand_numbers.md)
	$(TCL) flow/hand_analysis.tcl

hand-check:      ## hand-analysis numbers vs the table in docs/hand_analysis.md
	$(TCL) flow/hand_analysis.tcl -check

fault-%:         ## plant one circuit fault (tests/faults/circuit_<name>.patch) and check that it is caught
	$(TCL) flow/fault.tcl $*

clean-meas:      ## forget measured figures (forces every bench to rerun)
	rm -rf build/meas build/sim build/meas_pex build/sim_pex build/report

clean:           ## remove everything built
	rm -rf build

results:         ## results table against the paper's table 1 and the 180 nm peer, from the fixtures and build/meas -> build/report/results.md
	$(TCL) flow/figures.tcl

hand-doc:        ## rewrite the numbers table of docs/hand_analysis.md (after a design change)
	$(TCL) flow/hand_analysis.tcl -write

# layout sign-off of the hand-drawn Magic leaves (drc, lvs, pex, per-leaf targets)
include flow/layout.mk
