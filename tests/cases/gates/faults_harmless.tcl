# faults_harmless.tcl: a fault table for tests/gates.tcl (ACCU_FAULTS=this tclsh flow/fault.tcl
# <name>), in the form of tests/faults.tcl. No bench is rerun: the expected row is held on the
# figure the test plants in the fault's scratch build. Two keys of this table only:
#   figure  inside | past | none: the expected row's figure the test plants (just inside / just
#           past / nothing at all)
#   outcome what flow/fault.tcl must report ('caught' exit 0, 'NOT caught' exit 1, 'could not
#           run' exit 2)
set ::faults [dict create]

# a comment line changes nothing: its row passes, so fault.tcl must say NOT caught (exit 1)
dict set ::faults harmless_comment {
    why    "a comment line added to the coarse tau bench (changes nothing)"
    edit   {blocks/coarse/tb_coarse_tau.spice "* figures:" "* gates.tcl: a harmless comment\n* figures:"}
    run    {}
    expect {spec coarse_tau tt_27}
    figure inside
    outcome {NOT caught}
}

# the same harmless edit on figures the test plants just past the limit: caught (exit 0)
dict set ::faults planted_past_limit {
    why    "a comment line, held on a planted coarse tau just past its limit"
    edit   {blocks/coarse/tb_coarse_tau.spice "* figures:" "* gates.tcl: a harmless comment\n* figures:"}
    run    {}
    expect {spec coarse_tau tt_27}
    figure past
    outcome caught
}

# a bench rerun without the figures it needs cannot run: its row has no figure, which must not
# count as caught, nor as NOT caught (could not run, exit 2)
dict set ::faults bench_cannot_run {
    why    "a comment line, with the fine_dnl bench rerun on a build that lacks its inputs"
    edit   {blocks/fine_line/tb_fine_dnl.spice "* figures:" "* gates.tcl: a harmless comment\n* figures:"}
    run    {fine_dnl tt_27}
    expect {spec fine_dnl tt_27}
    figure none
    outcome {could not run}
}
