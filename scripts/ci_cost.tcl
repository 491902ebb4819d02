# CPU time of each signoff bench and planted fault in one CI run
#
# The kernel's process accounting gives every process's CPU time when it exits, with its pid
# and parent but not its folder. While the run goes on, the watch command names the run folder
# of each new process from its SIGNOFF_DIR or its working folder, so that the report can put
# each accounted process, or the nearest named ancestor of a short one, under its bench.

namespace eval ci_cost {
    variable record_size 64
    variable ticks_per_second 100
}

# comp_t: 13-bit mantissa and a 3-bit base-8 exponent, in clock ticks
proc ci_cost::comp_ticks {value} {
    set value [expr {$value & 0xffff}]
    return [expr {($value & 0x1fff) << (3 * (($value >> 13) & 7))}]
}

# Records of a version-3 accounting file: a list of {pid ppid start_seconds cpu_seconds command}
proc ci_cost::read_accounting {path} {
    variable record_size
    variable ticks_per_second
    set file [open $path rb]
    set data [read $file]
    close $file
    set length [string length $data]
    if {$length == 0 || $length % $record_size != 0} {
        error "$path: $length bytes is not a whole number of $record_size-byte records"
    }
    set records {}
    for {set offset 0} {$offset < $length} {incr offset $record_size} {
        binary scan $data @${offset}ccsiiiiiirssssssssa16 flag version tty exitcode uid gid \
            pid ppid start elapsed utime stime memory io blocks minor major swaps comm
        if {$version != 3} {
            error "$path: record at byte $offset has version $version, not 3"
        }
        set cpu [expr {double([comp_ticks $utime] + [comp_ticks $stime]) / $ticks_per_second}]
        set command [string trimright $comm "\0"]
        lappend records [list [expr {$pid & 0xffffffff}] [expr {$ppid & 0xffffffff}] \
            [expr {$start & 0xffffffff}] $cpu $command]
    }
    return $records
}

# Bench of a run folder below the signoff build folder: "CONFIG BENCH" for a spec run,
# "CONFIG fault:NAME" for a planted fault's copy, "CONFIG CHECK" for the other checks
proc ci_cost::key_of {folder signoff_root} {
    set root [string trimright $signoff_root /]/
    if {[string first $root $folder/] != 0} {
        return ""
    }
    set parts [file split [string range $folder [string length $root] end]]
    if {[llength $parts] < 2} {
        return [lindex $parts 0]
    }
    lassign $parts config check name
    switch -- $check {
        spec {
            if {$name eq ""} {
                return "$config spec"
            }
            return "$config $name"
        }
        faults {
            if {$name eq ""} {
                return "$config faults"
            }
            return "$config fault:$name"
        }
        default {
            return "$config $check"
        }
    }
}

# Reads the folder a process works for: SIGNOFF_DIR where the command bench set it, else its
# working folder. Fails quietly for a process that has already gone.
proc ci_cost::process_folder {pid} {
    if {[catch {open /proc/$pid/environ rb} file] == 0} {
        set environment [read $file]
        close $file
        foreach entry [split $environment "\0"] {
            if {[string match SIGNOFF_DIR=* $entry]} {
                return [string range $entry 12 end]
            }
        }
    }
    if {[catch {file readlink /proc/$pid/cwd} folder]} {
        return ""
    }
    return $folder
}

# pid, parent and start time in seconds since the epoch
proc ci_cost::process_stat {pid boot} {
    variable ticks_per_second
    set file [open /proc/$pid/stat r]
    set text [read $file]
    close $file
    # the command name in parentheses may hold spaces
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 2}] end]]]
    set ppid [lindex $fields 1]
    set start [expr {$boot + [lindex $fields 19] / $ticks_per_second}]
    return [list $ppid $start]
}

proc ci_cost::boot_seconds {} {
    set file [open /proc/stat r]
    set text [read $file]
    close $file
    if {![regexp -line {^btime (\d+)$} $text -> boot]} {
        error "/proc/stat has no btime line"
    }
    return $boot
}

# Appends "pid ppid start key" for each new process below signoff_root until the stop file exists.
proc ci_cost::watch {signoff_root map_path stop_path} {
    set boot [boot_seconds]
    set signoff_root [file normalize $signoff_root]
    set map [open $map_path a]
    array set known {}
    array set keys {}
    while {![file exists $stop_path]} {
        foreach entry [glob -nocomplain -tails -directory /proc {[0-9]*}] {
            if {[info exists known($entry)]} {
                continue
            }
            if {[catch {process_stat $entry $boot} stat]} {
                continue
            }
            lassign $stat ppid start
            set known($entry) $start
            set key [key_of [process_folder $entry] $signoff_root]
            if {$key eq "" && [info exists keys($ppid)]} {
                set key $keys($ppid)
            }
            if {$key ne ""} {
                set keys($entry) $key
                puts $map [list $entry $ppid $start $key]
            }
        }
        # forget processes that have gone, so that a reused pid is looked at again
        foreach pid [array names known] {
            if {![file exists /proc/$pid]} {
                unset known($pid)
                unset -nocomplain keys($pid)
            }
        }
        flush $map
        after 250
    }
    close $map
}

proc ci_cost::read_map {path} {
    set file [open $path r]
    set lines [split [string trim [read $file]] \n]
    close $file
    set map {}
    foreach line $lines {
        if {[catch {llength $line} count] || $count != 4
                || ![string is integer -strict [lindex $line 0]]
                || ![string is integer -strict [lindex $line 2]]} {
            error "$path: unreadable line: $line"
        }
        lappend map $line
    }
    return $map
}

# CPU seconds for each key: each accounted process under its own key, or under that of its
# nearest ancestor in the same accounting file that the map names. A map entry matches an
# accounted process of the same pid started within two seconds of it, because pids are reused.
proc ci_cost::lookup {named pid start} {
    if {![dict exists $named $pid]} {
        return ""
    }
    foreach candidate [dict get $named $pid] {
        lassign $candidate seen key
        if {abs($seen - $start) <= 2} {
            return $key
        }
    }
    return ""
}

proc ci_cost::sum {records map} {
    set named [dict create]
    foreach entry $map {
        lassign $entry pid ppid start key
        dict lappend named $pid [list $start $key]
    }
    set by_pid [dict create]
    foreach record $records {
        dict lappend by_pid [lindex $record 0] $record
    }

    set totals [dict create]
    set counts [dict create]
    set unnamed 0.0
    foreach record $records {
        lassign $record pid ppid start cpu command
        set key [lookup $named $pid $start]

        # up the parents: the latest record of the parent's pid started no later than the child
        set parent $ppid
        set when $start
        set depth 0
        while {$key eq "" && [dict exists $by_pid $parent] && [incr depth] < 64} {
            set ancestor ""
            foreach candidate [dict get $by_pid $parent] {
                if {[lindex $candidate 2] <= $when} {
                    set ancestor $candidate
                }
            }
            if {$ancestor eq ""} {
                break
            }
            lassign $ancestor parent_pid grandparent parent_start
            set key [lookup $named $parent_pid $parent_start]
            set parent $grandparent
            set when $parent_start
        }

        if {$key eq ""} {
            set unnamed [expr {$unnamed + $cpu}]
            continue
        }
        dict incr counts $key 0
        if {$command eq "ngspice"} {
            dict incr counts $key
        }
        dict set totals $key [expr {[dict exists $totals $key] ? [dict get $totals $key] + $cpu : $cpu}]
    }
    return [list $totals $counts $unnamed]
}

# Table of core-minutes, dearest first, with the run's total from the shell
proc ci_cost::report {records map total_seconds} {
    if {![string is double -strict $total_seconds] || $total_seconds <= 0} {
        error "the run's total CPU time must be a positive number of seconds, got '$total_seconds'"
    }
    lassign [sum $records $map] totals counts unnamed
    set rows {}
    dict for {key seconds} $totals {
        lappend rows [list $key $seconds [dict get $counts $key]]
    }
    set named 0.0
    set lines [list [format "%-36s %8s %14s" bench "ngspice" "core-minutes"]]
    foreach row [lsort -real -decreasing -index 1 $rows] {
        lassign $row key seconds runs
        set named [expr {$named + $seconds}]
        lappend lines [format "%-36s %8d %14.1f" $key $runs [expr {$seconds / 60.0}]]
    }
    lappend lines [format "%-36s %8s %14.1f" "named benches, checks and faults" "" [expr {$named / 60.0}]]
    lappend lines [format "%-36s %8s %14.1f" "rest of the run (build, tests, signoff)" "" \
        [expr {($total_seconds - $named) / 60.0}]]
    lappend lines [format "%-36s %8s %14.1f" "whole run (user and system time)" "" [expr {$total_seconds / 60.0}]]
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set status [catch {
        switch -- [lindex $::argv 0] {
            watch {
                lassign [lrange $::argv 1 end] signoff_root map_path stop_path
                ci_cost::watch $signoff_root $map_path $stop_path
            }
            report {
                lassign [lrange $::argv 1 end] accounting_path map_path total_seconds
                puts [ci_cost::report [ci_cost::read_accounting $accounting_path] \
                    [ci_cost::read_map $map_path] $total_seconds]
            }
            default {
                error "usage: ci_cost.tcl watch SIGNOFF_ROOT MAP STOP | report ACCOUNTING MAP TOTAL_SECONDS"
            }
        }
    } message]
    if {$status} {
        puts stderr "ci_cost: $message"
        exit 1
    }
}
