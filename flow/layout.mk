# flow/layout.mk: layout sign-off of the hand-drawn Magic leaves (flow/layout/leaves.tcl).
# Included by the main Makefile (`include flow/layout.mk`); everything runs through tclsh and
# writes only into build/layout/. Per leaf: drc-<leaf>, lvs-<leaf>, pex-<leaf>, mag-<leaf>.
LAYOUT_TCL    ?= tclsh
LAYOUT_LEAVES := $(shell echo 'source flow/layout/common.tcl; puts [::lay::names]' | $(LAYOUT_TCL))
LAYOUT_PEX    := $(filter-out ring_cell,$(LAYOUT_LEAVES))

.PHONY: drc lvs pex mag layout-faults layout-test rc-report \
        $(addprefix drc-,$(LAYOUT_LEAVES)) $(addprefix lvs-,$(LAYOUT_LEAVES)) \
        $(addprefix pex-,$(LAYOUT_LEAVES)) $(addprefix mag-,$(LAYOUT_LEAVES))

drc: $(addprefix drc-,$(LAYOUT_LEAVES))   ## layout: Magic full DRC + KLayout DRC of every leaf
lvs: $(addprefix lvs-,$(LAYOUT_LEAVES))   ## layout: extraction + netgen LVS of every leaf
pex: $(addprefix pex-,$(LAYOUT_LEAVES))   ## layout: C and R+C extraction of every leaf (+ ring tau check)

$(addprefix drc-,$(LAYOUT_LEAVES)): drc-%:
	$(LAYOUT_TCL) flow/layout/magic_drc.tcl $* && $(LAYOUT_TCL) flow/layout/klayout_drc.tcl $*

$(addprefix lvs-,$(LAYOUT_LEAVES)): lvs-%:
	$(LAYOUT_TCL) flow/layout/magic_ext.tcl $* --lvs-only && $(LAYOUT_TCL) flow/layout/lvs.tcl $*

$(addprefix pex-,$(LAYOUT_PEX)): pex-%:
	$(LAYOUT_TCL) flow/layout/magic_ext.tcl $*

# the ring cell's post-extraction figure: an 8-cell ring of the extracted (C) cell, tau at tt/27C
# against the coarse-tau spec 60..150 ps (blocks/ring_cell/tb_ring_pex.spice)
pex-ring_cell:
	$(LAYOUT_TCL) flow/layout/magic_ext.tcl ring_cell && $(LAYOUT_TCL) flow/sim.tcl ring_pex tt_27 short

# R+C beside C and schematic, as information (C is the held view): both leaves extracted (C and
# R+C), then the ring (tau, current) and the VCDL's tau_c per unit cap on each view at
# RC_CORNERS, each run timed (flow/layout/rc_report.tcl, RC_JOBS runs at a time, default 3)
RC_CORNERS ?= tt_27 ss_125
rc-report:       ## layout: R+C vs C vs schematic, ring tau/current and VCDL tau_c at RC_CORNERS, timed (build/report/rc_extraction.md)
	$(LAYOUT_TCL) flow/layout/magic_ext.tcl ring_cell && $(LAYOUT_TCL) flow/layout/magic_ext.tcl vcdl_cell && \
	$(LAYOUT_TCL) flow/layout/rc_report.tcl $(RC_CORNERS)

mag:             ## layout: regenerate every committed .mag from its layout script (gates first)
	$(LAYOUT_TCL) flow/layout/gen.tcl

$(addprefix mag-,$(LAYOUT_LEAVES)): mag-%:
	$(LAYOUT_TCL) flow/layout/gen.tcl $*

layout-faults:   ## layout: plant every layout fault (tests/faults/layout_*.patch) on a build copy; each must be caught
	$(LAYOUT_TCL) flow/layout/faults.tcl all

layout-test:     ## layout: every leaf's DRC (both decks), extraction, ports, LVS, then the faults
	$(LAYOUT_TCL) tests/layout_tests.tcl
