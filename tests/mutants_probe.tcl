#!/usr/bin/env tclsh
# mutants_probe.tcl: a one-check script for tests/mutants.tcl's own cases.
# tests/mutants.tcl's own cases (tests/cases/mutants_self) plant bugs in a copy and run
# it: one check that passes unless a planted bug changes it.
source [file join [file dirname [info script]] harness.tcl]
set answer 42
result [expr {$answer == 42}] "probe: the answer is 42" "got $answer"
summary
