package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts spice_deck.tcl]

set folder [makeDirectory spice_deck_runs]

proc write_text {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

proc read_text {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

test figures-read {name = number lines only} -body {
    spice_deck::figures "power_mw = 1.5\nnote = text\n  gap_ns = -2e-1\nx=3"
} -result {power_mw 1.5 gap_ns -2e-1 x 3}

test figures-garbled {a line with two values is no figure} -body {
    spice_deck::figures "power_mw = 1.5 mW\n"
} -result {}

test write-order {title, header, netlist and options come first, includes become absolute} -setup {
    set ::env(SIGNOFF_HEADER) /tmp/header.spice
    set ::env(SIGNOFF_NETLIST) /tmp/cells.spice
    write_text [file join $folder body.sp] "bench title\n.include spice/x.spice\n.include /abs/y.spice\nr1 a 0 1k\n.end\n"
} -body {
    spice_deck::write [file join $folder run.sp] [file join $folder body.sp]
    lrange [split [read_text [file join $folder run.sp]] "\n"] 0 6
} -result [list "bench title" ".include /tmp/header.spice" ".include /tmp/cells.spice" ".option method=gear reltol=1e-4" \
    ".include [file join $spice_deck::project spice/x.spice]" ".include /abs/y.spice" "r1 a 0 1k"]

test write-no-header {a bench run outside signoff fails} -setup {
    unset -nocomplain ::env(SIGNOFF_HEADER)
} -body {
    spice_deck::write [file join $folder run.sp] [file join $folder body.sp]
} -returnCodes error -match glob -result {SIGNOFF_HEADER is not set*}

test run-good {a deck that runs returns its log} -setup {
    write_text [file join $folder good.sp] "good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet i_ma = -1e3 * i(v1)\necho \"current_ma = \$&i_ma\"\n.endc\n.end\n"
} -body {
    dict get [spice_deck::figures [spice_deck::run $folder good.sp good.log]] current_ma
} -result 1

test run-failed-measure {a failed measure fails the run} -setup {
    write_text [file join $folder meas.sp] "meas\nv1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nr1 a 0 1k\n.control\ntran 0.1n 20n\nmeas tran t1 when v(a)=2 rise=1\n.endc\n.end\n"
} -body {
    spice_deck::run $folder meas.sp meas.log
} -returnCodes error -match glob -result {*measure*t1*}

test run-error {an unknown node is an error} -setup {
    write_text [file join $folder bad.sp] "bad\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nothere)\n.endc\n.end\n"
} -body {
    spice_deck::run $folder bad.sp bad.log
} -returnCodes error -match glob -result {*nothere*not available*}

cleanupTests
