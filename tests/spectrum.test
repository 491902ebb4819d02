package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts spectrum.tcl]

# 4096 points at 40 MS/s: the 1 MHz band ends at bin 102
set length 4096
set rate 40e6
set band 1e6

# sum of tones {bin amplitude ...} plus uniform noise of half-width noise
proc tones {length components {noise 0.0} {seed 7}} {
    set pi [expr {acos(-1.0)}]
    expr {srand($seed)}
    set samples {}
    for {set n 0} {$n < $length} {incr n} {
        set value [expr {$noise * (2.0 * rand() - 1.0)}]
        foreach {bin amplitude} $components {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $n / $length + 0.3)}]
        }
        lappend samples $value
    }
    return $samples
}

proc figure {result key} {
    format %.2f [dict get $result $key]
}

test fft-impulse {an impulse has a flat spectrum of ones} -body {
    set data [spectrum::fft {1 0 0 0 0 0 0 0}]
    lsort -unique [lmap {re im} $data {format %.6f $re}]
} -result 1.000000

test fft-bin {a cosine at bin 3 of 16 lands in bins 3 and 13 with half the length each} -body {
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set n 0} {$n < 16} {incr n} {
        lappend values [expr {cos(2.0 * $pi * 3 * $n / 16)}]
    }
    set data [spectrum::fft $values]
    list [format %.4f [lindex $data 6]] [format %.4f [lindex $data 26]] [format %.4f [lindex $data 2]]
} -result {8.0000 8.0000 0.0000}

test second-harmonic {HD2 at -60 dBc inside the band reads 60 dB of distortion and SFDR} -body {
    set result [spectrum::analyse [tones $length {31 0.5 62 0.0005}] $rate $band 31]
    list [figure $result distortion_db] [figure $result sfdr_db] [figure $result sndr_db] [dict get $result spur_bin]
} -result {60.00 60.00 60.00 62}

test third-harmonic-amplitude {HD3 at -40 dBc is 40 dB, not 34 or 46} -body {
    set result [spectrum::analyse [tones $length {31 0.5 93 0.005}] $rate $band 31]
    figure $result distortion_db
} -result 40.00

test harmonic-outside-band {HD3 beyond the band edge is not counted} -body {
    set result [spectrum::analyse [tones $length {41 0.5 123 0.005}] $rate $band 41]
    expr {[dict get $result distortion_db] > 200 && [dict get $result sfdr_db] > 200}
} -result 1

test band-edge {HD3 three bins inside the band edge is counted whole} -body {
    set result [spectrum::analyse [tones $length {33 0.5 99 0.005}] $rate $band 33]
    figure $result distortion_db
} -result 40.00

test worst-spur-high {SFDR takes the larger of two spurs, larger one at the higher bin} -body {
    set result [spectrum::analyse [tones $length {31 0.5 45 0.0005 70 0.005}] $rate $band 31]
    list [figure $result sfdr_db] [dict get $result spur_bin]
} -result {40.00 70}

test worst-spur-low {SFDR takes the larger of two spurs, larger one at the lower bin} -body {
    set result [spectrum::analyse [tones $length {31 0.5 45 0.005 70 0.0005}] $rate $band 31]
    list [figure $result sfdr_db] [dict get $result spur_bin]
} -result {40.00 45}

test white-noise {uniform noise of known power gives its in-band share within 0.5 dB} -body {
    # signal 0.125, noise a^2 / 3 over the Nyquist band, of which 99 of 2048 bins count
    set noise 0.01
    set result [spectrum::analyse [tones $length {31 0.5} $noise] $rate $band 31]
    set expected [expr {10.0 * log10(0.125 / ($noise * $noise / 3.0 * 99.0 / 2048.0))}]
    expr {abs([dict get $result noise_db] - $expected) < 0.5}
} -result 1

test noise-and-distortion {SNDR adds noise and distortion powers} -body {
    set result [spectrum::analyse [tones $length {31 0.5 62 0.005} 0.01] $rate $band 31]
    set noise [expr {pow(10.0, -[dict get $result noise_db] / 10.0)}]
    set distortion [expr {pow(10.0, -[dict get $result distortion_db] / 10.0)}]
    format %.3f [expr {-10.0 * log10($noise + $distortion) - [dict get $result sndr_db]}]
} -result 0.000

test signal-outside-band {a signal bin beyond the band fails} -body {
    spectrum::analyse [tones $length {150 0.5}] $rate $band 150
} -returnCodes error -match glob -result "*not inside the band*"

test no-signal {silence at the signal bin fails} -body {
    spectrum::analyse [lrepeat $length 0.0] $rate $band 31
} -returnCodes error -match glob -result "*no signal*"

test odd-length {a length that is not a power of two fails} -body {
    spectrum::analyse [tones 3000 {31 0.5}] $rate $band 31
} -returnCodes error -match glob -result "*not a power of two*"

test missing-file {a missing sample file fails} -body {
    spectrum::read_samples [file join [temporaryDirectory] no_such_samples.txt]
} -returnCodes error -match glob -result "*no_such_samples.txt*"

test garbled-file {a garbled sample fails with its line} -setup {
    set path [makeFile "0.5\n0.25\n0.1x\n" garbled_samples.txt]
} -body {
    spectrum::read_samples $path
} -returnCodes error -match glob -result "*line 3 is not a number*" -cleanup {
    removeFile garbled_samples.txt
}

cleanupTests
