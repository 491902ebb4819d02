package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. doc plots spectrum_data.tcl]

set plots [file join [file dirname [file normalize [info script]]] .. doc plots]

proc sine {length bin amplitude} {
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set n 0} {$n < $length} {incr n} {
        lappend values [expr {$amplitude * sin(2.0 * $pi * $bin * $n / $length)}]
    }
    return $values
}

proc peak {rows} {
    set best {0 -1e9}
    foreach {frequency power} $rows {
        if {$power > [lindex $best 1]} {
            set best [list $frequency $power]
        }
    }
    return $best
}

test spectrum-full-scale {a full-scale sine reads 0 dBFS at its frequency} -body {
    lassign [peak [spectrum_rows [sine 1024 37 1.0] 40.0]] frequency power
    list [format %.4f $frequency] [format %.2f [expr {abs($power) < 0.005 ? 0.0 : $power}]]
} -result [list [format %.4f [expr {37 * 40.0 / 1024}]] 0.00]

test spectrum-half-scale {half amplitude reads 6 dB lower} -body {
    format %.2f [lindex [peak [spectrum_rows [sine 1024 37 0.5] 40.0]] 1]
} -result -6.02

proc write_text {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

set folder [makeDirectory plot_cases]

test dc-error-data {model records and transistor points, both signs folded} -setup {
    foreach corner {typical slow fast} {
        write_text [file join $folder records $corner model_records.txt] "vin_fs error_pct_fs\n-0.50 -0.1200\n0.50 0.0800\namplitude_dbfs sndr_db sfdr_db\n-3 64.0 75.0\n"
    }
    write_text [file join $folder values.csv] "row,where,value,unit,netlist\ndc_tracking,slow vin_fs=0.8,0.17,%FS,schematic\npower,typical vin_fs=0.8,1.5,mW,schematic\n"
} -body {
    exec tclsh [file join $plots dc_error_data.tcl] [file join $folder records] [file join $folder values.csv] [file join $folder out]
    list [string trim [viewFile model_slow.txt [file join $folder out]]] [string trim [viewFile transistors.txt [file join $folder out]]]
} -result [list "-0.50 0.12\n0.50 0.08" "0.8 0.17 1"]

test dc-error-garbled {a record without its header fails} -setup {
    write_text [file join $folder bad typical model_records.txt] "0.5 0.1\n"
} -body {
    exec tclsh [file join $plots dc_error_data.tcl] [file join $folder bad] [file join $folder values.csv] [file join $folder out2]
} -returnCodes error -match glob -result {*unexpected header*}

test dc-error-no-points {values without dc_tracking rows fail} -setup {
    write_text [file join $folder novalues.csv] "row,where,value,unit,netlist\npower,typical vin_fs=0.8,1.5,mW,schematic\n"
} -body {
    exec tclsh [file join $plots dc_error_data.tcl] [file join $folder records] [file join $folder novalues.csv] [file join $folder out3]
} -returnCodes error -match glob -result {*no dc_tracking figures*}

cleanupTests
