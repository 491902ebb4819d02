# mod_dc: the whole modulator as transistors at a DC input, then the model at the same corner and input

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_params.tcl]

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc main {folder} {
    set start [clock seconds]

    # whole modulator, the deck of benches/mod_dc.sp with the options of the deck benches
    lassign [model_params::read_bench mod_dc.sp] title body
    model_params::spiceinit $folder
    model_params::write_deck $folder run $title ".option method=gear reltol=1e-4\n$body"
    set figures [model_params::run_deck $folder run]
    model_params::require $figures mod_dc {power_mw}
    lassign [mean_code::read_input [file join $folder input.txt]] vin vdd
    set mean [mean_code::triangular_mean [mean_code::read_bits [file join $folder codes.txt]] $vdd]
    set error_pct [expr {($mean - $vin) * 100.0}]
    set transistors [clock seconds]

    # model from the block runs of the same corner and input
    set params [model_params::measure [file join $folder blocks]]
    set model_pct [model_params::mean_code_error $params $vin [file join $folder blocks]]

    figure power_mw [dict get $figures power_mw]
    figure mean_code_fs $mean
    figure error_pct_fs [expr {abs($error_pct)}]
    figure model_mean_code_fs [expr {$vin + $model_pct / 100.0}]
    figure model_error_pct_fs [expr {abs($model_pct - $error_pct)}]
    figure transistor_seconds [expr {$transistors - $start}]
    figure model_seconds [expr {[clock seconds] - $transistors}]
}

if {[catch {main $::env(SIGNOFF_DIR)} message]} {
    puts stderr "mod_dc: $message"
    exit 1
}
