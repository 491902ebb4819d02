package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts testmode_error.tcl]

# reading.txt line for a 16-bit word: supply, done, bits MSB first
proc reading_line {word {done 1}} {
    set line [list 1.2 [expr {$done ? 1.2 : 0.0}]]
    for {set bit 15} {$bit >= 0} {incr bit -1} {
        lappend line [expr {($word >> $bit) & 1 ? 1.19 : 0.01}]
    }
    return $line
}

proc write_run {name word charges {done 1}} {
    set folder [makeDirectory $name]
    set file [open [file join $folder reading.txt] w]
    puts $file [reading_line [expr {$word & 0xffff}] $done]
    close $file
    set file [open [file join $folder charge.txt] w]
    puts $file $charges
    close $file
    return $folder
}

test word-positive {a positive word} -body {
    testmode_error::reading [reading_line 416]
} -result 416

test word-negative {two's complement words read negative} -body {
    testmode_error::reading [reading_line [expr {-416 & 0xffff}]]
} -result -416

test word-msb-first {the first bit is the most significant} -body {
    testmode_error::reading [reading_line 0x4000]
} -result 16384

test charge-ratio {unit 0.5 % larger than its reference} -body {
    format %.4f [testmode_error::charge_error 90.45e-15 -90.0e-15]
} -result 0.0050

test charge-ratio-order {swapping the pair flips the sign} -body {
    format %.4f [testmode_error::charge_error -90.0e-15 90.45e-15]
} -result -0.0050

test charge-same-sign {charges of one sign fail} -body {
    testmode_error::charge_error 90e-15 90e-15
} -returnCodes error -match glob -result "*opposite sign*"

test main-agree {a reading of 0.5 % against a 0.5 % charge difference} -setup {
    set folder [write_run run_agree 23 {90.45e-15 -90.0e-15}]
} -body {
    testmode_error::main $folder
} -output "reading_pct_unit = 0.4940\ncharge_pct_unit = 0.5000\nerror_pct_unit = 0.0060\n" -cleanup {
    removeDirectory run_agree
}

test main-sign {a reading of the wrong sign misses by the sum} -setup {
    set folder [write_run run_sign -23 {90.45e-15 -90.0e-15}]
} -body {
    testmode_error::main $folder
} -output "reading_pct_unit = -0.4940\ncharge_pct_unit = 0.5000\nerror_pct_unit = 0.9940\n" -cleanup {
    removeDirectory run_sign
}

test main-not-done {an unfinished reading fails} -setup {
    set folder [write_run run_busy 21 {90.45e-15 -90.0e-15} 0]
} -body {
    testmode_error::main $folder
} -returnCodes error -match glob -result "*did not finish*" -cleanup {
    removeDirectory run_busy
}

test main-missing-charge {a run without the charge file fails} -setup {
    set folder [write_run run_nocharge 21 {90.45e-15 -90.0e-15}]
    file delete [file join $folder charge.txt]
} -body {
    testmode_error::main $folder
} -returnCodes error -match glob -result "*charge.txt*" -cleanup {
    removeDirectory run_nocharge
}

test main-garbled {a garbled charge fails} -setup {
    set folder [write_run run_garbled 21 {90.45e-15 abc}]
} -body {
    testmode_error::main $folder
} -returnCodes error -match glob -result "*not a number*" -cleanup {
    removeDirectory run_garbled
}

test main-short {a reading line with missing bits fails} -setup {
    set folder [write_run run_short 21 {90.45e-15 -90.0e-15}]
    set file [open [file join $folder reading.txt] w]
    puts $file "1.2 1.2 0 0 0"
    close $file
} -body {
    testmode_error::main $folder
} -returnCodes error -match glob -result "*expected 18 numbers*" -cleanup {
    removeDirectory run_short
}

cleanupTests
