# Mean code of a DC conversion against its input, in percent of full scale

namespace eval mean_code {
    variable settle 32
    variable window 64
}

# wrdata rows: time and value for each of the six unit bits
proc mean_code::read_bits {path} {
    set file [open $path r]
    set rows {}
    while {[gets $file line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 12} {
            close $file
            error "$path: expected 12 columns, got [llength $line]: $line"
        }
        set bits {}
        foreach {time value} $line {
            if {![string is double -strict $time] || ![string is double -strict $value]} {
                close $file
                error "$path: not a number in: $line"
            }
            lappend bits $value
        }
        lappend rows [list [lindex $line 0] $bits]
    }
    close $file
    return $rows
}

# unit bits in volts to a code in full-scale units, -1 to +1
proc mean_code::code {bits vdd} {
    set sum 0
    foreach value $bits {
        incr sum [expr {$value > $vdd / 2.0 ? 1 : -1}]
    }
    return [expr {$sum / 6.0}]
}

proc mean_code::weight {index length} {
    return [expr {min($index + 1, $length - $index)}]
}

# Half-period n is centred on row n + 1 (row 0 lies before the first phase).
proc mean_code::triangular_mean {rows vdd} {
    variable settle
    variable window
    set needed [expr {$settle + $window + 1}]
    if {[llength $rows] < $needed} {
        error "only [llength $rows] samples, $needed needed"
    }
    set total 0.0
    set weights 0
    for {set index 0} {$index < $window} {incr index} {
        set bits [lindex $rows [expr {$settle + 1 + $index} ] 1]
        set weight [weight $index $window]
        set total [expr {$total + $weight * [code $bits $vdd]}]
        incr weights $weight
    }
    return [expr {$total / $weights}]
}

proc mean_code::read_input {path} {
    set file [open $path r]
    set line [string trim [read $file]]
    close $file
    if {[llength $line] != 2} {
        error "$path: expected vin_fs and vdd, got: $line"
    }
    lassign $line vin vdd
    if {![string is double -strict $vin] || ![string is double -strict $vdd] || $vdd <= 0} {
        error "$path: not a DC input and a supply: $line"
    }
    return [list $vin $vdd]
}

proc mean_code::main {folder} {
    lassign [read_input [file join $folder input.txt]] vin vdd
    set rows [read_bits [file join $folder codes.txt]]
    set mean [triangular_mean $rows $vdd]
    puts [format "mean_code_fs = %.6f" $mean]
    puts [format "error_pct_fs = %.4f" [expr {abs($mean - $vin) * 100.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    if {[llength $::argv] == 1} {
        set folder [lindex $::argv 0]
    }
    if {[catch {mean_code::main $folder} message]} {
        puts stderr "mean_code: $message"
        exit 1
    }
}
