# Model bench: block runs at the corner and sample, test mode and table, then a -3 dBFS tone

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_params.tcl]
source [file join $root scripts spectrum.tcl]

# 40 MS/s, 1 MHz band; bin 541 of 65536 is 330.2 kHz, so HD3 falls at 990.6 kHz and HD2 at
# 660.4 kHz, both in the band. The noise-free run is shorter, with the nearest coherent tone.
set rate_hz 40e6
set band_hz 1e6
set samples 65536
set bin 541
set quiet_samples 16384
set quiet_bin 135
set amplitude [expr {pow(10.0, -3.0 / 20.0)}]

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc main {folder} {
    global rate_hz band_hz samples bin quiet_samples quiet_bin amplitude
    set start [clock seconds]
    set params [model_params::measure $folder]
    set blocks [clock seconds]

    # parameter file of this corner and sample
    set file [open [file join $folder model_params.txt] w]
    dict for {key value} $params {
        puts $file "$key $value"
    }
    close $file

    set seed [expr {$::env(SIGNOFF_SEED) eq "" ? 1 : $::env(SIGNOFF_SEED)}]
    set log [model_params::run_model $params $folder [list +mode=tone +seed=$seed \
        +amplitude=$amplitude +samples=$samples +bin=$bin \
        +quiet_samples=$quiet_samples +quiet_bin=$quiet_bin]]
    set file [open [file join $folder model.log] w]
    puts $file $log
    close $file

    set noisy [spectrum::analyse [spectrum::read_samples [file join $folder noisy.txt]] \
        $rate_hz $band_hz $bin]
    set quiet [spectrum::analyse [spectrum::read_samples [file join $folder quiet.txt]] \
        $rate_hz $band_hz $quiet_bin]

    # The noise-free run carries the quantisation noise; what the noisy run adds is thermal.
    set total [expr {1.0 / pow(10.0, [dict get $noisy noise_db] / 10.0)}]
    set quantisation [expr {1.0 / pow(10.0, [dict get $quiet noise_db] / 10.0)}]
    set thermal [expr {$total - $quantisation}]

    figure sndr_db [dict get $noisy sndr_db]
    figure sfdr_db [dict get $noisy sfdr_db]
    figure quant_noise_db [dict get $quiet noise_db]
    if {$thermal > 0} {
        figure thermal_noise_db [expr {-10.0 * log10($thermal)}]
    } else {
        puts "thermal noise below the scatter of the quantisation noise"
    }
    figure distortion_db [dict get $noisy distortion_db]
    figure spur_khz [expr {[dict get $noisy spur_bin] * $rate_hz / $samples / 1e3}]
    foreach key {ota1_gain_rest_db ota1_gain_swing_db ota2_gain_rest_db ota2_gain_swing_db
                 ota1_noise_uv settle_residue unit_fc} {
        figure $key [dict get $params $key]
    }
    figure input_error_pct [expr {100.0 * [dict get $params input_error]}]
    for {set index 0} {$index < 6} {incr index} {
        figure comp${index}_threshold_mv [dict get $params comp${index}_threshold_mv]
        figure unit${index}_error_pct [expr {100.0 * [dict get $params unit_error$index]}]
    }
    figure ktc_noise_uv [expr {1e6 * 0.6 * [dict get $params ktc_noise_fs]}]
    figure ota_noise_uv [expr {1e6 * 0.6 * [dict get $params ota_noise_fs]}]
    # the six-unit sweep with HOLD: its closure and its worst unit error against the model's
    lassign [model_params::sweep_figures $log] closure miss
    figure closure_pct $closure
    figure unit_reading_miss_pct $miss

    # Largest swing of OTA1's output X1 and of OTA2's output V (OUT2 at the strobe) during the
    # tone, per side, in full scale of 0.6 V differential, and each OTA's gain there from its
    # DC sweep
    foreach ota {1 2} name {x1 v} {
        set peak [model_params::peak_fs $log $name]
        set coefficients {}
        foreach index {0 1 2 3} {
            lappend coefficients [dict get $params ota${ota}_error$index]
        }
        figure out${ota}_peak_mv [expr {1e3 * $peak * 0.6 / 2.0}]
        figure ota${ota}_gain_peak_db [model_params::swing_gain_db $coefficients $peak]
    }
    figure block_seconds [expr {$blocks - $start}]
    figure run_seconds [expr {[clock seconds] - $start}]
}

if {[catch {main $::env(SIGNOFF_DIR)} message]} {
    puts stderr "model: $message"
    exit 1
}
