# Test-mode reading of one DAC unit against the charge that unit moved

namespace eval testmode_error {
    # the logic's falling window over 96 half-periods sums to 4656
    variable window_sum 4656
}

proc testmode_error::read_numbers {path count} {
    set file [open $path r]
    set text [string trim [read $file]]
    close $file
    if {[llength $text] != $count} {
        error "$path: expected $count numbers, got [llength $text]"
    }
    foreach value $text {
        if {![string is double -strict $value]} {
            error "$path: not a number: $value"
        }
    }
    return $text
}

# done flag and 16 bits, most significant first, as voltages
proc testmode_error::reading {values} {
    set vdd [lindex $values 0]
    if {$vdd <= 0} {
        error "supply must be positive, got $vdd"
    }
    if {[lindex $values 1] < $vdd / 2.0} {
        error "the logic did not finish the reading"
    }
    set word 0
    foreach value [lrange $values 2 end] {
        set word [expr {($word << 1) | ($value > $vdd / 2.0 ? 1 : 0)}]
    }
    if {$word >= 32768} {
        incr word -65536
    }
    return $word
}

# the forced pair moves charge of opposite sign
proc testmode_error::charge_error {charge_unit charge_ref} {
    if {$charge_unit == 0 || $charge_ref == 0 || ($charge_unit > 0) == ($charge_ref > 0)} {
        error "the pair's charges must be non-zero and of opposite sign: $charge_unit $charge_ref"
    }
    return [expr {-double($charge_unit) / $charge_ref - 1.0}]
}

proc testmode_error::main {folder} {
    variable window_sum
    set word [reading [read_numbers [file join $folder reading.txt] 18]]
    lassign [read_numbers [file join $folder charge.txt] 2] charge_unit charge_ref
    set reading_units [expr {double($word) / $window_sum}]
    set charge_units [charge_error $charge_unit $charge_ref]
    puts [format "reading_pct_unit = %.4f" [expr {100.0 * $reading_units}]]
    puts [format "charge_pct_unit = %.4f" [expr {100.0 * $charge_units}]]
    puts [format "error_pct_unit = %.4f" [expr {100.0 * abs($reading_units - $charge_units)}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    if {[llength $::argv] == 1} {
        set folder [lindex $::argv 0]
    }
    if {[catch {testmode_error::main $folder} message]} {
        puts stderr "testmode_error: $message"
        exit 1
    }
}
