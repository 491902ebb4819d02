# Block runs that feed the real-number model, and the model runs themselves

source [file join [file dirname [info script]] mean_code.tcl]

namespace eval model_params {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable boltzmann 1.380649e-23
    variable full_scale 0.6

    # design thresholds of OUT2 in mV, comparator 0 first
    variable design_mv {-250 -150 -50 50 150 250}

    # the threshold run's servo step, and its strobes for one comparator at most: the reach of
    # 11 steps of 12 mV passes the next design threshold, so that a threshold wired to a
    # neighbour's taps is still located and carried into the model
    variable step_mv 12
    variable max_tries 12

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

# OTA1 and OTA2 at DC, each held at a set output difference by ideal feedback, with an
# ideal common-mode loop in place of the clocked CMFB, which has no operating point.
proc model_params::ota_deck {} {
    return {
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbpc vbnc vbn vcmx vcmo bias
vmid vmid 0 0.6
vset set 0 0

* summing nodes follow the output's distance from the set difference, as in ota1_offset
e1p s1p 0 vol='v(vcmx) - (v(o1p) - v(o1n) - v(set)) / 2'
e1n s1n 0 vol='v(vcmx) + (v(o1p) - v(o1n) - v(set)) / 2'
e1cm cmc1 0 vol='v(vbn) + 20 * ((v(o1p) + v(o1n)) / 2 - v(vcmo))'
xota1 s1p s1n o1p o1n cmc1 vbp vbpc vbnc vdd 0 ota1

e2p s2p 0 vol='v(vcmx) - (v(o2p) - v(o2n) - v(set)) / 2'
e2n s2n 0 vol='v(vcmx) + (v(o2p) - v(o2n) - v(set)) / 2'
e2cm cmc2 0 vol='v(vbn) + 20 * ((v(o2p) + v(o2n)) / 2 - v(vmid))'
xota2 s2p s2n o2p o2n cmc2 vbp vbpc vbnc vdd 0 ota

.control
dc vset -0.5 0.5 0.05
let x1 = v(o1p) - v(o1n)
let e1 = v(s1p) - v(s1n)
let x2 = v(o2p) - v(o2n)
let e2 = v(s2p) - v(s2n)
wrdata ota_sweep.txt x1 e1 x2 e2
let points = length(x1)
echo "ota_points = $&points"
.endc
}
}

# OTA1's output noise in integrator 1's transfer configuration. The DC paths are noiseless
# 1 Gohm resistors from ideal followers, and the common-mode loop is ideal, so only the OTA
# and the bias cell make noise. No hv switch is in the deck, because the kit's fully-on hv
# nMOS gives negative thermal noise.
proc model_params::noise_deck {} {
    return {
vdd vdd 0 {vdd}
vprobe probe 0 dc 0 ac 1
rprobe probe 0 1k noisy=0
xbias vdd 0 vbp vbpc vbnc vbn vcmx vcmo bias
ecm cmc 0 vol='v(vbn) + 20 * ((v(outp) + v(outn)) / 2 - v(vcmo))'
efbp fbp 0 vol='v(vcmx) - (v(outp) - v(outn)) / 2'
efbn fbn 0 vol='v(vcmx) + (v(outp) - v(outn)) / 2'
rfbp fbp sump 1g noisy=0
rfbn fbn sumn 1g noisy=0
xota sump sumn outp outn cmc vbp vbpc vbnc vdd 0 ota1
xcint1 outp sumn cap_cmim w=42.4e-6 l=42.4e-6 m=1
xcint2 outn sump cap_cmim w=42.4e-6 l=42.4e-6 m=1
xcin1 sump vcmx cap_cmim w=24.5e-6 l=24.5e-6 m=1
xcin2 sumn vcmx cap_cmim w=24.5e-6 l=24.5e-6 m=1
xccm1 sump 0 cap_cmim w=10e-6 l=10e-6 m=1
xccm2 sumn 0 cap_cmim w=10e-6 l=10e-6 m=1
xcload1 outp 0 cap_cmim w=17.3e-6 l=17.3e-6 m=1
xcload2 outn 0 cap_cmim w=17.3e-6 l=17.3e-6 m=1
xcwire1 outp 0 cparasitic C=30f
xcwire2 outn 0 cparasitic C=30f
xcfb1 outp cmc cap_cmim w=10e-6 l=10e-6 m=1
xcfb2 outn cmc cap_cmim w=10e-6 l=10e-6 m=1

.control
noise v(outp, outn) vprobe dec 20 1k 20g
setplot noise2
let total = onoise_total
echo "output_noise_total = $&total"
.endc
}
}

# Each unit of integrator 1's array swaps its reference plates in turn, then both input
# plates step by 0.6 V. Ideal integrators with 1 pF hold the summing nodes at VCMX, so each
# charge is read as a settled voltage step and not as an integral of current spikes.
proc model_params::dac_deck {} {
    set body {
vdd vdd 0 {vdd}
vrp vrp_src 0 0.9
rrp vrp_src vrefp 20
crp vrefp 0 100p
vrn vrn_src 0 0.3
rrn vrn_src vrefn 20
crn vrefn 0 100p
vcmx vcmx_src 0 0.3
rcmx vcmx_src vcmx 20
eop op 0 vol='0.3 - 1e5 * (v(s1p) - 0.3)'
eon on 0 vol='0.3 - 1e5 * (v(s1n) - 0.3)'
cfp op s1p 1p
cfn on s1n 1p
* 100 Mohm across each integrator sets its operating point near 0.3 V: without it the
* switches' leakage at 125 C put OP at -680 V, and reltol on that value rounded the steps to
* 0.1 fC. The 100 us time constant droops a step by 0.02 % over the 19 ns to its reading.
rfp op s1p 100meg
rfn on s1n 100meg
vx1p x1p 0 0.6
vx1n x1n 0 0.6

* phase 1 held throughout
vp1 p1_src 0 {vdd}
rp1 p1_src p1 50
vp2 p2_src 0 0
rp2 p2_src p2 50
vp1e p1e_src 0 {vdd}
rp1e p1e_src p1e 50
vp2e p2e_src 0 0
rp2e p2e_src p2e 50
}
    for {set unit 0} {$unit < 6} {incr unit} {
        set edge [expr {10 + 20 * $unit}]
        append body "vd$unit d${unit}_src 0 pwl(0 {vdd} ${edge}n {vdd} [expr {$edge + 0.2}]n 0)\n"
        append body "rd$unit d${unit}_src d$unit 50\n"
    }
    append body {via ia_src 0 pwl(0 0.3 130n 0.3 130.2n 0.9)
vib ib_src 0 pwl(0 0.3 150n 0.3 150.2n 0.9)
ria ia_src ia 50
rib ib_src ib 50

xdut ia ib s1p s1n x1p x1n vrefp vrefn vcmx d0 d1 d2 d3 d4 d5 p1 p2 p1e p2e vdd 0 dac_array
.option klu
.save v(op) v(on)

.control
tran 0.1n 170n
let swing = v(op) - v(on)
}
    # charge into S1P minus into S1N, from the settled steps before and after each edge
    for {set step 0} {$step < 8} {incr step} {
        set edge [expr {10 + 20 * $step}]
        append body "meas tran before$step find swing at=[expr {$edge - 1}]n\n"
        append body "meas tran after$step find swing at=[expr {$edge + 18}]n\n"
    }
    for {set unit 0} {$unit < 6} {incr unit} {
        append body "let q = 1000 * (before$unit - after$unit)\n"
        append body "echo \"unit${unit}_fc = \$&q\"\n"
    }
    append body {let q = 1000 * (before6 - after6 - before7 + after7) / 6
echo "input_fc = $&q"
.endc
}
    return $body
}

# Integrator 1 with clkgen, the level shifters, its extracted array and sampler2 as load, as
# in int1_settle but shorter: code 0 with the input at -0.8 FS for three half-periods, then
# code 6, then phase 1 held. The residue is read where a normal phase 1
# ends (P1E falling), measured from the same run's previous phase 1. The code changes two
# gaps ahead, so the held transfer carries -0.8 FS of input and a full DAC on both halves.
proc model_params::settle_deck {} {
    variable root
    return [string map [list @ROOT@ $root] {
.include @ROOT@/spice/integrator1.spice
.csparam vsup={vdd}
.csparam vsuph={vddh}
.param vcmo_start={0.54 * vdd} vbn_start=0.5 vcmx_start={0.25 * vdd}

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vrp vrp_src 0 0.9
rrp vrp_src vrefp 20
crp vrefp 0 100p
vrn vrn_src 0 0.3
rrn vrn_src vrefn 20
crn vrefn 0 100p
vcm vcm_src 0 0.6
rcm vcm_src vcmi 20
ccm vcmi 0 100p
xbias vdd 0 vbp vbpc vbnc vbn vcmx vcmo bias

vinp inp_src 0 0.36
vinn inn_src 0 0.84
rinp inp_src inp 1k
rinn inn_src inn 1k

vclk clk_src 0 pulse({vdd} 0 23.5n 0.2n 0.2n 24.8n 50n 2)
rclk clk_src clk 50
xclk clk p1e p2e p1 p2 cmpck ckr vdd 0 clkgen
xls1 p1 p1h p1hb vdd vddh 0 levelshift
xls2 p2 p2h p2hb vdd vddh 0 levelshift
xlsts 0 tsh tshb vdd vddh 0 levelshift

vd d_src 0 pulse(0 {vdd} 75.5n 0.2n 0.2n 1u 2u 1)
rd0 d_src d0 50
rd1 d_src d1 50
rd2 d_src d2 50
rd3 d_src d3 50
rd4 d_src d4 50
rd5 d_src d5 50

xint1 inp inn vcmi x1p x1n vrefp vrefn vcmx vcmo vbp vbpc vbnc vbn
+ d0 d1 d2 d3 d4 d5 p1 p2 p1e p2e p1h p2h tsh tshb 0 0 vdd 0 integrator1
xload x1p x1n vcmx vcmx vcmx p1h p2h p1e p2e 0 sampler2

* sampler2's transferring set floats, as in int1_settle
.option rshunt=1e12
.option klu
.ic v(x1p)={vcmo_start} v(x1n)={vcmo_start} v(xint1.cmc)={vbn_start}
.ic v(xint1.s1p)={vcmx_start} v(xint1.s1n)={vcmx_start}
.ic v(p1e)={vdd} v(p1)={vdd} v(p2e)=0 v(p2)=0
.ic v(p1h)={vddh} v(xls1.xb)=0 v(xls1.x)={vddh} v(p2h)=0 v(xls2.xb)={vddh} v(xls2.x)=0
.ic v(tsh)=0 v(xlsts.xb)={vddh} v(xlsts.x)=0
.save v(x1p) v(x1n) v(p1e) v(p1h) v(vcmo) v(vbn) v(vcmx)

.control
tran 0.25n 125n

let xd = v(x1p) - v(x1n)
let half = vsup / 2
let halfh = vsuph / 2
meas tran t_normal when v(p1h)=$&halfh rise=1 td=40n
meas tran t_end when v(p1e)=$&half fall=1 td=60n
meas tran t_edge when v(p1h)=$&halfh rise=1 td=90n
meas tran t_early when v(p1e)=$&half rise=1 td=90n
let t_gap = t_early - 0.2n
let t_sample = t_edge + t_end - t_normal
meas tran x_start find xd at=$&t_gap
meas tran x_sample find xd at=$&t_sample
meas tran x_final find xd at=124.9n
let residue = (x_sample - x_final) / (x_final - x_start)
let step_mv = 1000 * (x_final - x_start)
let phase_ns = 1e9 * (t_end - t_normal)
echo "step_mv = $&step_mv"
echo "phase_ns = $&phase_ns"
echo "settle_residue = $&residue"
.endc
}]
}

# OTA2 with its CMFB in integrator 2's feedback drives the ladder and all six comparators at
# clkgen's strobe. Sampler2 and the DAC are left out; a drive through the transfer's 750 fF
# on each summing node moves OUT2 instead. The drive is a servo: after each strobe the
# control script reads the comparator under test and OUT2 just before the strobe, and moves
# OUT2 by 12 mV towards the threshold, or to the middle of the bracket once the decision has
# flipped, until the bracket is narrower than 8 mV, 8 % of the 100 mV step (about three
# strobes a comparator, 20 to 25 half-periods against the quantizer bench's 52). The
# thresholds then come from OUT2 before each strobe and the decisions, as in the quantizer
# bench.
proc model_params::threshold_deck {} {
    variable root
    variable design_mv
    set first [expr {[lindex $design_mv 0] / 1000.0}]
    set body [string map [list @ROOT@ $root @START@ [expr {$first / 2}]] {
.include @ROOT@/spice/quantizer.spice
.param tclk=50n
.csparam vsup={vdd}

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vrp vrp_src 0 0.9
rrp vrp_src vrefp 20
crp vrefp 0 100p
vrn vrn_src 0 0.3
rrn vrn_src vrefn 20
crn vrefn 0 100p

* clock as in mod_dc, with 0.2 ns edges and no breakpoints
bclk clk_src 0 v = {vdd / 2} * (1 + tanh(100 * sin(2 * pi * (time - 12.5n) / tclk)))
rclk clk_src clk 50
xclk clk p1e p2e p1 p2 cmpck ckr vdd 0 clkgen
xls1 p1 p1h p1hb vdd vddh 0 levelshift
xls2 p2 p2h p2hb vdd vddh 0 levelshift
xbias vdd 0 vbp vbpc vbnc vbn vcmx vcmo bias

* OTA2 and its CMFB with Cint2 (300 fF), the transfer's 750 fF on each summing node and
* the output wiring
xota s2p s2n out2p out2n cmc vbp vbpc vbnc vdd 0 ota
xcmfb out2p out2n cmc vmid vbn p1h p2h vdd 0 cmfb
xcintp out2p s2n cap_cmim w=14.1e-6 l=14.1e-6 m=1
xcintn out2n s2p cap_cmim w=14.1e-6 l=14.1e-6 m=1
xcinp drvp s2p cap_cmim w=22.3e-6 l=22.3e-6 m=1
xcinn drvn s2n cap_cmim w=22.3e-6 l=22.3e-6 m=1
xcwp out2p 0 cparasitic C=30f
xcwn out2n 0 cparasitic C=30f

* OUT2 moves by about 2.5 times the drive
vdrive drive_src 0 dc 0
rdrive drive_src drvd 1k
cdrive drvd 0 1p
bdrvp drvp 0 v = 0.6 + v(drvd) / 2
bdrvn drvn 0 v = 0.6 - v(drvd) / 2

* code held at zero (three units up)
vfen fen_src 0 {vdd}
rfen fen_src fen 50
vfhi fhi_src 0 {vdd}
rfhi fhi_src fhi 50
xquant out2p out2n vrefp vrefn cmpck ckr fen fen fen fen fen fen 0 0 0 fhi fhi fhi
+ d0 d1 d2 d3 d4 d5 q10 q11 q12 q13 q14 q15 q20 q21 q22 q23 q24 q25 vmid vdd 0 quantizer

* code inputs of both DAC arrays, and the control block's inputs
cd0 d0 0 40f
cd1 d1 0 40f
cd2 d2 0 40f
cd3 d3 0 40f
cd4 d4 0 40f
cd5 d5 0 40f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cq14 q14 0 5f
cq15 q15 0 5f
cq20 q20 0 5f
cq21 q21 0 5f
cq22 q22 0 5f
cq23 q23 0 5f
cq24 q24 0 5f
cq25 q25 0 5f

* the summing nodes have no DC path of their own
.option rshunt=1e12
* trapezoidal rule as in the whole-modulator benches: a third fewer Newton iterations than gear
.option klu reltol=1e-3 method=trap
* CMC starts at the bias cell's VBN, near where the CMFB settles, because OUT2's common mode
* heals by only about 5 % a half-period and each millivolt it sits off VMID moves the outer
* thresholds by up to two (quantizer bench). VBN comes from a short transient's first point,
* because a plain operating point of this deck failed at slow in one mismatch sample.
.param vbn_start=0.45
.ic v(out2p)={0.6 + @START@} v(out2n)={0.6 - @START@}
.ic v(s2p)={0.25 * vdd} v(s2n)={0.25 * vdd} v(cmc)={vbn_start}

.save v(out2p) v(out2n) v(cmpck) v(vmid) v(vbn)
.save v(xquant.xcomp0.q) v(xquant.xcomp1.q) v(xquant.xcomp2.q)
.save v(xquant.xcomp3.q) v(xquant.xcomp4.q) v(xquant.xcomp5.q)

.control
tran 0.05n 0.5n
let level = v(vbn)[0]
alterparam vbn_start = $&level
reset
}]

    # Strobe n falls about 0.8 ns after the CLK edge at 12.5 + 25 n ns; its decision is read
    # 6 ns later. Each comparator takes strobes until its bracket is narrower than 8 mV, at most
    # max_tries; the transient's stop time only bounds the whole servo, which ends earlier.
    variable max_tries
    variable step_mv
    set step [expr {$step_mv / 1000.0}]
    set strobes_max [expr {1 + $max_tries * [llength $design_mv]}]
    set stop_ns [expr {18.5 + 25 * $strobes_max}]
    append body "stop when time > 18.5n\ntran 0.25n ${stop_ns}n\n"
    append body "let half = vsup / 2\nlet vstart = 0.1 * vsup\nlet drive = 0\nlet strobe = 1\n"
    for {set comparator 0} {$comparator < 6} {incr comparator} {
        set target [expr {[lindex $design_mv $comparator] / 1000.0}]
        append body [string map [list @K@ $comparator @TARGET@ $target @MAX@ $max_tries @STEP@ $step @STEP_MV@ $step_mv] {
* comparator @K@: from its design threshold in @STEP_MV@ mV steps until its decision flips, then halving
let lo = -1
let hi = 1
let tries = 0
let going = 1
while going > 0
  delete all
  meas tran ts when v(cmpck)=$&vstart rise=$&strobe
  let tbefore = ts - 0.1n
  meas tran vpb find v(out2p) at=$&tbefore
  meas tran vnb find v(out2n) at=$&tbefore
  let out = vpb - vnb
  let next = @TARGET@
  if tries > 0
    let q = v(xquant.xcomp@K@.q)[length(time) - 1]
    if q > half
      if out < hi
        let hi = out
      end
      let next = out - @STEP@
    else
      if out > lo
        let lo = out
      end
      let next = out + @STEP@
    end
    if lo > -1
      if hi < 1
        let next = (lo + hi) / 2
        if hi - lo < 0.008
          let going = 0
        end
      end
    end
  end
  if tries >= @MAX@
    let going = 0
  end
  if going > 0
    let drive = drive + (next - out) / 2.5
    alter vdrive dc = $&drive
    let tstop = 18.5e-9 + 25e-9 * strobe
    stop when time > $&tstop
    resume
    let strobe = strobe + 1
    let tries = tries + 1
  end
end
}]
    }

    append body {
* on to 1 ns past the last stop, so that the last decision can be read 5 ns after its strobe
delete all
let tstop = 19.5e-9 + 25e-9 * (strobe - 1)
stop when time > $&tstop
resume
delete all

* OUT2 just before each strobe, and each comparator's decision 5 ns after it
let n = strobe
let i = 0
while i < n
  let k = i + 1
  meas tran ts when v(cmpck)=$&vstart rise=$&k
  let tbefore = ts - 0.1n
  let tdecide = ts + 5n
  meas tran vpb find v(out2p) at=$&tbefore
  meas tran vnb find v(out2n) at=$&tbefore
  let out_mv = 1000 * (vpb - vnb)
  meas tran q0 find v(xquant.xcomp0.q) at=$&tdecide
  meas tran q1 find v(xquant.xcomp1.q) at=$&tdecide
  meas tran q2 find v(xquant.xcomp2.q) at=$&tdecide
  meas tran q3 find v(xquant.xcomp3.q) at=$&tdecide
  meas tran q4 find v(xquant.xcomp4.q) at=$&tdecide
  meas tran q5 find v(xquant.xcomp5.q) at=$&tdecide
  let d0 = q0 gt half
  let d1 = q1 gt half
  let d2 = q2 gt half
  let d3 = q3 gt half
  let d4 = q4 gt half
  let d5 = q5 gt half
  echo "strobe $&i $&out_mv $&d0 $&d1 $&d2 $&d3 $&d4 $&d5"
  let i = i + 1
end
echo "strobe_count = $&n"
.endc
}
    return $body
}

# Threshold of each comparator in mV from the strobes (OUT2 in mV and six decisions, the first
# strobe skipped): the middle of the gap between the highest OUT2 read as 0 and the lowest read
# as 1, or, where the two overlap, the middle of the overlap. A comparator that read only one
# value, or whose gap is wider than widest (a servo step and its landing error), was not
# located, so the run fails rather than put a bound in the model. Returns the thresholds and the width of each bracket.
proc model_params::thresholds {rows design widest} {
    variable max_tries
    variable step_mv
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
            error "comparator $comparator: read $side at every strobe, so its threshold lies beyond the servo's reach of [expr {$step_mv * ($max_tries - 1)}] mV"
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
    variable design_mv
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
    write_deck $folder ota "model: OTA1 and OTA2 summing-node error against output (DC)" [ota_deck]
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
    write_deck $folder dac "model: charge of each unit of integrator 1's array" [dac_deck]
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
    write_deck $folder noise "model: OTA1 output noise in integrator 1's transfer (.noise)" [noise_deck]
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
    write_deck $folder settle "model: integrator 1's residue at the sampling edge" [settle_deck]
    set figures [run_deck $folder settle]
    require $figures settle {settle_residue step_mv phase_ns}
    dict set params settle_residue [dict get $figures settle_residue]

    # effective thresholds
    write_deck $folder threshold "model: effective thresholds of the six comparators" [threshold_deck]
    require [run_deck $folder threshold] threshold {strobe_count}
    lassign [thresholds [read_strobes [file join $folder threshold.log]] $design_mv 15.0] thresholds widths
    foreach threshold $thresholds width $widths design $design_mv index {0 1 2 3 4 5} {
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
