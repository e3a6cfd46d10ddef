# digest.tcl: what ties a leaf's extraction to what it was made from. When a leaf is extracted
# (::lay::ext_result, after Magic wrote the netlists), <leaf>.digest is written beside them:
# the sha256 of the extraction recipe (the Magic script text ::lay::ext_text gives for that
# leaf) and of every .mag text Magic read (the leaf's and its subcells', as staged in the run
# folder), and the sha256 of each netlist that extraction wrote (lvs, c and, for a full
# extraction, rc). An extraction is current only when the digest of the committed .mag files
# and of today's recipe equals the recorded one: file times decide nothing (a .mag edited and
# then given an older time, a recipe changed, a digest missing or garbled: all not current). A
# netlist is that extraction's only when its sha256 is the one recorded (::lay::netlist_why: an
# R+C netlist left from an earlier full extraction after an --lvs-only one, which records no rc,
# or a netlist edited or copied over after the extraction, is not).
# Used by flow/layout/pex_src.tcl (re-extracts a leaf that is not current) and
# flow/layout/pex_check.tcl (a post-extraction bench fails on one).
namespace eval ::lay {}

# mag_norm: a .mag text as the digest reads it: the use lines' file paths dropped, as
# ::lay::stage drops them in the staged copies (so a staged copy and its committed file agree)
proc ::lay::mag_norm {text} {
    regsub -all -line {^(use \S+\s+\S+)\s+\S+\s*$} $text {\1} t
    return $t
}

# sha256_hex: the sha256 of a text (its UTF-8 bytes), lower-case hex
proc ::lay::sha256_hex {text} {
    set f [file tempfile tmp]
    fconfigure $f -translation binary
    puts -nonewline $f [encoding convertto utf-8 $text]
    close $f
    set rc [catch {exec sha256sum $tmp} out]
    file delete $tmp
    if {$rc || ![regexp {^([0-9a-f]{64})\s} $out -> hex]} { error "sha256sum failed: $out" }
    return $hex
}

# digest: the digest of a recipe text and cells, a list {name mag-path ...} (the leaf first,
# then its subcells in a fixed order); an unreadable .mag is an error
proc ::lay::digest {recipe cells} {
    set t "accu-tick extraction digest 1\nrecipe [string length $recipe]\n$recipe\n"
    foreach {name path} $cells {
        if {![file isfile $path]} { error "no layout $path for $name" }
        set m [mag_norm [::accu::slurp $path]]
        append t "mag $name [string length $m]\n$m\n"
    }
    return [sha256_hex $t]
}

# digest_path: the digest file of a leaf's extraction in run folder dir
proc ::lay::digest_path {leaf dir} { return [file join $dir $leaf.digest] }

# digest_cells: {name path ...} of a leaf and its subcells: the .mag files of folder dir (the
# staged copies) or, when dir is "", the committed ones
proc ::lay::digest_cells {leaf {dir ""}} {
    set out {}
    foreach c [concat [list $leaf] [allsubs $leaf]] {
        lappend out $c [expr {$dir eq "" ? [get $c mag] : [file join $dir $c.mag]}]
    }
    return $out
}

# file_sha256: the sha256 of a file's bytes, lower-case hex; an error when it cannot be read
proc ::lay::file_sha256 {path} {
    if {![file isfile $path]} { error "no file $path" }
    if {[catch {exec sha256sum $path} out] || ![regexp {^([0-9a-f]{64})\s} $out -> hex]} { error "sha256sum failed: $out" }
    return $hex
}

# netlist_kinds: the netlists an extraction with recipe rc writes (<leaf>.<kind>.spice)
proc ::lay::netlist_kinds {rc} { expr {$rc ? {lvs c rc} : {lvs c}} }

# digest_write: record the digest of the staged leaf in dir extracted with recipe rc, and the
# sha256 of each netlist it wrote
proc ::lay::digest_write {leaf dir rc} {
    set d [digest [ext_text $leaf $rc] [digest_cells $leaf $dir]]
    set t "sha256 $d\nrc $rc\n"
    foreach k [netlist_kinds $rc] { append t "netlist $k [file_sha256 [file join $dir $leaf.$k.spice]]\n" }
    ::accu::spit [digest_path $leaf $dir] $t
    return $d
}

# digest_read: {sha256 rc netlists} recorded in a digest file (netlists: dict kind -> sha256,
# one entry for each kind the recipe writes), or an error naming what is wrong
proc ::lay::digest_read {path} {
    if {![file isfile $path]} { error "no digest $path" }
    set t [::accu::slurp $path]
    if {![regexp -line {^sha256 ([0-9a-f]{64})$} $t -> d] || ![regexp -line {^rc ([01])$} $t -> rc]} {
        error "garbled digest $path"
    }
    set nets [dict create]
    foreach {- k h} [regexp -all -line -inline {^netlist (\S+) (\S+)$} $t] {
        if {![regexp {^[0-9a-f]{64}$} $h] || [dict exists $nets $k]} { error "garbled digest $path (netlist $k)" }
        dict set nets $k $h
    }
    return [list $d $rc $nets]
}

# stale_why: "" when the extraction in dir was made from the given cells' .mag content with
# the given recipe (recipe_of: a command prefix, called with the recorded rc, giving the
# recipe text); else why it is not current
proc ::lay::stale_why {leaf dir cells recipe_of} {
    set p [digest_path $leaf $dir]
    if {[catch {digest_read $p} r]} { return $r }
    lassign $r want rc
    if {[catch {digest [{*}$recipe_of $rc] $cells} got]} { return $got }
    if {$got ne $want} {
        return "$p records $want, but the layout and recipe give $got now (a .mag or the extraction recipe changed)"
    }
    return ""
}

# current_why: stale_why for a leaf's extraction in dir against its committed .mag files and
# today's ::lay::ext_text
proc ::lay::current_why {leaf dir} {
    return [stale_why $leaf $dir [digest_cells $leaf] [list ::lay::ext_text $leaf]]
}

# netlist_why: "" when dir/<leaf>.<kind>.spice is the very file the extraction recorded in the
# digest wrote (kind lvs, c or rc: its sha256 recorded and equal); else why it is not
proc ::lay::netlist_why {leaf dir kind} {
    set p [digest_path $leaf $dir]
    if {[catch {digest_read $p} r]} { return $r }
    lassign $r - rc nets
    set f [file join $dir $leaf.$kind.spice]
    if {![dict exists $nets $kind]} {
        if {$kind ni [netlist_kinds $rc]} { return "$p: the last extraction (rc $rc) wrote no $kind netlist, so $f is left from an earlier one" }
        return "$p records no sha256 of the $kind netlist (an extraction older than its netlists' record)"
    }
    if {[catch {file_sha256 $f} got]} { return $got }
    if {$got ne [dict get $nets $kind]} { return "$f is not the file the extraction wrote (sha256 $got, recorded [dict get $nets $kind])" }
    return ""
}
