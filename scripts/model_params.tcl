# Block runs that feed the real-number model, and the model runs themselves

source [file join [file dirname [info script]] mean_code.tcl]

namespace eval model_params {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable boltzmann 1.380649e-23
    variable full_scale 0.6

    # a bracket wider than the servo's step by more than this was not located
    variable landing_mv 3.0

    # X1 at the model's largest swing, 0.21 V per side
    variable swing_v 0.42

    # input-referred kT/C of the input and DAC units is 8 kT / Cs (architecture budget)
    variable ktc_factor 8.0

    # integrator 1: 2.7 pF integrating cap, 900 fF of floating branches and 150 fF of
    # common-mode cap on each summing node, 480 fF of next stage and wiring on each output
    variable int1_alpha_floating [expr {900.0 / 2700.0}]
    variable int1_alpha_common [expr {150.0 / 2700.0}]
}

# .spiceinit of the run folder, as signoff writes it for the deck benches
proc model_params::spiceinit {folder} {
    variable root
    set kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        ihp-sg13g2 libs.tech ngspice osdi]
    set file [open [file join $folder .spiceinit] w]
    puts $file "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $file "osdi [file join $kit $model.osdi]"
    }
    puts $file "setcs sourcepath = ( \$sourcepath '$root' )"
    close $file
}

# Title line and the rest of a deck in benches/, its relative includes made absolute; a final
# .end is left to write_deck.
proc model_params::read_bench {file} {
    variable root
    set channel [open [file join $root benches $file] r]
    set lines {}
    foreach line [split [string trimright [read $channel]] "\n"] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
        lappend lines $line
    }
    close $channel
    if {[string tolower [lindex $lines end]] eq ".end"} {
        set lines [lrange $lines 0 end-1]
    }
    return [list [lindex $lines 0] [join [lrange $lines 1 end] "\n"]]
}

proc model_params::write_deck {folder name title body} {
    set file [open [file join $folder $name.sp] w]
    puts $file $title
    puts $file ".include $::env(SIGNOFF_HEADER)"
    puts $file ".include $::env(SIGNOFF_NETLIST)"
    puts $file $body
    puts $file ".end"
    close $file
}

# Runs one deck in folder and returns its figures (echo lines "name = number").
proc model_params::run_deck {folder name} {
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    if {$status} {
        error "$name: ngspice failed ($message), see $log"
    }
    set file [open $log r]
    set text [read $file]
    close $file
    return [parse_log $name $text]
}

# Figures of an ngspice log; a stop or an error voids the run.
proc model_params::parse_log {name text} {
    foreach pattern {{Timestep too small} {simulation aborted} {^Error:} {simulation\(s\) aborted}} {
        if {[regexp -line -- $pattern $text]} {
            error "$name: '$pattern' in its log"
        }
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z0-9_]+) = (\S+)$} [string trim $line] -> key value]
                && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc model_params::require {figures name keys} {
    foreach key $keys {
        if {![dict exists $figures $key]} {
            error "$name: no figure $key"
        }
        set value [dict get $figures $key]
        if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$name: $key is $value"
        }
    }
}

# Least-squares cubic through the points {x y ...}; returns c0 c1 c2 c3.
proc model_params::cubic_fit {points} {
    if {[llength $points] < 8 || [llength $points] % 2} {
        error "cubic fit needs at least four points, got: $points"
    }
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 5} {incr column} {
            set matrix($row,$column) 0.0
        }
    }
    foreach {x y} $points {
        for {set row 0} {$row < 4} {incr row} {
            for {set column 0} {$column < 4} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) + pow($x, $row + $column)}]
            }
            set matrix($row,4) [expr {$matrix($row,4) + $y * pow($x, $row)}]
        }
    }

    # Gauss-Jordan with partial pivoting
    for {set pivot 0} {$pivot < 4} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < 4} {incr row} {
            if {abs($matrix($row,$pivot)) > abs($matrix($best,$pivot))} {
                set best $row
            }
        }
        if {abs($matrix($best,$pivot)) < 1e-300} {
            error "cubic fit: points do not fix a cubic"
        }
        for {set column 0} {$column < 5} {incr column} {
            set swap $matrix($pivot,$column)
            set matrix($pivot,$column) $matrix($best,$column)
            set matrix($best,$column) $swap
        }
        for {set row 0} {$row < 4} {incr row} {
            if {$row == $pivot} continue
            set factor [expr {$matrix($row,$pivot) / $matrix($pivot,$pivot)}]
            for {set column $pivot} {$column < 5} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) - $factor * $matrix($pivot,$column)}]
            }
        }
    }
    set coefficients {}
    for {set row 0} {$row < 4} {incr row} {
        lappend coefficients [expr {$matrix($row,4) / $matrix($row,$row)}]
    }
    return $coefficients
}

# gain in dB at x from the summing-node error e(x) = c0 + c1 x + c2 x^2 + c3 x^3
proc model_params::gain_db {coefficients x} {
    lassign $coefficients c0 c1 c2 c3
    set slope [expr {$c1 + 2.0 * $c2 * $x + 3.0 * $c3 * $x * $x}]
    if {$slope <= 0} {
        error "no gain at $x: slope of the summing-node error is $slope"
    }
    return [expr {-20.0 * log10($slope)}]
}

# the lower of the gains at +swing and -swing
proc model_params::swing_gain_db {coefficients swing} {
    return [expr {min([gain_db $coefficients $swing], [gain_db $coefficients [expr {-$swing}]])}]
}

# wrdata rows of a DC sweep: sweep value pairs for output and summing node of each OTA
proc model_params::read_sweep {path columns} {
    set file [open $path r]
    set rows {}
    while {[gets $file line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != $columns} {
            close $file
            error "$path: expected $columns columns, got: $line"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                close $file
                error "$path: not a number in: $line"
            }
        }
        lappend rows $line
    }
    close $file
    if {[llength $rows] < 4} {
        error "$path: only [llength $rows] points"
    }
    return $rows
}

# Threshold of each comparator in mV from the strobes (OUT2 in mV and six decisions, the first
# strobe skipped): the middle of the gap between the highest OUT2 read as 0 and the lowest read
# as 1, or, where the two overlap, the middle of the overlap. A comparator that read only one
# value, or whose gap is wider than widest (a servo step and its landing error), was not
# located, so the run fails rather than put a bound in the model. Returns the thresholds and the width of each bracket.
proc model_params::thresholds {rows design widest} {
    set thresholds {}
    set widths {}
    for {set comparator 0} {$comparator < 6} {incr comparator} {
        set low {}
        set high {}
        foreach row [lrange $rows 1 end] {
            set out [lindex $row 0]
            set decision [lindex $row [expr {$comparator + 1}]]
            if {$decision > 0.5} {
                if {$high eq "" || $out < $high} {set high $out}
            } else {
                if {$low eq "" || $out > $low} {set low $out}
            }
        }
        if {$low eq "" && $high eq ""} {
            error "comparator $comparator: no strobes"
        }
        if {$low eq "" || $high eq ""} {
            set side [expr {$low eq "" ? "1" : "0"}]
            error "comparator $comparator: read $side at every strobe, so its threshold lies beyond the servo's reach"
        }
        set width [expr {abs($high - $low)}]
        if {$width > $widest} {
            error "comparator $comparator: bracket of [format %.1f $width] mV is wider than $widest mV, a servo step and its landing error"
        }
        set threshold [expr {($low + $high) / 2.0}]
        lappend thresholds $threshold
        lappend widths $width
    }
    return [list $thresholds $widths]
}

# "strobe n out_mv d0 .. d5" lines of the threshold run
proc model_params::read_strobes {path} {
    set file [open $path r]
    set rows {}
    while {[gets $file line] >= 0} {
        if {![string match "strobe *" $line]} continue
        set values [lrange $line 2 end]
        if {[llength $values] != 7} {
            close $file
            error "$path: expected OUT2 and six decisions in: $line"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                close $file
                error "$path: not a number in: $line"
            }
        }
        lappend rows $values
    }
    close $file
    if {[llength $rows] < 7} {
        error "$path: only [llength $rows] strobes"
    }
    return $rows
}

# Runs the block decks in folder at the corner and sample of $SIGNOFF_HEADER; returns the model's parameters as a dict.
proc model_params::measure {folder} {
    variable landing_mv
    variable swing_v
    variable full_scale
    variable boltzmann
    variable ktc_factor
    variable int1_alpha_floating
    variable int1_alpha_common
    file mkdir $folder
    spiceinit $folder
    set params [dict create]

    # OTA gain against swing
    write_deck $folder ota {*}[read_bench model_ota.sp]
    require [run_deck $folder ota] ota {ota_points}
    set sweep [read_sweep [file join $folder ota_sweep.txt] 8]
    foreach ota {1 2} offset {0 4} {
        set points {}
        foreach row $sweep {
            lappend points [expr {[lindex $row [expr {$offset + 1}]] / $full_scale}] \
                [expr {[lindex $row [expr {$offset + 3}]] / $full_scale}]
        }
        set coefficients [cubic_fit $points]
        foreach coefficient $coefficients index {0 1 2 3} {
            dict set params ota${ota}_error$index $coefficient
        }
        set swing [expr {$swing_v / $full_scale}]
        dict set params ota${ota}_gain_rest_db [gain_db $coefficients 0.0]
        dict set params ota${ota}_gain_swing_db [swing_gain_db $coefficients $swing]
    }

    # DAC units and input units of the extracted array
    write_deck $folder dac {*}[read_bench model_dac.sp]
    set figures [run_deck $folder dac]
    set keys {unit0_fc unit1_fc unit2_fc unit3_fc unit4_fc unit5_fc input_fc}
    require $figures dac $keys
    set mean 0.0
    foreach key [lrange $keys 0 5] {
        set mean [expr {$mean + [dict get $figures $key] / 6.0}]
    }
    if {$mean <= 0} {
        error "dac: mean unit charge $mean fC"
    }
    for {set unit 0} {$unit < 6} {incr unit} {
        dict set params unit_error$unit [expr {[dict get $figures unit${unit}_fc] / $mean - 1.0}]
    }
    dict set params input_error [expr {[dict get $figures input_fc] / $mean - 1.0}]
    dict set params unit_fc $mean

    # kT/C of the six input units (each unit's charge is 2 x 0.6 V on one capacitor per side)
    set temperature [expr {$::env(SIGNOFF_TEMP) + 273.15}]
    set sampling_f [expr {6.0 * $mean * 1e-15 / 1.2}]
    set ktc_fs [expr {sqrt($ktc_factor * $boltzmann * $temperature / $sampling_f) / $full_scale}]

    # OTA1 noise from .noise, an estimate: the output noise times the feedback factor sits on
    # the summing nodes when the switches open and is left behind like an offset
    write_deck $folder noise {*}[read_bench model_noise.sp]
    set figures [run_deck $folder noise]
    require $figures noise {output_noise_total}
    set output_v [dict get $figures output_noise_total]
    if {!($output_v > 0)} {
        error "noise: output noise $output_v V is not positive"
    }
    set feedback [expr {1.0 / (1.0 + $int1_alpha_floating + $int1_alpha_common)}]
    set referred [expr {(2.0 * $int1_alpha_floating + $int1_alpha_common / 2.0) / (2.0 / 6.0)}]
    set ota_fs [expr {$output_v * $feedback * $referred / $full_scale}]
    dict set params ota1_noise_uv [expr {1e6 * $output_v}]
    dict set params ktc_noise_fs $ktc_fs
    dict set params ota_noise_fs $ota_fs
    dict set params noise_fs [expr {hypot($ktc_fs, $ota_fs)}]

    # integrator 1's settling
    write_deck $folder settle {*}[read_bench model_settle.sp]
    set figures [run_deck $folder settle]
    require $figures settle {settle_residue step_mv phase_ns}
    dict set params settle_residue [dict get $figures settle_residue]

    # effective thresholds
    write_deck $folder threshold {*}[read_bench model_threshold.sp]
    set figures [run_deck $folder threshold]
    set design {}
    for {set index 0} {$index < 6} {incr index} {
        lappend design comp${index}_design_mv
    }
    require $figures threshold [list strobe_count servo_step_mv servo_tries {*}$design]
    set design [lmap key $design {dict get $figures $key}]
    set step [dict get $figures servo_step_mv]
    set rows [read_strobes [file join $folder threshold.log]]
    if {[catch {thresholds $rows $design [expr {$step + $landing_mv}]} message]} {
        error "threshold: $message, $step mV steps and [dict get $figures servo_tries] strobes a comparator"
    }
    lassign $message thresholds widths
    foreach threshold $thresholds width $widths index {0 1 2 3 4 5} {
        dict set params threshold$index [expr {$threshold / 1000.0 / $full_scale}]
        dict set params comp${index}_threshold_mv $threshold
        dict set params comp${index}_bracket_mv $width
    }
    return $params
}

# The sweep's figures in a model run's log: the closure in % of a unit, and the worst
# difference between a unit error as read and as the model holds it, in % of a unit
proc model_params::sweep_figures {log} {
    if {![regexp -line {^closure_pct = (\S+)$} $log -> closure] || ![string is double -strict $closure]} {
        error "model run printed no closure_pct"
    }
    set lines [regexp -all -line -inline {^unit \d error: .*$} $log]
    if {[llength $lines] != 6} {
        error "model run printed [llength $lines] unit errors, not six"
    }
    set miss {}
    foreach line $lines {
        if {![regexp {^unit \d error: read (\S+), model (\S+)$} $line -> read model]
                || ![string is double -strict $read] || ![string is double -strict $model]} {
            error "model run: not a unit error: $line"
        }
        set value [expr {100.0 * abs($read - $model)}]
        if {$miss eq "" || $value > $miss} {set miss $value}
    }
    return [list $closure $miss]
}

# The peak of X1 (name x1) or of V (name v) in a model run's log, in full scale
proc model_params::peak_fs {log name} {
    if {![regexp -line "^${name}_peak_fs = (\\S+)\$" $log -> peak] || ![string is double -strict $peak] || $peak < 0} {
        error "model run printed no ${name}_peak_fs"
    }
    return $peak
}

# Plusargs of the model bench for the parameters in params
proc model_params::plusargs {params} {
    set arguments {}
    foreach key {input_error settle_residue noise_fs} {
        lappend arguments +$key=[dict get $params $key]
    }
    for {set index 0} {$index < 6} {incr index} {
        lappend arguments +unit_error$index=[dict get $params unit_error$index]
        lappend arguments +threshold$index=[dict get $params threshold$index]
    }
    for {set index 0} {$index < 4} {incr index} {
        lappend arguments +ota1_error$index=[dict get $params ota1_error$index]
        lappend arguments +ota2_error$index=[dict get $params ota2_error$index]
    }
    return $arguments
}

proc model_params::compile {folder} {
    variable root
    set image [file join $folder model_tb.vvp]
    if {![file exists $image]} {
        exec iverilog -g2012 -o $image [file join $root rtl dsadc_regs.sv] \
            [file join $root benches model_tb.sv] [file join $root model dsadc_model.sv] \
            [file join $root rtl dsadc_ctrl.sv]
    }
    return $image
}

proc model_params::run_model {params folder arguments} {
    set image [compile $folder]
    set here [pwd]
    cd $folder
    set status [catch {exec vvp -n $image {*}[plusargs $params] {*}$arguments} output]
    cd $here
    if {$status} {
        error "model run failed: $output"
    }
    return $output
}

# Signed mean code error in %FS of the noise-free model at DC input vin (FS), params from measure, window of mean_code.tcl.
proc model_params::mean_code_error {params vin folder} {
    variable root
    file mkdir $folder
    set codes [file join $folder codes_$vin.txt]
    run_model $params $folder [list +mode=dc +vin=$vin +codes=$codes \
        +halves=[expr {$mean_code::settle + $mean_code::window}]]
    set file [open $codes r]
    set rows [list [list 0 [lrepeat 6 0]]]
    while {[gets $file line] >= 0} {
        if {![regexp {^[01]{6}$} $line]} {
            close $file
            error "$codes: not a code: $line"
        }
        set bits {}
        foreach bit [lreverse [split $line ""]] {
            lappend bits $bit
        }
        lappend rows [list 0 $bits]
    }
    close $file
    set mean [mean_code::triangular_mean $rows 1.0]
    return [expr {($mean - $vin) * 100.0}]
}
