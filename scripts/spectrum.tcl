# In-band spectrum of a coherent tone: SNDR, SFDR, noise and distortion

namespace eval spectrum {
    # a coherent tone under a Hann window spreads over its own bin and one either side
    variable spread 1
    variable harmonics 9
}

proc spectrum::read_samples {path} {
    set file [open $path r]
    set samples {}
    set row 0
    while {[gets $file line] >= 0} {
        incr row
        set line [string trim $line]
        if {$line eq ""} continue
        if {![string is double -strict $line]} {
            close $file
            error "$path: line $row is not a number: $line"
        }
        lappend samples $line
    }
    close $file
    return $samples
}

# Radix-2 decimation in time; returns the interleaved real and imaginary parts.
proc spectrum::fft {values} {
    set length [llength $values]
    if {$length < 2 || ($length & ($length - 1)) != 0} {
        error "FFT length $length is not a power of two"
    }
    set bits 0
    while {(1 << $bits) < $length} {incr bits}

    # bit-reversed order
    set data [lrepeat [expr {2 * $length}] 0.0]
    for {set index 0} {$index < $length} {incr index} {
        set reversed 0
        set rest $index
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | ($rest & 1)}]
            set rest [expr {$rest >> 1}]
        }
        lset data [expr {2 * $reversed}] [expr {double([lindex $values $index])}]
    }

    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $length} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set cosines {}
        set sines {}
        for {set k 0} {$k < $half} {incr k} {
            set angle [expr {-2.0 * $pi * $k / $size}]
            lappend cosines [expr {cos($angle)}]
            lappend sines [expr {sin($angle)}]
        }
        for {set start 0} {$start < $length} {incr start $size} {
            for {set k 0} {$k < $half} {incr k} {
                set top [expr {2 * ($start + $k)}]
                set bottom [expr {$top + 2 * $half}]
                set c [lindex $cosines $k]
                set s [lindex $sines $k]
                set br [lindex $data $bottom]
                set bi [lindex $data [expr {$bottom + 1}]]
                set tr [expr {$br * $c - $bi * $s}]
                set ti [expr {$br * $s + $bi * $c}]
                set ar [lindex $data $top]
                set ai [lindex $data [expr {$top + 1}]]
                lset data $top [expr {$ar + $tr}]
                lset data [expr {$top + 1}] [expr {$ai + $ti}]
                lset data $bottom [expr {$ar - $tr}]
                lset data [expr {$bottom + 1}] [expr {$ai - $ti}]
            }
        }
    }
    return $data
}

# Power of bins 0 to N/2 after a periodic Hann window
proc spectrum::power {samples} {
    set length [llength $samples]
    set pi [expr {acos(-1.0)}]
    set windowed {}
    set index 0
    foreach value $samples {
        lappend windowed [expr {$value * 0.5 * (1.0 - cos(2.0 * $pi * $index / $length))}]
        incr index
    }
    set data [fft $windowed]
    set powers {}
    for {set k 0} {$k <= $length / 2} {incr k} {
        set re [lindex $data [expr {2 * $k}]]
        set im [lindex $data [expr {2 * $k + 1}]]
        lappend powers [expr {$re * $re + $im * $im}]
    }
    return $powers
}

# bin of harmonic order of a tone at bin, folded into 0 .. length/2
proc spectrum::alias {bin order length} {
    set folded [expr {($bin * $order) % $length}]
    if {$folded > $length / 2} {
        set folded [expr {$length - $folded}]
    }
    return $folded
}

proc spectrum::db {ratio} {
    if {$ratio <= 0} {
        error "no power to compare"
    }
    return [expr {10.0 * log10($ratio)}]
}

# Figures of the band 0 .. band_hz for a tone at signal_bin: a dict of sndr_db, sfdr_db,
# noise_db and distortion_db (signal over in-band noise, resp. harmonics), and the worst spur's bin.
proc spectrum::analyse {samples rate_hz band_hz signal_bin} {
    variable spread
    variable harmonics
    set length [llength $samples]
    set last [expr {int(floor(double($band_hz) / $rate_hz * $length))}]
    if {$last < 4 || $last > $length / 2} {
        error "band of $band_hz Hz holds no usable bins at $length points"
    }
    if {$signal_bin <= 2 * $spread || $signal_bin + $spread > $last} {
        error "signal bin $signal_bin is not inside the band (bins 1 to $last)"
    }
    set powers [power $samples]

    # bins of each kind: DC, signal, harmonics, noise
    set kind [lrepeat [expr {$last + 1}] noise]
    for {set k 0} {$k <= $spread} {incr k} {
        lset kind $k dc
    }
    for {set k [expr {$signal_bin - $spread}]} {$k <= $signal_bin + $spread} {incr k} {
        lset kind $k signal
    }
    for {set order 2} {$order <= $harmonics} {incr order} {
        set centre [alias $signal_bin $order $length]
        for {set k [expr {$centre - $spread}]} {$k <= $centre + $spread} {incr k} {
            if {$k >= 0 && $k <= $last && [lindex $kind $k] eq "noise"} {
                lset kind $k harmonic
            }
        }
    }

    set sums [dict create dc 0.0 signal 0.0 harmonic 0.0 noise 0.0]
    set spur 0.0
    set spur_bin -1
    for {set k 0} {$k <= $last} {incr k} {
        set value [lindex $powers $k]
        set group [lindex $kind $k]
        dict set sums $group [expr {[dict get $sums $group] + $value}]
        if {$group ne "dc" && $group ne "signal" && $value > $spur} {
            set spur $value
            set spur_bin $k
        }
    }
    set signal [dict get $sums signal]
    set noise [dict get $sums noise]
    set distortion [dict get $sums harmonic]
    if {$signal <= 0} {
        error "no signal at bin $signal_bin"
    }
    return [dict create \
        sndr_db [db [expr {$signal / ($noise + $distortion)}]] \
        sfdr_db [db [expr {[lindex $powers $signal_bin] / $spur}]] \
        noise_db [db [expr {$signal / $noise}]] \
        distortion_db [expr {$distortion > 0 ? [db [expr {$signal / $distortion}]] : 999.0}] \
        spur_bin $spur_bin \
        signal_power $signal noise_power $noise distortion_power $distortion]
}
