# Long records on the model: DC transfer error over the input range and SNDR against amplitude

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_params.tcl]
source [file join $root scripts spectrum.tcl]

set rate_hz 40e6
set band_hz 1e6
set samples 65536
set bin 541

proc main {folder} {
    global rate_hz band_hz samples bin
    set params [model_params::measure $folder]
    set table [open [file join $folder model_records.txt] w]

    # DC transfer before correction, noise-free like the transistor runs
    set worst 0.0
    puts $table "vin_fs error_pct_fs"
    for {set step -19} {$step <= 19} {incr step} {
        set vin [format %.2f [expr {$step * 0.05}]]
        set error [model_params::mean_code_error $params $vin $folder]
        puts $table "$vin [format %.4f $error]"
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    puts [format "dc_worst_error_pct_fs = %.4f" $worst]

    # SNDR after correction, with thermal noise, from -80 to 0 dBFS
    puts $table "amplitude_dbfs sndr_db sfdr_db"
    foreach level {-80 -70 -60 -50 -40 -30 -20 -10 -6 -3 -2 -1 0} {
        set amplitude [expr {pow(10.0, $level / 20.0)}]
        model_params::run_model $params $folder [list +mode=tone +amplitude=$amplitude \
            +samples=$samples +bin=$bin +quiet_samples=0]
        set result [spectrum::analyse [spectrum::read_samples [file join $folder noisy.txt]] \
            $rate_hz $band_hz $bin]
        puts $table "$level [format %.2f [dict get $result sndr_db]] [format %.2f [dict get $result sfdr_db]]"
        if {$level == -60} {
            puts [format "dynamic_range_db = %.2f" [expr {[dict get $result sndr_db] + 60.0}]]
        }
        puts [format "sndr_%s_dbfs = %.2f" [string map {- m} $level] [dict get $result sndr_db]]
    }
    close $table
}

if {[catch {main $::env(SIGNOFF_DIR)} message]} {
    puts stderr "model_records: $message"
    exit 1
}
