# Decks of the command benches: signoff's header and netlist, then a bench body, run in one ngspice thread

namespace eval spice_deck {
    variable options "method=gear reltol=1e-4"
}

proc spice_deck::root {} {
    return [file dirname [file dirname [file normalize [info script]]]]
}
set spice_deck::project [spice_deck::root]

proc spice_deck::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# the same start-up lines as signoff's deck benches: one thread, the kit's compiled models
proc spice_deck::write_spiceinit {folder} {
    variable project
    set osdi [file join [environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set file [open [file join $folder .spiceinit] w]
    puts $file "set num_threads=1"
    puts $file "set ng_nomodcheck"
    puts $file "set norefvalue"
    puts $file "set numdgt=10"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        set path [file join $osdi $model.osdi]
        if {![file exists $path]} {
            close $file
            error "missing compiled model $path"
        }
        puts $file "osdi $path"
    }
    puts $file "setcs sourcepath = ( \$sourcepath '$project' )"
    close $file
}

# Title, header, netlist and options, then the body of a bench deck less its title line.
# The body's includes are relative to the project.
proc spice_deck::write {path body_file} {
    variable options
    variable project
    set in [open [file join $project $body_file] r]
    set lines [split [read $in] "\n"]
    close $in
    set out [open $path w]
    puts $out [lindex $lines 0]
    puts $out ".include [environment SIGNOFF_HEADER]"
    puts $out ".include [environment SIGNOFF_NETLIST]"
    puts $out ".option $options"
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> included] && [file pathtype $included] eq "relative"} {
            set line ".include [file join $project $included]"
        }
        puts $out $line
    }
    close $out
}

# ngspice in batch mode; any error or stop in its log fails the run
proc spice_deck::run {folder deck log} {
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck -o $log 2>@1} message]
    cd $here
    set path [file join $folder $log]
    if {![file exists $path]} {
        error "ngspice wrote no log for $deck: $message"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    foreach pattern {{(?n)^\s*Error\M.*$} {(?n)^.*[Tt]imestep too small.*$} {(?n)^.*simulation\(s\) aborted.*$} {(?n)^\s*meas\s.*failed.*$} {(?n)^.*DC solution failed.*$} {(?n)^.*is not available or has zero length.*$}} {
        if {[regexp $pattern $text found]} {
            error "$deck: [string trim $found] (see [file join $folder $log])"
        }
    }
    if {$status} {
        error "$deck: ngspice exited with an error: $message"
    }
    return $text
}

# "name = number" lines of a log
proc spice_deck::figures {text} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}
