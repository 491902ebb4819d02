package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts mean_code.tcl]

set vdd 1.2

# six unit bits for a code of n units above the bottom (0..6)
proc bits_for {level} {
    set bits {}
    for {set k 0} {$k < 6} {incr k} {
        lappend bits [expr {$k < $level ? 1.2 : 0.0}]
    }
    return $bits
}

proc write_run {folder vin levels} {
    file mkdir $folder
    set file [open [file join $folder codes.txt] w]
    set row 0
    foreach level $levels {
        set line {}
        foreach value [bits_for $level] {
            lappend line [expr {$row * 25e-9}] $value
        }
        puts $file $line
        incr row
    }
    close $file
    set file [open [file join $folder input.txt] w]
    puts $file "$vin 1.2"
    close $file
}

proc constant_levels {level count} {
    return [lrepeat $count $level]
}

test code-top {all units high is +1 FS} -body {
    mean_code::code [bits_for 6] 1.2
} -result 1.0

test code-bottom {all units low is -1 FS} -body {
    mean_code::code [bits_for 0] 1.2
} -result -1.0

test code-sign {four of six high is +1/3 FS, not -1/3} -body {
    format %.4f [mean_code::code [bits_for 4] 1.2]
} -result 0.3333

test weight-ends {the window's ends weigh 1, its middle 32} -body {
    list [mean_code::weight 0 64] [mean_code::weight 63 64] [mean_code::weight 31 64] [mean_code::weight 32 64]
} -result {1 1 32 32}

test mean-constant {a constant code is its own mean} -body {
    set rows {}
    foreach level [constant_levels 5 97] {
        lappend rows [list 0 [bits_for $level]]
    }
    format %.6f [mean_code::triangular_mean $rows 1.2]
} -result 0.666667

test mean-ignores-settling {codes in the 32 settling half-periods do not count} -body {
    set rows {}
    foreach level [concat [constant_levels 0 33] [constant_levels 4 64]] {
        lappend rows [list 0 [bits_for $level]]
    }
    format %.6f [mean_code::triangular_mean $rows 1.2]
} -result 0.333333

test mean-triangular {alternating levels 3 and 4 average to 1/6 FS with the window} -body {
    set levels [constant_levels 3 33]
    for {set n 0} {$n < 64} {incr n} {
        lappend levels [expr {$n % 2 ? 4 : 3}]
    }
    set rows {}
    foreach level $levels {
        lappend rows [list 0 [bits_for $level]]
    }
    format %.6f [mean_code::triangular_mean $rows 1.2]
} -result 0.166667

test main-error {a run at 0.8 FS that reads 2/3 FS is 13.33 %FS off} -setup {
    set folder [makeDirectory run_error]
    write_run $folder 0.8 [constant_levels 5 97]
} -body {
    mean_code::main $folder
} -output "mean_code_fs = 0.666667\nerror_pct_fs = 13.3333\n" -cleanup {
    removeDirectory run_error
}

test main-negative-input {the error is the distance, whatever the sign of the input} -setup {
    set folder [makeDirectory run_negative]
    write_run $folder -0.7 [constant_levels 1 97]
} -body {
    mean_code::main $folder
} -output "mean_code_fs = -0.666667\nerror_pct_fs = 3.3333\n" -cleanup {
    removeDirectory run_negative
}

test short-run {too few samples fail} -setup {
    set folder [makeDirectory run_short]
    write_run $folder 0.1 [constant_levels 3 50]
} -body {
    mean_code::main $folder
} -returnCodes error -match glob -result "only 50 samples*" -cleanup {
    removeDirectory run_short
}

test missing-codes {a run without codes fails} -setup {
    set folder [makeDirectory run_missing]
    set file [open [file join $folder input.txt] w]
    puts $file "0.1 1.2"
    close $file
} -body {
    mean_code::main $folder
} -returnCodes error -match glob -result "*codes.txt*" -cleanup {
    removeDirectory run_missing
}

test garbled-codes {a garbled row fails} -setup {
    set folder [makeDirectory run_garbled]
    write_run $folder 0.1 [constant_levels 3 97]
    set file [open [file join $folder codes.txt] a]
    puts $file "0 1.2 0 1.2 0 nan? 0 1.2 0 1.2 0 1.2"
    close $file
} -body {
    mean_code::main $folder
} -returnCodes error -match glob -result "*not a number*" -cleanup {
    removeDirectory run_garbled
}

test garbled-input {a missing supply in the input file fails} -setup {
    set folder [makeDirectory run_input]
    write_run $folder 0.1 [constant_levels 3 97]
    set file [open [file join $folder input.txt] w]
    puts $file "0.1"
    close $file
} -body {
    mean_code::main $folder
} -returnCodes error -match glob -result "*expected vin_fs and vdd*" -cleanup {
    removeDirectory run_input
}

cleanupTests
