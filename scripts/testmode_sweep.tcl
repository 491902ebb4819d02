# Six-unit sweep of the test mode against the charge bench of each pair

source [file join [file dirname [info script]] testmode_error.tcl]

namespace eval testmode_sweep {
    variable window_sum $::testmode_error::window_sum
    variable units 6
}

proc testmode_sweep::read_rows {path rows columns} {
    set file [open $path r]
    set lines [split [string trim [read $file]] \n]
    close $file
    if {[llength $lines] != $rows} {
        error "$path: expected $rows lines, got [llength $lines]"
    }
    set result {}
    foreach line $lines {
        if {[llength $line] != $columns} {
            error "$path: expected $columns numbers a line, got [llength $line]"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path: not a number: $value"
            }
        }
        lappend result $line
    }
    return $result
}

# Six unit-error words and CLOSURE. The logic saturates CLOSURE, so it must equal the sum
# of the six words wherever that sum fits in 16 bits.
proc testmode_sweep::words {rows} {
    variable units
    set words {}
    foreach row $rows {
        lappend words [testmode_error::reading $row]
    }
    set sum 0
    foreach word [lrange $words 0 [expr {$units - 1}]] {
        incr sum $word
    }
    set closure [lindex $words $units]
    set expected [expr {min(32767, max(-32768, $sum))}]
    if {$closure != $expected} {
        error "CLOSURE reads $closure where the six unit errors sum to $sum"
    }
    return $words
}

proc testmode_sweep::main {folder} {
    variable window_sum
    variable units
    set words [words [read_rows [file join $folder words.txt] [expr {$units + 1}] 18]]
    set charges [read_rows [file join $folder charge.txt] $units 2]

    set lines {}
    set worst 0.0
    set charge_closure 0.0
    for {set unit 0} {$unit < $units} {incr unit} {
        set reading [expr {double([lindex $words $unit]) / $window_sum}]
        set charge [testmode_error::charge_error {*}[lindex $charges $unit]]
        set miss [expr {abs($reading - $charge)}]
        set worst [expr {max($worst, $miss)}]
        set charge_closure [expr {$charge_closure + $charge}]
        lappend lines [format "reading%d_pct_unit = %.4f" $unit [expr {100.0 * $reading}]]
        lappend lines [format "charge%d_pct_unit = %.4f" $unit [expr {100.0 * $charge}]]
        lappend lines [format "error%d_pct_unit = %.4f" $unit [expr {100.0 * $miss}]]
    }
    puts [join $lines \n]
    puts [format "closure_pct_unit = %.4f" [expr {100.0 * [lindex $words $units] / $window_sum}]]
    puts [format "charge_closure_pct_unit = %.4f" [expr {100.0 * $charge_closure}]]
    puts [format "error_pct_unit = %.4f" [expr {100.0 * $worst}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    if {[llength $::argv] == 1} {
        set folder [lindex $::argv 0]
    }
    if {[catch {testmode_sweep::main $folder} message]} {
        puts stderr "testmode_sweep: $message"
        exit 1
    }
}
