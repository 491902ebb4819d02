package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts model_params.tcl]

proc rounded {values} {
    lmap value $values {format %.6f $value}
}

test cubic-exact {a cubic through seven points comes back exactly} -body {
    set points {}
    foreach x {-0.6 -0.4 -0.2 0.0 0.2 0.4 0.6} {
        lappend points $x [expr {0.001 + 0.002 * $x - 0.003 * $x * $x + 0.004 * $x * $x * $x}]
    }
    rounded [model_params::cubic_fit $points]
} -result {0.001000 0.002000 -0.003000 0.004000}

test cubic-too-few {three points do not fix a cubic} -body {
    model_params::cubic_fit {0 0 1 1 2 4}
} -returnCodes error -match glob -result "*at least four points*"

test gain-rest {a summing-node error of x / 1000 is 60 dB of gain} -body {
    format %.3f [model_params::gain_db {0.0 0.001 0.0 0.0} 0.0]
} -result 60.000

test gain-slope-at-swing {the slope, not the ratio, sets the gain at swing} -body {
    # e = 0.001 x + 0.001 x^2: slope 0.002 at x = 0.5, ratio e / x 0.0015
    format %.3f [model_params::gain_db {0.0 0.001 0.001 0.0} 0.5]
} -result 53.979

test swing-gain-positive {the lower gain is taken when the high side is worse} -body {
    format %.3f [model_params::swing_gain_db {0.0 0.001 0.0005 0.0} 0.5]
} -result 56.478

test swing-gain-negative {the lower gain is taken when the low side is worse} -body {
    format %.3f [model_params::swing_gain_db {0.0 0.001 -0.0005 0.0} 0.5]
} -result 56.478

test gain-lost {a slope of the wrong sign fails} -body {
    model_params::gain_db {0.0 -0.001 0.0 0.0} 0.0
} -returnCodes error -match glob -result "*no gain*"

# rows: OUT2 in mV and the decisions of comparators 0 .. 5; the first strobe is skipped
set design {-250 -150 -50 50 150 250}

proc strobe {out decisions} {
    return [concat $out $decisions]
}

test thresholds-bracket {each threshold is the middle of its own bracket} -body {
    set rows [list [strobe 0 {1 1 1 1 1 1}] \
        [strobe -248 {1 0 0 0 0 0}] [strobe -254 {0 0 0 0 0 0}] \
        [strobe -146 {1 1 0 0 0 0}] [strobe -152 {1 0 0 0 0 0}] \
        [strobe -52 {1 1 0 0 0 0}] [strobe -46 {1 1 1 0 0 0}] \
        [strobe 47 {1 1 1 0 0 0}] [strobe 55 {1 1 1 1 0 0}] \
        [strobe 148 {1 1 1 1 0 0}] [strobe 156 {1 1 1 1 1 0}] \
        [strobe 244 {1 1 1 1 1 0}] [strobe 252 {1 1 1 1 1 1}]]
    lassign [model_params::thresholds $rows $::design 15.0] thresholds widths
    list [rounded $thresholds] [rounded $widths]
} -result {{-251.000000 -149.000000 -49.000000 51.000000 152.000000 248.000000} {6.000000 6.000000 6.000000 8.000000 8.000000 8.000000}}

test thresholds-order {the strobes' order does not matter} -body {
    set others [list [strobe -146 {1 1 0 0 0 0}] [strobe -152 {1 0 0 0 0 0}] \
        [strobe -52 {1 1 0 0 0 0}] [strobe -46 {1 1 1 0 0 0}] [strobe 47 {1 1 1 0 0 0}] [strobe 55 {1 1 1 1 0 0}] \
        [strobe 148 {1 1 1 1 0 0}] [strobe 156 {1 1 1 1 1 0}] [strobe 244 {1 1 1 1 1 0}] [strobe 252 {1 1 1 1 1 1}]]
    set rows [list [strobe 0 {1 1 1 1 1 1}] [strobe -240 {1 0 0 0 0 0}] \
        [strobe -256 {0 0 0 0 0 0}] [strobe -250 {1 0 0 0 0 0}] {*}$others]
    set forward [lindex [model_params::thresholds $rows $::design 15.0] 0 0]
    set rows [list [strobe 0 {1 1 1 1 1 1}] [strobe -250 {1 0 0 0 0 0}] \
        [strobe -256 {0 0 0 0 0 0}] [strobe -240 {1 0 0 0 0 0}] {*}[lreverse $others]]
    list [format %.1f $forward] [format %.1f [lindex [model_params::thresholds $rows $::design 15.0] 0 0]]
} -result {-253.0 -253.0}

test thresholds-one-side {a comparator that reads one value at every strobe fails} -body {
    set rows [list [strobe 0 {0 0 0 0 0 0}] [strobe -244 {1 0 0 0 0 0}] \
        [strobe -252 {1 0 0 0 0 0}] [strobe -262 {1 0 0 0 0 0}]]
    model_params::thresholds $rows $::design 15.0
} -returnCodes error -match glob -result {comparator 0: read 1 at every strobe*}

test thresholds-too-wide {a bracket wider than a servo step fails} -body {
    # comparator 1 reads 1 down to -175 mV in its own window and 0 only in comparator 0's
    set rows [list [strobe 0 {1 0 0 0 0 0}] [strobe -245 {1 0 0 0 0 0}] [strobe -257 {0 0 0 0 0 0}] \
        [strobe -150 {1 1 0 0 0 0}] [strobe -162 {1 1 0 0 0 0}] [strobe -175 {1 1 0 0 0 0}]]
    model_params::thresholds $rows $::design 15.0
} -returnCodes error -match glob -result {comparator 1: bracket of 70.0 mV is wider*}

test strobes-garbled {a strobe line without six decisions fails} -setup {
    set path [makeFile "strobe 0 -250.0 1 0 0 0 0\nstrobe 1 -248.0 1 0 0 0 0 0\n" strobes.log]
} -body {
    model_params::read_strobes $path
} -returnCodes error -match glob -result "*six decisions*" -cleanup {
    removeFile strobes.log
}

test strobes-missing {a threshold log without strobes fails} -setup {
    set path [makeFile "Note: nothing here\n" empty.log]
} -body {
    model_params::read_strobes $path
} -returnCodes error -match glob -result "*only 0 strobes*" -cleanup {
    removeFile empty.log
}

test log-figures {figures are the log's name = number lines} -body {
    model_params::parse_log deck "x = 1\nunit0_fc = 90.5\nnote = text\nstep_mv = -357.7\n"
} -result {x 1 unit0_fc 90.5 step_mv -357.7}

test log-timestep {a run that stopped fails, whatever it printed} -body {
    model_params::parse_log deck "unit0_fc = 90.5\ndoAnalyses: TRAN:  Timestep too small; time = 2.8e-07\n"
} -returnCodes error -match glob -result "*Timestep too small*"

test log-error {an ngspice error line fails} -body {
    model_params::parse_log deck "Error: measure  ts  when(WHEN) : out of interval\nx = 1\n"
} -returnCodes error -match glob -result "*Error*"

test bench-deck {a bench deck's title is apart, its relative includes absolute and its .end dropped} -body {
    lassign [model_params::read_bench model_settle.sp] title body
    list $title [regexp -line "^\\.include [file join $model_params::root spice integrator1.spice]\$" $body] \
        [regexp -line {^\.end$} $body] [regexp -line {^\.endc$} $body]
} -result {{model: integrator 1's residue at the sampling edge} 1 0 1}

test bench-include-in-control {the servo's include inside .control is made absolute too} -body {
    lassign [model_params::read_bench model_threshold.sp] title body
    regexp -line "^\\.include [file join $model_params::root benches threshold_servo.inc]\$" $body
} -result 1

test bench-missing {a bench deck that is not there fails} -body {
    model_params::read_bench model_none.sp
} -returnCodes error -match glob -result "*model_none.sp*"

test require-missing {a figure the deck did not print fails} -body {
    model_params::require {unit0_fc 90.5} dac {unit0_fc input_fc}
} -returnCodes error -match glob -result "*no figure input_fc*"

test sweep-garbled {a DC sweep row with a missing column fails} -setup {
    set path [makeFile "-0.5 -0.49 -0.5 -0.0007 -0.5 -0.498 -0.5 -0.0014\n-0.45 -0.44 -0.45\n" sweep.txt]
} -body {
    model_params::read_sweep $path 8
} -returnCodes error -match glob -result "*expected 8 columns*" -cleanup {
    removeFile sweep.txt
}

# The model itself, without block runs: the ideal loop, then a 1 % input gain error.
set ideal [dict create input_error 0.0 settle_residue 0.0 noise_fs 0.0]
foreach index {0 1 2 3 4 5} design {-250 -150 -50 50 150 250} {
    dict set ideal unit_error$index 0.0
    dict set ideal threshold$index [expr {$design / 600.0}]
}
foreach index {0 1 2 3} {
    dict set ideal ota1_error$index 0.0
    dict set ideal ota2_error$index 0.0
}

test mean-code-ideal {the ideal model tracks 0.5 FS within its window's resolution} -setup {
    set folder [makeDirectory model_ideal]
} -body {
    expr {abs([model_params::mean_code_error $ideal 0.5 $folder]) < 0.1}
} -result 1 -cleanup {
    removeDirectory model_ideal
}

test mean-code-gain {input units 1 % large read 0.5 %FS high at 0.5 FS} -setup {
    set folder [makeDirectory model_gain]
} -body {
    set base [model_params::mean_code_error $ideal 0.5 $folder]
    set high [model_params::mean_code_error [dict replace $ideal input_error 0.01] 0.5 $folder]
    format %.1f [expr {$high - $base}]
} -result 0.5 -cleanup {
    removeDirectory model_gain
}


# model run logs: the sweep's closure and unit errors, and the peaks
proc sweep_log {closure units} {
    set log "VCD info: nothing\nclosure_pct = $closure\n"
    set unit 0
    foreach {read model} $units {
        append log "unit $unit error: read $read, model $model\n"
        incr unit
    }
    return $log
}

test sweep-worst-last {the worst unit miss is found when it comes last} -body {
    set log [sweep_log -0.021 {0.001 0.001 0.002 0.002 0.0 0.0 0.001 0.001 -0.001 -0.001 0.0005 0.0035}]
    rounded [model_params::sweep_figures $log]
} -result {-0.021000 0.300000}

test sweep-worst-first {the worst unit miss is found when it comes first} -body {
    set log [sweep_log 0.05 {0.0005 0.0035 0.001 0.0011 0.002 0.002 0.0 0.0 0.001 0.001 -0.001 -0.001}]
    rounded [model_params::sweep_figures $log]
} -result {0.050000 0.300000}

test sweep-no-closure {a log without the closure fails} -body {
    model_params::sweep_figures [string map {closure_pct other} [sweep_log 0.0 {0 0 0 0 0 0 0 0 0 0 0 0}]]
} -returnCodes error -match glob -result "*no closure_pct*"

test sweep-five-units {a log with five unit errors fails} -body {
    model_params::sweep_figures [sweep_log 0.0 {0 0 0 0 0 0 0 0 0 0}]
} -returnCodes error -match glob -result "*5 unit errors, not six*"

test sweep-garbled {a unit error that is not a number fails} -body {
    model_params::sweep_figures [sweep_log 0.0 {0 0 0 0 0 0 0 0 0 0 x 0}]
} -returnCodes error -match glob -result "*not a unit error*"

test peak-read {the peak of V is read from its own line} -body {
    model_params::peak_fs "x1_peak_fs = 0.652195\nv_peak_fs = 0.626817\n" v
} -result 0.626817

test peak-missing {a log without the peak fails} -body {
    model_params::peak_fs "x1_peak_fs = 0.652195\n" v
} -returnCodes error -match glob -result "*no v_peak_fs*"

cleanupTests
