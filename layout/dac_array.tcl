# Integrator 1's DAC array: unit capacitors in a common-centroid array between two rows of switches

file mkdir build/layout
cd build/layout

# sizes (um)
set unit_side 7.0
set column_gap 9.0
set pitch_y 10.0
set track_pitch 0.7
set wire 0.3
set slot_pitch 0.7
set device_pitch 1.4

proc snap {value} { expr {round($value * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Generators place a cell by its lower-left corner, so each kit cell is made once and placed by its origin.
array set made {}
proc place {kind x y args} {
    global made
    set key [list $kind {*}$args]
    if {![info exists made($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$kind probe {*}$args
        set made($key) [instance list celldef probe]
        select cell probe
        delete
    }
    getcell $made($key) child 0 0 parent [snap $x] [snap $y]
}

# Common-centroid pattern of the upper half, row 3 on top. The lower half is the same pattern turned
# by 180 degrees with A swapped for B, so each unit's two capacitors and each input set share the centre.
set upper {
    {A0 IA A1 IB A2 IA}
    {IB A3 IA A4 IB A5}
}
array set mirror {IA IA IB IB}
foreach unit {0 1 2 3 4 5} { set mirror(A$unit) B$unit }
array set pattern {}
foreach row {3 2} names $upper {
    for {set col 0} {$col < 6} {incr col} {
        set name [lindex $names $col]
        set pattern($col,$row) $name
        set pattern([expr {5 - $col}],[expr {3 - $row}]) $mirror($name)
    }
}

# plate nets, top plate first
proc plates {name} {
    switch -glob $name {
        IA { return {INA_SUM IA} }
        IB { return {INB_SUM IB} }
        A* { set unit [string range $name 1 end]; return [list A${unit}_SUM A${unit}_REF] }
        B* { set unit [string range $name 1 end]; return [list B${unit}_SUM B${unit}_REF] }
    }
}

# Columns left to right: the integrating and common-mode capacitors, then the array with its ring of
# dummies. Each placed column is its centre x, its side and its members {name y nets}.
set array_top 0.0
set array_bottom [expr {-5 * $pitch_y}]
set middle [expr {($array_top + $array_bottom) / 2.0}]
set columns {}
foreach {name side nets} {
    CINTP 42.37 {S1N X1P}
    CINTN 42.37 {S1P X1N}
    CCMP 10.0 {CMP VSS}
    CCMN 10.0 {CMN VSS}
} {
    lappend columns [list $side [list [list $name $middle $nets]]]
}
for {set col -1} {$col <= 6} {incr col} {
    set members {}
    for {set row -1} {$row <= 4} {incr row} {
        set y [expr {($row - 4) * $pitch_y}]
        if {[info exists pattern($col,$row)]} {
            set name $pattern($col,$row)
            lappend members [list $name $y [plates $name]]
        } else {
            lappend members [list dummy $y {}]
        }
    }
    lappend columns [list $unit_side $members]
}
set x 0.0
set placed {}
foreach column $columns {
    lassign $column side members
    set x [expr {$x + $column_gap + $side / 2.0}]
    lappend placed [list $x $side $members]
    set x [expr {$x + $side / 2.0}]
}
set columns $placed

# Lines. A top plate (summing side) leaves to the right and runs down to the switches below the array.
# A bottom plate (reference side) leaves to the left and runs up to the drivers above it. Two grounded
# shields in every gap keep the summing lines apart from the bottom plates and the reference lines.
set cap_lines {}
set shields {}
foreach column $columns {
    lassign $column x side members
    set half [expr {$side / 2.0}]
    lappend shields [expr {$x + $half + 1.2}] [expr {$x + $half + 4.7}]
    set top_slot 0
    set bottom_slot 0
    foreach member $members {
        lassign $member name y nets
        if {$nets eq ""} { continue }
        lassign $nets top bottom
        lappend cap_lines [list $top [snap [expr {$x + $half + 1.9 + $top_slot * $slot_pitch}]] $y top $half $x]
        lappend cap_lines [list $bottom [snap [expr {$x - $half - 1.2 - $bottom_slot * $slot_pitch}]] $y bottom $half $x]
        incr top_slot
        incr bottom_slot
    }
}

proc unit_net {net unit} {
    switch -regexp $net {
        {^(A|B)_} { return [string index $net 0]$unit[string range $net 1 end] }
        {^(D|DB|X|XB|Y|YB)$} { return $net$unit }
        default { return $net }
    }
}

# Rows. Each device: name, type, width, drain, gate, source; bulk is VSS for nMOS and VDD for pMOS.
# The lower row holds every switch to a summing node. The input switches are 12 um with four fingers,
# drawn as four 3 um devices side by side.
set lower {}
foreach {name drain gate source} {
    MSINAP INA_SUM P1E S1P
    MSINAN INA_SUM P2E S1N
    MSINBN INB_SUM P1E S1N
    MSINBP INB_SUM P2E S1P
} {
    foreach finger {0 1 2 3} { lappend lower [list $name$finger n 3.0 $drain $gate $source] }
}
foreach {name drain gate source} {
    MCMP1 CMP P1E S1P
    MCMP2 CMP P2E VCMX
    MCMN1 CMN P1E S1N
    MCMN2 CMN P2E VCMX
} {
    lappend lower [list $name n 2.0 $drain $gate $source]
}
for {set unit 0} {$unit < 6} {incr unit} {
    foreach {name drain gate source} {
        MSAP A_SUM P1E S1P
        MSAN A_SUM P2E S1N
        MSBN B_SUM P1E S1N
        MSBP B_SUM P2E S1P
    } {
        lappend lower [list $name$unit n 2.0 {*}[lmap net [list $drain $gate $source] {unit_net $net $unit}]]
    }
}
set upper_groups {}
for {set unit 0} {$unit < 6} {incr unit} {
    set nmos {}
    set pmos {}
    foreach {name width drain gate source} {
        MRNA 2.0 A_REF X VREFN
        MRNB 2.0 B_REF Y VREFN
        MDIN 0.5 DB D VSS
        MX1N 1.0 P1 D X
        MX2N 1.0 P2 DB X
        MY1N 1.0 P2 D Y
        MY2N 1.0 P1 DB Y
        MXIN 3.0 XB X VSS
        MYIN 3.0 YB Y VSS
    } {
        lappend nmos [list $name$unit n $width {*}[lmap net [list $drain $gate $source] {unit_net $net $unit}]]
    }
    foreach {name width drain gate source} {
        MRPA 3.0 A_REF YB VREFP
        MRPB 3.0 B_REF XB VREFP
        MDIP 1.0 DB D VDD
        MX1P 3.0 X DB P1
        MX2P 3.0 X D P2
        MY1P 3.0 Y DB P2
        MY2P 3.0 Y D P1
        MXIP 1.0 XB X VDD
        MYIP 1.0 YB Y VDD
    } {
        lappend pmos [list $name$unit p $width {*}[lmap net [list $drain $gate $source] {unit_net $net $unit}]]
    }
    lappend upper_groups $nmos $pmos
}

# x of every device and tap; the lower row is centred under the array
set array_centre [expr {([lindex $columns end-4 0] + [lindex $columns end-3 0]) / 2.0}]
set devices {}
set taps {}
set wells {}
set x [expr {$array_centre - ([llength $lower] - 1) * $device_pitch / 2.0}]
foreach device $lower {
    lappend devices [list lower $x {*}$device]
    set x [expr {$x + $device_pitch}]
}
lappend taps [list lower n [expr {[lindex $devices 0 1] - 1.2}] [expr {$x - $device_pitch + 0.6}] [expr {[lindex $devices 0 1] - 0.9}]]
set x 50.0
foreach members $upper_groups {
    set kind [lindex $members 0 1]
    set x [expr {$x + 1.2}]
    set first $x
    foreach device $members {
        lappend devices [list upper $x {*}$device]
        set last $x
        set x [expr {$x + $device_pitch}]
    }
    lappend taps [list upper $kind [expr {$first - 1.2}] [expr {$last + 0.6}] [expr {$first - 0.9}]]
    if {$kind eq "p"} { lappend wells [list [expr {$first - 1.6}] [expr {$last + 1.0}]] }
    set x [expr {$last + 2.0}]
}

# Connection points of the four channels: low (summing nodes), low_gate, high (references, drivers)
# and high_gate, each an array of net -> x list.
array set low {}
array set low_gate {}
array set high {}
array set high_gate {}
foreach device $devices {
    lassign $device row x name type width drain gate source
    set channel [expr {$row eq "lower" ? "low" : "high"}]
    lappend ${channel}($drain) [expr {$x - 0.255}]
    lappend ${channel}($source) [expr {$x + 0.255}]
    lappend ${channel}_gate($gate) $x
}
foreach tap $taps {
    lassign $tap row kind x1 x2 tap_x
    set channel [expr {$row eq "lower" ? "low" : "high"}]
    lappend ${channel}([expr {$kind eq "n" ? "VSS" : "VDD"}]) $tap_x
}
set line_xs $shields
foreach line $cap_lines {
    lassign $line net slot y plate
    lappend [expr {$plate eq "top" ? "low" : "high"}]($net) $slot
    lappend line_xs $slot
}
foreach shield $shields {
    lappend low(VSS) $shield
    lappend high(VSS) $shield
}

# Nets with both a gate and a source or drain in the upper row cross it on a Metal4 line of their own,
# placed clear of every capacitor line and shield.
set joins {}
foreach net [lsort [array names high_gate]] {
    if {![info exists high($net)]} { continue }
    set points [lsort -real [concat $high_gate($net) $high($net)]]
    set x [snap [expr {[lindex $points 0] + 0.55}]]
    while {1} {
        set clear 1
        foreach other [concat $line_xs [lmap join $joins {lindex $join 1}]] {
            if {abs($other - $x) < 0.8} { set clear 0; break }
        }
        if {$clear} { break }
        set x [snap [expr {$x + 0.35}]]
    }
    lappend joins [list $net $x]
    lappend high_gate($net) $x
    lappend high($net) $x
}

# Tracks by left edge: a net takes the first track whose last segment ends well before it starts.
# Nets matching the first pattern of bands fill the first tracks, then those of the next, then the rest.
proc tracks {points_name {bands {}}} {
    upvar $points_name points
    set spans {}
    foreach net [array names points] {
        set xs [lsort -real $points($net)]
        set group [llength $bands]
        foreach pattern $bands {
            if {[regexp $pattern $net]} { set group [lsearch -exact $bands $pattern]; break }
        }
        lappend spans [list $net [lindex $xs 0] [lindex $xs end] $group]
    }
    set result {}
    set first 0
    for {set band 0} {$band <= [llength $bands]} {incr band} {
        set ends {}
        foreach span [lsort -real -index 1 $spans] {
            lassign $span net left right group
            if {$group != $band} { continue }
            set index 0
            foreach end $ends {
                if {$end + 1.0 < $left} { break }
                incr index
            }
            if {$index == [llength $ends]} { lappend ends $right } else { lset ends $index $right }
            lappend result $net [list [expr {$first + $index}] $left $right]
        }
        set first [expr {$first + [llength $ends]}]
    }
    return $result
}

# The unit drivers' own nets take the high channel's first tracks, then the phases.
array set bands {high {{^(DB|X|XB|Y|YB)[0-9]$} {^P[12]$}}}
array set track {}
array set count {}
foreach channel {low low_gate high high_gate} {
    set count($channel) 0
    set order [expr {[info exists bands($channel)] ? $bands($channel) : {}}]
    foreach {net span} [tracks $channel $order] {
        set track($channel,$net) $span
        set count($channel) [expr {max($count($channel), [lindex $span 0] + 1)}]
    }
}

# heights, outward from the array
set array_half_row [expr {$unit_side / 2.0 + 0.6}]
set base(high) [expr {$array_top + $array_half_row + 2.0}]
set upper_row [expr {$base(high) + ($count(high) - 1) * $track_pitch + 3.6}]
set base(high_gate) [expr {$upper_row + 3.0}]
set base(low) [expr {$array_bottom - $array_half_row - 2.0}]
set lower_row [expr {$base(low) - ($count(low) - 1) * $track_pitch - 3.6}]
set base(low_gate) [expr {$lower_row - 3.0}]
# The high channel fills from the row down, so that the drivers' stubs to the phase and gate nets stay short.
proc track_y {channel net} {
    global base track track_pitch count
    set index [lindex $track($channel,$net) 0]
    if {$channel eq "high"} { set index [expr {$count(high) - 1 - $index}] }
    if {[string match high* $channel]} { return [expr {$base($channel) + $index * $track_pitch}] }
    return [expr {$base($channel) - $index * $track_pitch}]
}

load dac_array
cellname writeable dac_array true

# capacitors, each with its top plate tab out to a TopVia1 landing in the gap on its right
foreach column $columns {
    lassign $column x side members
    set half [expr {$side / 2.0}]
    foreach member $members {
        lassign $member name y nets
        place cap_cmim $x $y w $side l $side wmax $side lmax $side
        set landing [expr {$x + $half + 1.1}]
        set tab_y [expr {$y + 2.0}]
        rect metal6 [expr {$x + $half - 0.5}] [expr {$tab_y - 0.82}] [expr {$landing + 0.94}] [expr {$tab_y + 0.82}]
        rect via5 $landing [expr {$tab_y - 0.31}] [expr {$landing + 0.62}] [expr {$tab_y + 0.31}]
        if {$nets eq ""} {
            # dummy: both plates on the first shield
            rect metal5 [expr {$x + $half}] [expr {$tab_y - 0.31}] [expr {$landing + 0.62}] [expr {$tab_y + 0.31}]
            via via4 [expr {$x + $half + 1.2}] $tab_y
        }
    }
}

# capacitor lines: Metal5 strap, Via4, Metal4 to the channel
foreach line $cap_lines {
    lassign $line net slot y plate half x
    if {$plate eq "top"} {
        set strap_y [expr {$y + 2.0}]
        rect metal5 [expr {$x + $half + 1.1}] [expr {$strap_y - 0.31}] [expr {$slot + 0.15}] [expr {$strap_y + 0.31}]
        set end [track_y low $net]
        rect metal4 [expr {$slot - 0.15}] [expr {$end - 0.2}] [expr {$slot + 0.15}] [expr {$strap_y + 0.2}]
    } else {
        set strap_y [expr {$y - 2.0}]
        rect metal5 [expr {$slot - 0.15}] [expr {$strap_y - 0.25}] [expr {$x - $half - 0.3}] [expr {$strap_y + 0.25}]
        set end [track_y high $net]
        rect metal4 [expr {$slot - 0.15}] [expr {$strap_y - 0.2}] [expr {$slot + 0.15}] [expr {$end + 0.2}]
    }
    via via4 $slot $strap_y
    via via3 $slot $end
}

# shields from the low channel's VSS track to the high one's
set low_vss [track_y low VSS]
set high_vss [track_y high VSS]
foreach shield $shields {
    rect metal4 [expr {$shield - 0.15}] [expr {$low_vss - 0.2}] [expr {$shield + 0.15}] [expr {$high_vss + 0.2}]
    via via3 $shield $low_vss
    via via3 $shield $high_vss
}

# Devices. The upper row has its gates on top and its sources and drains run down; the lower row is
# the mirror image. The generator's own gate via sits too close to the drain's Metal2 on 1 um pMOS,
# so each gate gets a Metal1 riser and a via of its own.
foreach device $devices {
    lassign $device row x name type width drain gate source
    if {$row eq "upper"} {
        set y $upper_row
        set side 1
        set channel high
        place sg13_lv_${type}mos $x $y w $width l 0.13 botc 0 viagate 0
    } else {
        set y $lower_row
        set side -1
        set channel low
        place sg13_lv_${type}mos $x $y w $width l 0.13 topc 0 viagate 0
    }
    foreach net [list $drain $source] offset {-0.255 0.255} {
        set stub_x [expr {$x + $offset}]
        set end [track_y $channel $net]
        rect metal2 [expr {$stub_x - 0.1}] [expr {$end - 0.15 * $side}] [expr {$stub_x + 0.1}] $y
        via via2 $stub_x $end
    }
    set gate_edge [expr {$y + $side * $width / 2.0}]
    rect metal1 [expr {$x - 0.13}] [expr {$gate_edge + $side * 0.2}] [expr {$x + 0.13}] [expr {$gate_edge + $side * 0.75}]
    via via1 $x [expr {$gate_edge + $side * 0.6}]
    set end [track_y ${channel}_gate $gate]
    rect metal2 [expr {$x - 0.1}] [expr {$gate_edge + $side * 0.45}] [expr {$x + 0.1}] [expr {$end + $side * 0.15}]
    via via2 $x $end
}

# substrate and well taps, between each row and its channel
foreach tap $taps {
    lassign $tap row kind x1 x2 tap_x
    if {$row eq "upper"} {
        set tap_y [expr {$upper_row - 2.6}]
        set channel high
    } else {
        set tap_y [expr {$lower_row + 2.6}]
        set channel low
    }
    if {$kind eq "n"} {
        set net VSS
        rect psd $x1 [expr {$tap_y - 0.2}] $x2 [expr {$tap_y + 0.2}]
        rect psc [expr {$x1 + 0.07}] [expr {$tap_y - 0.13}] [expr {$x2 - 0.07}] [expr {$tap_y + 0.13}]
    } else {
        set net VDD
        rect nsd $x1 [expr {$tap_y - 0.2}] $x2 [expr {$tap_y + 0.2}]
        rect nsc [expr {$x1 + 0.07}] [expr {$tap_y - 0.13}] [expr {$x2 - 0.07}] [expr {$tap_y + 0.13}]
    }
    via via1 $tap_x $tap_y
    set end [track_y $channel $net]
    rect metal2 [expr {$tap_x - 0.1}] [expr {min($end, $tap_y) - 0.15}] [expr {$tap_x + 0.1}] [expr {max($end, $tap_y) + 0.15}]
    via via2 $tap_x $end
}
foreach well $wells {
    lassign $well x1 x2
    rect nwell $x1 [expr {$upper_row - 3.2}] $x2 [expr {$upper_row + 2.3}]
}

# joins across the upper row
foreach join $joins {
    lassign $join net x
    set low_end [track_y high $net]
    set high_end [track_y high_gate $net]
    rect metal4 [expr {$x - 0.15}] [expr {$low_end - 0.2}] [expr {$x + 0.15}] [expr {$high_end + 0.2}]
    via via3 $x $low_end
    via via3 $x $high_end
}

# tracks
foreach key [array names track] {
    lassign [split $key ,] channel net
    lassign $track($key) index left right
    set y [track_y $channel $net]
    set right [expr {max($right, $left + 0.3)}]
    rect metal3 [expr {$left - 0.2}] [expr {$y - $wire / 2.0}] [expr {$right + 0.2}] [expr {$y + $wire / 2.0}]
}

# port labels at the left end of each port's track
foreach port {IA IB S1P S1N X1P X1N VREFP VREFN VCMX D0 D1 D2 D3 D4 D5 P1 P2 P1E P2E VDD VSS} {
    foreach channel {high high_gate low low_gate} {
        if {[info exists track($channel,$port)]} { break }
    }
    set left [lindex $track($channel,$port) 1]
    set y [track_y $channel $port]
    box values [snap [expr {$left - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$left + 0.1}]] [snap [expr {$y + 0.1}]]
    label $port c metal3
    port make
}

select top cell
puts "dac_array: [llength $devices] devices, [llength $cap_lines] capacitor lines, tracks: [array get count]"
puts "dac_array box (um): [box values]"
gds write dac_array.gds
quit -noprompt
