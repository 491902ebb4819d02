# Output spectrum of a model run for the datasheet: frequency in MHz and power in dBFS per bin
# tclsh doc/plots/spectrum_data.tcl RUN_FOLDER OUTPUT

source [file join [file dirname [info script]] .. .. scripts spectrum.tcl]

# A full-scale sine puts (N/4)^2 into its own bin under the periodic Hann window.
proc spectrum_rows {samples rate_mhz} {
    set length [llength $samples]
    set reference [expr {pow($length / 4.0, 2)}]
    set rows {}
    set bin 0
    foreach value [spectrum::power $samples] {
        lappend rows [expr {$bin * $rate_mhz / $length}] [expr {10.0 * log10(max($value, 1e-30) / $reference)}]
        incr bin
    }
    return $rows
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $argv folder output
    set file [open $output w]
    foreach {frequency power} [spectrum_rows [spectrum::read_samples [file join $folder noisy.txt]] 40.0] {
        puts $file [format "%.6f %.3f" $frequency $power]
    }
    close $file
}
