#!/usr/bin/env tclsh
# sim.tcl: run one ngspice bench at one corner and collect its figures.
#   tclsh flow/sim.tcl <bench> <corner> [short|full]
# Writes build/sim/<bench>/<corner>/ (deck, log, figures.tsv: the run's figures, also when an
# assertion failed) and build/meas/<bench>/<corner>.tsv (only when the run passed).
# Exit 1, with the reasons, when ngspice exits non-zero, crashes, prints an error, stops before
# the deck's end or prints nothing, a meas fails, a figure is missing or NaN, or an assertion fails.
source [file join [file dirname [info script]] lib meas.tcl]
source [file join [file dirname [info script]] lib spec.tcl]

# needs_params: the figures a bench needs from other benches, as name -> value
proc ::accu::needs_params {needs corner} {
    set c [corner $corner]
    set src [expr {[dict exists $c nominal] ? [dict get $c nominal] : $corner}]
    set out [dict create]
    foreach n $needs {
        lassign [split $n .] bench fig
        set p [meas_path $bench $src]
        if {![file exists $p]} { error "needs $bench.$fig at $src: run bench '$bench' at '$src' first ($p missing)" }
        set d [read_meas $p]
        if {![dict exists $d $fig]} { error "needs $bench.$fig at $src: figure missing in $p" }
        dict set out ${bench}_$fig [dict get $d $fig]
    }
    return $out
}

# write_deck: the run folder's .spiceinit and wrapper deck for bench at corner
proc ::accu::write_deck {bench corner form dir} {
    set tb [bench_file $bench]
    if {$tb eq ""} { error "no bench '$bench' (expected blocks/*/tb_$bench.spice)" }
    set c [corner $corner]
    set h [bench_header $tb]
    set np [needs_params [dict get $h needs] $corner]
    set runs [dict get $::accu::mc_runs $form]
    set init [slurp $::accu::spinit]
    # one thread per ngspice: the benches run as many at a time as there are cores, and a
    # second OpenMP thread bought 13 % of wall time for 49 % more CPU (coarse_tau, tt)
    append init "set num_threads=1\n"
    append init "set accu_full=[expr {$form eq "full"}]\nset accu_runs=$runs\nset accu_seed=$::accu::mc_seed\n"
    append init "set accu_mc=[string match *_mm [dict get $c lib]]\nset vdd_half=[expr {[dict get $c vdd]/2.0}]\n"
    dict for {k v} $np { append init "set $k=$v\n" }
    dict for {k v} $::accu::param { append init "set p_$k=$v\n" }
    spit [file join $dir .spiceinit] $init
    set deck "* accu-tick: $bench at $corner ($form form)\n"
    append deck ".lib $::accu::models [dict get $c lib]\n"
    append deck ".temp [dict get $c temp]\n"
    append deck ".param vdd=[dict get $c vdd]\n"
    dict for {k v} $np { append deck ".param $k=$v\n" }
    dict for {k v} $::accu::param { append deck ".param p_$k=$v\n" }
    # a last .control block, run after the bench's own: a log without its line was cut short
    append deck ".include $tb\n.control\necho \"$::accu::end_marker\"\n.endc\n.end\n"
    spit [file join $dir deck.spice] $deck
    return [dict get $h figures]
}

# run_bench: simulate, parse, and write the figures; returns {ok figs} or {fail msgs}
proc ::accu::run_bench {bench corner form} {
    set dir [sim_dir $bench $corner]
    file delete -force $dir
    set out [meas_path $bench $corner]
    set failp [file rootname $out].fail
    file delete -force $out $failp
    set r [simulate $bench $corner $form $dir]
    if {[lindex $r 0] eq "ok"} {
        write_meas $out [lindex $r 1]
    } else {
        spit $failp "[join [lindex $r 1] \n]\n"
    }
    return $r
}

# exit_problem: why a finished command failed, from Tcl's -errorcode of its exec ("" when it
# exited 0); 139 is what a shell reports for a segmentation fault (128 + signal 11)
proc ::accu::exit_problem {code msg} {
    switch -- [lindex $code 0] {
        NONE { return "" }
        CHILDSTATUS {
            set st [lindex $code 2]
            if {$st == 0} { return "" }
            return "ngspice exited with status $st[expr {$st == 139 ? " (a segmentation fault)" : $st > 128 ? " (killed by signal [expr {$st - 128}])" : ""}]"
        }
        CHILDKILLED { return "ngspice was killed by [lindex $code 2] ([lindex $code 3])" }
        default { return "ngspice did not run: $msg" }
    }
}

# simulate: write the deck, run ngspice, parse its log; returns {ok figs} or {fail msgs}.
# A run fails on a non-zero exit, an empty log or one cut short (no end marker), or a crash
# or error line; its figures and assertions are read only from a run that ended well.
proc ::accu::simulate {bench corner form dir} {
    if {[catch {write_deck $bench $corner $form $dir} figures]} { return [list fail [list $figures]] }
    set t0 [clock milliseconds]
    set code NONE
    if {[catch {exec -ignorestderr sh -c "cd '$dir' && exec ngspice -b deck.spice > ngspice.log 2>&1"} err opts]} {
        set code [dict get $opts -errorcode]
    }
    set errs {}
    set why [exit_problem $code $err]
    if {$why ne ""} { lappend errs $why }
    set log [expr {[file exists $dir/ngspice.log] ? [slurp $dir/ngspice.log] : ""}]
    lassign [parse_log $log {}] st msgs
    if {$st ne "ok"} { lappend errs {*}$msgs }
    if {[llength $errs]} {
        set r [list fail $errs]
    } else {
        set r [finish $bench $log $figures $dir]
    }
    puts stdout "  $bench @ $corner ($form[expr {$::accu::view eq "sch" ? "" : ", $::accu::view"}]): [lindex $r 0] in [expr {([clock milliseconds]-$t0)/1000.0}] s"
    flush stdout
    return $r
}

# check_asserts: errors of the '* assert:' lines (flat list fig op value) against figure dict figs
proc ::accu::check_asserts {asserts figs} {
    set errs {}
    foreach {f op v} $asserts {
        if {![dict exists $figs $f]} { lappend errs "assert: figure '$f' missing"; continue }
        if {![within [parse_limit "$op $v"] [dict get $figs $f]]} {
            lappend errs "assert $f $op $v failed: $f = [dict get $figs $f]"
        }
    }
    return $errs
}

# finish: figures of a run: the MEAS lines, the bench's post script (if any) and its
# assertions; returns {ok figs} or {fail msgs}
proc ::accu::finish {bench log figures dir} {
    set tb [bench_file $bench]
    set h [bench_header $tb]
    # the run's end (the end marker) is simulate's check: a log handed in here may lack it
    lassign [parse_log $log {} 0] st figs
    if {$st ne "ok"} { return [list fail $figs] }
    foreach post [dict get $h post] {
        namespace eval ::post {}
        if {[catch {
            source [file join [file dirname $tb] $post]
            set figs [dict merge $figs [::post::figures $log $figs $dir]]
        } e]} { return [list fail [list "post script $post: $e"]] }
        namespace delete ::post
    }
    set errs {}
    foreach f $figures {
        if {![dict exists $figs $f]} {
            lappend errs "figure '$f' missing from the bench output"
        } elseif {![is_number [dict get $figs $f]]} {
            lappend errs "figure '$f' is not a finite number: '[dict get $figs $f]'"
        }
    }
    # a whole set of figures is kept in the run folder (figures.tsv) also when an assertion
    # then fails the run: build/meas gets the .tsv only of a run that passed
    if {![llength $errs]} { write_meas [file join $dir figures.tsv] $figs }
    lappend errs {*}[check_asserts [dict get $h assert] $figs]
    if {[llength $errs]} { return [list fail $errs] }
    return [list ok $figs]
}

if {[info script] eq $::argv0} {
    lassign $argv bench corner form
    if {$bench eq "" || $corner eq ""} { puts stderr "usage: tclsh flow/sim.tcl <bench> <corner> \[short|full\]"; exit 2 }
    if {$form eq ""} { set form short }
    if {$form ni {short full}} { ::accu::die "form must be short or full, not '$form'" }
    set r [::accu::run_bench $bench $corner $form]
    if {[lindex $r 0] ne "ok"} {
        set msgs [lindex $r 1]
        foreach m [lrange $msgs 0 11] { puts stderr "FAIL $bench @ $corner: $m" }
        if {[llength $msgs] > 12} { puts stderr "FAIL $bench @ $corner: ... [expr {[llength $msgs]-12}] more in build/sim/$bench/$corner/ngspice.log" }
        exit 1
    }
    dict for {k v} [lindex $r 1] { puts [format "    %-22s %s" $k $v] }
}
