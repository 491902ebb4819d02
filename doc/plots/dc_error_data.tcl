# DC transfer error for the datasheet: the model's records of each corner and the transistors'
# dc_tracking figures of a signoff run
# tclsh doc/plots/dc_error_data.tcl RECORDS_FOLDER VALUES_CSV OUTPUT_FOLDER

lassign $argv records values output
file mkdir $output

foreach corner {typical slow fast} {
    set in [open [file join $records $corner model_records.txt] r]
    set out [open [file join $output model_$corner.txt] w]
    gets $in header
    if {$header ne "vin_fs error_pct_fs"} {
        error "$records/$corner: unexpected header: $header"
    }
    while {[gets $in line] >= 0 && [string is double -strict [lindex $line 0]]} {
        lassign $line vin error
        puts $out "$vin [expr {abs($error)}]"
    }
    close $in
    close $out
}

set in [open $values r]
set out [open [file join $output transistors.txt] w]
set count 0
while {[gets $in line] >= 0} {
    lassign [split $line ,] row where value
    if {$row eq "dc_tracking" && [regexp {^(typical|slow|fast) vin_fs=(\S+)$} $where -> corner vin]} {
        puts $out "$vin $value [lsearch {typical slow fast} $corner]"
        incr count
    }
}
close $in
close $out
if {$count == 0} {
    error "$values: no dc_tracking figures"
}
