package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts testmode_sweep.tcl]

# words.txt line for a 16-bit word: supply, done, bits MSB first
proc word_line {word {done 1}} {
    set line [list 1.2 [expr {$done ? 1.2 : 0.0}]]
    for {set bit 15} {$bit >= 0} {incr bit -1} {
        lappend line [expr {(($word & 0xffff) >> $bit) & 1 ? 1.19 : 0.01}]
    }
    return $line
}

# six unit errors and CLOSURE, which defaults to their sum
proc write_run {name words charges {closure {}}} {
    if {$closure eq {}} {
        set closure [tcl::mathop::+ {*}$words]
    }
    set folder [makeDirectory $name]
    set file [open [file join $folder words.txt] w]
    foreach word [concat $words [list $closure]] {
        puts $file [word_line $word]
    }
    close $file
    set file [open [file join $folder charge.txt] w]
    foreach pair $charges {
        puts $file $pair
    }
    close $file
    return $folder
}

set even {90.0e-15 -90.0e-15}
set larger {90.45e-15 -90.0e-15}

test main-known {unit 0 reads 0.5 % against a 0.5 % charge difference, the rest read zero} -setup {
    set folder [write_run run_known {23 0 0 0 0 0} [list $larger $even $even $even $even $even]]
} -body {
    testmode_sweep::main $folder
} -match glob -output "reading0_pct_unit = 0.4940\ncharge0_pct_unit = 0.5000\nerror0_pct_unit = 0.0060\n*closure_pct_unit = 0.4940\ncharge_closure_pct_unit = 0.5000\nerror_pct_unit = 0.0060\n" -cleanup {
    removeDirectory run_known
}

test main-sign {a reading of the wrong sign misses by the sum} -setup {
    set folder [write_run run_sign {0 0 -23 0 0 0} [list $even $even $larger $even $even $even]]
} -body {
    testmode_sweep::main $folder
} -match glob -output "*reading2_pct_unit = -0.4940\ncharge2_pct_unit = 0.5000\nerror2_pct_unit = 0.9940\n*error_pct_unit = 0.9940\n" -cleanup {
    removeDirectory run_sign
}

test worst-last {the worst pair is the last} -setup {
    set folder [write_run run_last {23 0 0 0 0 -23} [list $larger $even $even $even $even $even]]
} -body {
    testmode_sweep::main $folder
} -match glob -output "*error0_pct_unit = 0.0060\n*error5_pct_unit = 0.4940\n*\nerror_pct_unit = 0.4940\n" -cleanup {
    removeDirectory run_last
}

test worst-first {the worst pair is the first} -setup {
    set folder [write_run run_first {-23 0 0 0 0 23} [list $even $even $even $even $even $larger]]
} -body {
    testmode_sweep::main $folder
} -match glob -output "*error0_pct_unit = 0.4940\n*error5_pct_unit = 0.0060\n*\nerror_pct_unit = 0.4940\n" -cleanup {
    removeDirectory run_first
}

test closure-negative {CLOSURE reads a negative sum} -body {
    set rows {}
    foreach word {-5 -7 3 0 -1 -2 -12} {
        lappend rows [word_line $word]
    }
    lindex [testmode_sweep::words $rows] end
} -result -12

test closure-mismatch {a CLOSURE that is not the sum of the six fails} -setup {
    set folder [write_run run_closure {23 0 0 0 0 0} [list $larger $even $even $even $even $even] 24]
} -body {
    testmode_sweep::main $folder
} -returnCodes error -match glob -result "*CLOSURE reads 24*" -cleanup {
    removeDirectory run_closure
}

test main-not-done {a sweep that did not finish fails} -setup {
    set folder [write_run run_busy {0 0 0 0 0 0} [list $even $even $even $even $even $even]]
    set file [open [file join $folder words.txt] w]
    for {set word 0} {$word < 7} {incr word} {
        puts $file [word_line 0 0]
    }
    close $file
} -body {
    testmode_sweep::main $folder
} -returnCodes error -match glob -result "*did not finish*" -cleanup {
    removeDirectory run_busy
}

test main-missing-words {a run without the read-back fails} -setup {
    set folder [write_run run_nowords {0 0 0 0 0 0} [list $even $even $even $even $even $even]]
    file delete [file join $folder words.txt]
} -body {
    testmode_sweep::main $folder
} -returnCodes error -match glob -result "*words.txt*" -cleanup {
    removeDirectory run_nowords
}

test main-short-charge {a charge file with five pairs fails} -setup {
    set folder [write_run run_five {0 0 0 0 0 0} [list $even $even $even $even $even]]
} -body {
    testmode_sweep::main $folder
} -returnCodes error -match glob -result "*expected 6 lines*" -cleanup {
    removeDirectory run_five
}

test main-garbled {a garbled charge fails} -setup {
    set folder [write_run run_garbled {0 0 0 0 0 0} [list $even $even {90e-15 abc} $even $even $even]]
} -body {
    testmode_sweep::main $folder
} -returnCodes error -match glob -result "*not a number*" -cleanup {
    removeDirectory run_garbled
}

test main-same-sign {a pair whose charges share a sign fails} -setup {
    set folder [write_run run_same {0 0 0 0 0 0} [list $even $even $even {90e-15 90e-15} $even $even]]
} -body {
    testmode_sweep::main $folder
} -returnCodes error -match glob -result "*opposite sign*" -cleanup {
    removeDirectory run_same
}

cleanupTests
