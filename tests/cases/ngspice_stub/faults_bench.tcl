# faults_bench.tcl: a fault table for tests/runner_tests.tcl (ACCU_FAULTS=this,
# ACCU_FAULT_ROOT=a scratch tree holding benches/tb_stub_fault.spice as blocks/stub/, the
# stand-in ngspice first on PATH), in the form of tests/faults.tcl: bench faults only, each
# rerunning the stub bench. One key of this table only:
#   outcome what flow/fault.tcl must report: caught (exit 0), NOT caught (exit 1) or
#           could not run (exit 2)
set ::faults [dict create]

# a comment line: the bench passes, its assertion never fails: NOT caught
dict set ::faults bench_harmless {
    why    "a comment line added to the stub bench (changes nothing)"
    edit   {blocks/stub/tb_stub_fault.spice "* figures:" "* a harmless comment\n* figures:"}
    run    {stub_fault tt_27}
    expect {bench stub_fault tt_27 assert x}
    outcome {NOT caught}
}

# x past its assertion (x <= 2): the named assertion fails: caught
dict set ::faults bench_caught {
    why    "x = 2.5, past its assertion x <= 2"
    edit   {blocks/stub/tb_stub_fault.spice "*> MEAS x 1.5" "*> MEAS x 2.5"}
    run    {stub_fault tt_27}
    expect {bench stub_fault tt_27 assert x}
    outcome caught
}

# the same x past its assertion, printed by a run that then crashed (exit 139, no end marker):
# a crashed run catches nothing
dict set ::faults bench_crashed {
    why    "x = 2.5, then ngspice crashes (Segmentation fault, exit 139)"
    edit   {blocks/stub/tb_stub_fault.spice "*> MEAS x 1.5" "*> MEAS x 2.5"}
    edit2  {blocks/stub/tb_stub_fault.spice "*> MEAS y 1" "*> MEAS y 1\n*> Segmentation fault\n*exit 139\n*cut"}
    run    {stub_fault tt_27}
    expect {bench stub_fault tt_27 assert x}
    outcome {could not run}
}

# y past its own assertion (y >= 0), x inside: a failure, but not the named one: NOT caught
dict set ::faults bench_other_assert {
    why    "y = -1, past the other assertion y >= 0 (x stays inside)"
    edit   {blocks/stub/tb_stub_fault.spice "*> MEAS y 1" "*> MEAS y -1"}
    run    {stub_fault tt_27}
    expect {bench stub_fault tt_27 assert x}
    outcome {NOT caught}
}

# a figure that is not a number: the run's figures cannot be read: could not run
dict set ::faults bench_nan {
    why    "y = nan"
    edit   {blocks/stub/tb_stub_fault.spice "*> MEAS y 1" "*> MEAS y nan"}
    run    {stub_fault tt_27}
    expect {bench stub_fault tt_27 assert x}
    outcome {could not run}
}

# an input the bench needs and no bench gives: it never runs: could not run
dict set ::faults bench_needs {
    why    "the bench needs a figure no bench has measured"
    edit   {blocks/stub/tb_stub_fault.spice "* figures:" "* needs: stub_none.z\n* figures:"}
    run    {stub_fault tt_27}
    expect {bench stub_fault tt_27 assert x}
    outcome {could not run}
}
