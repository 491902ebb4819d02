package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts ci_cost.tcl]

# one version-3 accounting record; times in clock ticks of 10 ms, small enough for a plain comp_t
proc record {pid ppid start utime stime command {version 3}} {
    return [binary format ccsiiiiiirssssssssa16 0 $version 0 0 0 0 $pid $ppid $start 1.0 \
        $utime $stime 0 0 0 0 0 0 $command]
}

proc accounting {name records} {
    set path [makeFile {} $name]
    set file [open $path wb]
    puts -nonewline $file [join $records ""]
    close $file
    return $path
}

test comp-plain {a comp_t with no exponent is the tick count} -body {
    ci_cost::comp_ticks 1500
} -result 1500

test comp-exponent {each exponent step multiplies by eight} -body {
    ci_cost::comp_ticks [expr {(2 << 13) | 100}]
} -result 6400

test read-seconds {user and system ticks add to seconds} -body {
    set path [accounting two.acct [list [record 40 1 1000 150 50 ngspice] [record 41 40 1002 3 0 sh]]]
    ci_cost::read_accounting $path
} -result {{40 1 1000 2.0 ngspice} {41 40 1002 0.03 sh}}

test read-torn {a file cut inside a record fails} -body {
    set path [accounting torn.acct [list [string range [record 40 1 1000 150 50 ngspice] 0 62]]]
    ci_cost::read_accounting $path
} -returnCodes error -match glob -result {*not a whole number*}

test read-empty {an empty file fails} -body {
    ci_cost::read_accounting [accounting empty.acct {}]
} -returnCodes error -match glob -result {*not a whole number*}

test read-version {a record of another version fails} -body {
    ci_cost::read_accounting [accounting v2.acct [list [record 40 1 1000 150 50 ngspice 2]]]
} -returnCodes error -match glob -result {*version 2*}

test read-missing {a missing file fails} -body {
    ci_cost::read_accounting /nonexistent/pacct
} -returnCodes error -match glob -result {*no such file*}

test key-spec {a spec run is named by its bench} -body {
    ci_cost::key_of /ci/build/signoff/dsadc/spec/mod_dc/typical_vin_fs_0.8/blocks /ci/build/signoff
} -result {dsadc mod_dc}

test key-fault {a fault's copy is named by the fault} -body {
    ci_cost::key_of /ci/build/signoff/dsadc/faults/levelshift_narrow_pulldown/run/spec/clkgen /ci/build/signoff
} -result {dsadc fault:levelshift_narrow_pulldown}

test key-check {other checks are named by the check} -body {
    ci_cost::key_of /ci/build/signoff/dac_array/drc /ci/build/signoff
} -result {dac_array drc}

test key-outside {a folder outside the signoff build has no name} -body {
    list [ci_cost::key_of /ci/build/xschem /ci/build/signoff] [ci_cost::key_of /ci/build/signoffx/a/spec/b /ci/build/signoff]
} -result {{} {}}

# a bench's shell (pid 40, named) starts ngspice (41) and a short child (42) that the watch missed
test sum-ancestor {unnamed children count under their nearest named ancestor} -body {
    set records [list [record 41 40 1001 3000 0 ngspice] [record 42 41 1005 100 0 cat] \
        [record 40 1 1000 10 0 sh] [record 50 1 1000 700 0 make]]
    set map [list {40 1 1000 {dsadc mod_dc}}]
    lassign [ci_cost::sum [ci_cost::read_accounting [accounting tree.acct $records]] $map] totals counts unnamed
    list [dict get $totals {dsadc mod_dc}] [dict get $counts {dsadc mod_dc}] $unnamed
} -result {31.1 1 7.0}

test sum-reused-pid {a reused pid is told apart by its start time} -body {
    set records [list [record 40 1 1000 100 0 ngspice] [record 40 1 2000 300 0 ngspice]]
    set map [list {40 1 1000 {dsadc quantizer}} {40 1 2001 {dsadc model}}]
    lassign [ci_cost::sum [ci_cost::read_accounting [accounting reuse.acct $records]] $map] totals
    list [dict get $totals {dsadc quantizer}] [dict get $totals {dsadc model}]
} -result {1.0 3.0}

proc order_of {records} {
    set map [list {40 1 1000 {dsadc testmode}} {41 1 1000 {dsadc comp_offset}}]
    set table [ci_cost::report [ci_cost::read_accounting [accounting order.acct $records]] $map 600]
    return [lmap line [lrange [split $table \n] 1 2] {lrange $line 0 1}]
}

test report-dearest-first {the dearer bench comes first in either record order} -body {
    list [order_of [list [record 40 1 1000 6000 0 ngspice] [record 41 1 1000 1200 0 ngspice]]] \
         [order_of [list [record 41 1 1000 1200 0 ngspice] [record 40 1 1000 6000 0 ngspice]]]
} -result {{{dsadc testmode} {dsadc comp_offset}} {{dsadc testmode} {dsadc comp_offset}}}

test report-rest {the rest is the run's total less the named benches} -body {
    set records [list [record 40 1 1000 6000 0 ngspice]]
    set table [ci_cost::report [ci_cost::read_accounting [accounting rest.acct $records]] \
        [list {40 1 1000 {dsadc testmode}}] 90]
    regexp -line {^rest of the run.*\s(\S+)$} $table -> rest
    set rest
} -result 0.5

test report-total {a total that is not a positive number fails} -body {
    ci_cost::report {} {} ""
} -returnCodes error -match glob -result {*positive number*}

test map-garbled {an unreadable map line fails} -body {
    ci_cost::read_map [makeFile "40 1 1000 {dsadc mod_dc}\n40 one" garbled.map]
} -returnCodes error -match glob -result {*unreadable line*}

cleanupTests
