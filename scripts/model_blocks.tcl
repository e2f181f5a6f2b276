# Block runs that set the model's parameters

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] netlist.tcl]

namespace eval blocks {
    # DAC bits of the step ramp: one warm-up clock from -0.5 V, then
    # integrator 1 walks to -1.5 V, up to +1.5 V and back to +1 V
    variable pattern {1 1 -1 -1 -1 -1 -1 -1 1}
    variable first 1
}

# Read a whole file
proc blocks::slurp {path} {
    if {![file readable $path]} { error "blocks: cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# PWL points of a bit pattern, changed in the middle of each PH1
proc blocks::pwl {bits high} {
    set points [list 0 [expr {[lindex $bits 0] > 0 ? $high : 0}]]
    set previous [lindex $bits 0]
    set k 0
    foreach bit $bits {
        if {$bit != $previous} {
            set at [expr {$deck::first_edge + ($k + 0.25) * $deck::period}]
            lappend points [format %.4e $at] [expr {$previous > 0 ? $high : 0}] [format %.4e [expr {$at + 1e-9}]] [expr {$bit > 0 ? $high : 0}]
        }
        set previous $bit
        incr k
    }
    return [join $points " "]
}

# Write and run the step deck, and return its columns
proc blocks::step_run {root folder header merged vdd} {
    variable pattern
    set clocks [llength $pattern]
    set inverse {}
    foreach bit $pattern { lappend inverse [expr {-$bit}] }
    set data [file join $folder step.dat]
    set text [slurp [file join $root bench model_step.sp]]
    set lines [split $text \n]
    set text "[lindex $lines 0]\n.include \"$header\"\n.include \"$merged\"\n[join [lrange $lines 1 end] \n]"
    set text [string map [list @YPWL@ [pwl $pattern $vdd] @YBPWL@ [pwl $inverse $vdd] \
        @STOP@ [deck::stop_time $clocks] @DATA@ $data @PROGRESS@ [deck::progress_stops $clocks 3]] $text]
    set deck [file join $folder step.sp]
    set log [file join $folder step.log]
    # Try the operating point alone under KLU first. It failed at ff_hot and
    # left both outputs at VDDA for two clocks, while the sparse solver found
    # it, and the sparse solver doubled the transient's time at ss_cold.
    set started [clock milliseconds]
    set probe [file join $folder step_op.sp]
    set control [string first ".control" $text]
    deck::write $probe "[string range $text 0 [expr {$control - 1}]].control\noption klu\nop\n.endc\n.end\n"
    set probed [deck::run_batch $probe [file join $folder step_op.log]]
    set solver klu
    if {[string match "*Transient op started*" $probed] || [string match "*source stepping failed*" $probed]} { set solver sparse }
    puts "step: operating point under KLU [expr {$solver eq "klu" ? "found" : "failed"}], transient with $solver"
    deck::write $deck [string map [list @SOLVER@ $solver] $text]
    if {[catch {deck::run_batch $deck $log step} failure]} {
        if {![string match "*imestep too small*" $failure]} { error $failure }
        set solver [expr {$solver eq "klu" ? "sparse" : "klu"}]
        puts "step: the transient stalled, running again with $solver"
        file rename -force $log [file join $folder step_first.log]
        deck::write $deck [string map [list @SOLVER@ $solver] $text]
        deck::run_batch $deck $log step
    }
    set operating [slurp $log]
    if {[string match "*Transient op started*" $operating]} {
        error "blocks: the step deck's operating point failed and fell back to a transient one; see $log"
    }
    puts "step: ngspice took [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    return [measure::read_wrdata $data]
}

# Differential samples of two columns at some instants
proc blocks::difference {columns plus minus instants} {
    set times [measure::column $columns time]
    set result {}
    foreach p [measure::sample $times [measure::column $columns $plus] $instants] \
            n [measure::sample $times [measure::column $columns $minus] $instants] {
        lappend result [expr {$p - $n}]
    }
    return $result
}

# Least squares of y on the columns of x, by normal equations
proc blocks::least_squares {rows targets} {
    set size [llength [lindex $rows 0]]
    for {set i 0} {$i < $size} {incr i} {
        set vector($i) 0.0
        for {set j 0} {$j < $size} {incr j} { set matrix($i,$j) 0.0 }
    }
    foreach row $rows target $targets {
        for {set i 0} {$i < $size} {incr i} {
            set vector($i) [expr {$vector($i) + [lindex $row $i] * $target}]
            for {set j 0} {$j < $size} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }

    # solve by Gaussian elimination with partial pivoting
    for {set c 0} {$c < $size} {incr c} {
        set best $c
        for {set r [expr {$c + 1}]} {$r < $size} {incr r} {
            if {abs($matrix($r,$c)) > abs($matrix($best,$c))} { set best $r }
        }
        if {abs($matrix($best,$c)) < 1e-30} { error "blocks: the fit is singular" }
        for {set j 0} {$j < $size} {incr j} {
            set swap $matrix($c,$j); set matrix($c,$j) $matrix($best,$j); set matrix($best,$j) $swap
        }
        set swap $vector($c); set vector($c) $vector($best); set vector($best) $swap
        for {set r [expr {$c + 1}]} {$r < $size} {incr r} {
            set factor [expr {$matrix($r,$c) / $matrix($c,$c)}]
            for {set j $c} {$j < $size} {incr j} { set matrix($r,$j) [expr {$matrix($r,$j) - $factor * $matrix($c,$j)}] }
            set vector($r) [expr {$vector($r) - $factor * $vector($c)}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set r [expr {$size - 1}]} {$r >= 0} {incr r -1} {
        set sum $vector($r)
        for {set j [expr {$r + 1}]} {$j < $size} {incr j} { set sum [expr {$sum - $matrix($r,$j) * [lindex $solution $j]}] }
        lset solution $r [expr {$sum / $matrix($r,$r)}]
    }
    return $solution
}

# OTA gain curve from the ends of the integrating phases

# At the end of each PH2 the summing nodes sit at c - V/A(V), where c is the
# OTA's own offset and V the differential output. A linear fit of the
# summing-node voltage on V, V*s^2 and V*s^4, with s the swing a side, gives
# 1/A as an even polynomial in s, which is read at 0, 0.4 and 0.8 V a side.
# This is the large-signal gain that the model's charge equation takes.
proc blocks::gain_curve {outputs sums label} {
    set rows {}
    set lowest 0.0
    set highest 0.0
    set kept {}
    foreach v $outputs sum $sums {
        if {abs($v) > 1.7} continue
        set side [expr {abs($v) / 2}]
        lappend rows [list 1.0 $v [expr {$v * $side ** 2}] [expr {$v * $side ** 4}]]
        lappend kept $sum
        set lowest [expr {min($lowest, $v)}]
        set highest [expr {max($highest, $v)}]
    }
    if {[llength $rows] < 5 || $lowest > -0.8 || $highest < 0.8} {
        error "blocks: $label gain curve has [llength $rows] points from $lowest to $highest V, too few or too narrow"
    }
    lassign [least_squares $rows $kept] offset slope bend flex
    set result {}
    foreach side {0 0.4 0.8} {
        set inverse [expr {-($slope + $bend * $side ** 2 + $flex * $side ** 4)}]
        if {$inverse <= 0} { error "blocks: $label summing nodes move with the output (1/A = $inverse at $side V a side)" }
        lappend result [expr {-20 * log10($inverse)}]
    }
    return $result
}

# Settling of each integrating phase: slew rate and tail time constant

# Each PH2 is taken from the middle of the clock to the end of the phase. The
# slew rate is the steepest slope of the differential output, which includes
# the feedthrough at the start of PH2, so it is an upper bound. The time
# constant comes from the tail between 10 % and 1 % of the step, on the
# simulator's own time points. The medians are returned.
proc blocks::settling {columns first count} {
    set times [measure::column $columns time]
    set vod {}
    foreach p [measure::column $columns v(outp)] n [measure::column $columns v(outn)] { lappend vod [expr {$p - $n}] }
    set slews {}
    set taus {}
    for {set k $first} {$k < $first + $count} {incr k} {
        set from [expr {$deck::first_edge + ($k + 0.5) * $deck::period}]
        set to [expr {$deck::first_edge + ($k + 0.98) * $deck::period}]
        set window {}
        foreach t $times v $vod { if {$t >= $from && $t <= $to} { lappend window $t $v } }
        if {[llength $window] < 16} continue
        set start [lindex $window 1]
        set final [lindex $window end]
        set step [expr {$final - $start}]
        if {abs($step) < 0.2} continue
        set steepest 0.0
        set t10 ""
        set t1 ""
        foreach {t0 v0} [lrange $window 0 end-2] {t1x v1} [lrange $window 2 end] {
            if {$t1x > $t0} { set steepest [expr {max($steepest, abs($v1 - $v0) / ($t1x - $t0))}] }
        }
        foreach {t v} $window {
            set left [expr {abs($final - $v) / abs($step)}]
            if {$left > 0.1} { set t10 ""; set t1 "" }
            if {$left <= 0.1 && $t10 eq ""} { set t10 $t }
            if {$left <= 0.01 && $t1 eq ""} { set t1 $t }
        }
        if {$t10 eq "" || $t1 eq "" || $t1 <= $t10} continue
        lappend slews [expr {$steepest * 1e-6}]
        lappend taus [expr {($t1 - $t10) / log(10) * 1e9}]
    }
    if {[llength $taus] < 3} { error "blocks: settling read on [llength $taus] phases only" }
    return [list [median $slews] [median $taus]]
}

proc blocks::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count % 2} { return [lindex $sorted [expr {$count / 2}]] }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

# Model parameters from the step deck

# Integrator 1's held outputs fit dV = g*(offset - y) - leak*V, which gives the
# integrator gain, the leak a clock and the input-referred offset. Integrator
# 2's fit dV2 = g2*V1 - d2*y + c2 gives its input and DAC coefficients. The
# OTA gain curves come from the summing nodes at the ends of PH2.
proc blocks::step_parameters {columns} {
    variable pattern
    variable first
    set clocks [llength $pattern]
    set count [expr {$clocks - $first}]
    set holds [deck::hold_instants $first [expr {$count}]]
    set ends [deck::instants [expr {$first - 1}] [expr {$count}] 0.98]
    set v1 [difference $columns v(outp) v(outn) $holds]
    set v2 [difference $columns v(out2p) v(out2n) $holds]
    set rows1 {}
    set rows2 {}
    set d1 {}
    set d2 {}
    for {set k 0} {$k < $count - 1} {incr k} {
        set y [lindex $pattern [expr {$first + $k}]]
        lappend rows1 [list [expr {-1.0 * $y}] [lindex $v1 $k] 1.0]
        lappend d1 [expr {[lindex $v1 [expr {$k + 1}]] - [lindex $v1 $k]}]
        lappend rows2 [list [lindex $v1 $k] [expr {-1.0 * $y}] 1.0]
        lappend d2 [expr {[lindex $v2 [expr {$k + 1}]] - [lindex $v2 $k]}]
    }
    lassign [least_squares $rows1 $d1] gain1 minus_leak constant1
    lassign [least_squares $rows2 $d2] gain2 dac2 constant2
    set parameters [dict create]
    dict set parameters integ1_gain $gain1
    dict set parameters integ1_leak [expr {-$minus_leak}]
    dict set parameters offset_mv [expr {$constant1 / $gain1 * 1e3}]
    dict set parameters integ2_gain $gain2
    dict set parameters integ2_dac_gain $dac2

    set out1 [difference $columns v(outp) v(outn) $ends]
    set sum1 [difference $columns v(xdut.sump) v(xdut.sumn) $ends]
    lassign [gain_curve $out1 $sum1 "OTA1"] g0 g04 g08
    dict set parameters ota1_gain_0_db $g0
    dict set parameters ota1_gain_04_db $g04
    dict set parameters ota1_gain_08_db $g08
    set out2 [difference $columns v(out2p) v(out2n) $ends]
    set sum2 [difference $columns v(xload.sump) v(xload.sumn) $ends]
    lassign [gain_curve $out2 $sum2 "OTA2"] g0 g04 g08
    dict set parameters ota2_gain_0_db $g0
    dict set parameters ota2_gain_04_db $g04
    dict set parameters ota2_gain_08_db $g08

    lassign [settling $columns $first [expr {$count - 1}]] slew tau
    dict set parameters integ1_slew_v_us $slew
    dict set parameters integ1_tau_ns $tau
    return $parameters
}

# Noise estimates a sample, input-referred and differential
#
# PH2 comes from .noise of integrator 1 held in PH2, tied at the step ramp's
# values at the end of its last PH2: the total output noise over 1 Hz to
# 1 GHz is sampled once a clock, and the output noise over 100 Hz to 10 kHz,
# mostly flicker, is spread white with the same power in band (times the
# oversampling ratio). The summing-node noise left on Cs at the end of PH2 is
# the part that the integrator keeps, and it reaches the output through
# 1/beta = 1 + Cs/Ci1, so the output noise is divided by 1 + a to refer it to
# the input (summing-node parasitics neglected). PH1 comes from .noise of
# integrator 1 held in PH1, tied at the step ramp's values at the end of its
# last PH1: the total noise across the sampling capacitors, which PH2 carries
# onto Ci1 one for one as input-referred voltage. Both totals are sampled
# values, so each is one sample a clock, white over the band.
proc blocks::noise_parameters {root folder header merged vdd gain columns} {
    variable pattern
    set last [expr {[llength $pattern] - 1}]
    # PH1: end of the last PH1 (0.45 of the clock); PH2: late in the last PH2
    set plates [sampling_nets $merged]
    lassign [dict get $plates lp] lp1 lp2
    lassign [dict get $plates ln] ln1 ln2
    set extra [list @LP1@ $lp1 @LP2@ $lp2 @RSP@ [dict get $plates rsp] @LN1@ $ln1 @LN2@ $ln2 @RSN@ [dict get $plates rsn]]
    set ph1_totals [noise_run $root $folder $header $merged [deck::hold_instants $last 1] $columns model_noise_ph1.sp noise_ph1 1 $extra]
    set ph2_totals [noise_run $root $folder $header $merged [deck::instants $last 1 0.98] $columns model_noise.sp noise 2]
    lassign $ph2_totals broadband inband
    set ph1 [lindex $ph1_totals 0]
    set ratio 128.0
    set ph2 [expr {sqrt($broadband ** 2 + $ratio * $inband ** 2) / (1 + $gain)}]
    set kelvin [expr {$::env(SIGNOFF_TEMP) + 273.15}]
    set ktc [expr {sqrt(2 * 1.380649e-23 * $kelvin / 1e-12)}]
    puts "noise: PH1 [format %.1f [expr {$ph1 * 1e6}]] uV across the sampling capacitors, against kT/C of [format %.1f [expr {$ktc * 1e6}]] uV for 1 pF a side"
    set total_inband [expr {sqrt(($ph1 ** 2 + $ph2 ** 2) / $ratio)}]
    return [dict create noise_ph1_uv [expr {$ph1 * 1e6}] noise_ph2_uv [expr {$ph2 * 1e6}] noise_inband_uv [expr {$total_inband * 1e6}]]
}

# Nets of the sampling capacitors in the extracted integrator 1, found by
# connectivity, since a layout fault's extraction names only the nets that
# the top cell labels: each side's two 0.5 pF halves (cap_cmim 18.2 um
# square) share their right plate, and that side's PH2 switch joins the
# right plate to the labelled summing node. Returns a dict of rsp, rsn and
# the left plates lp and ln, two each.
proc blocks::sampling_nets {path} {
    set text [slurp $path]
    if {![regexp -nocase {\n\.subckt integ1 .*?\n\.ends} $text body]} { error "blocks: no integ1 subcircuit in $path" }
    set caps {}
    set switches {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 3] eq "cap_cmim" && [lsearch -exact $words l=18.2u] >= 0 && [lsearch -exact $words w=18.2u] >= 0} {
            lappend caps [lrange $words 1 2]
        } elseif {[string match *_nmos [lindex $words 5]]} {
            lappend switches [list [lindex $words 1] [lindex $words 3]]
        }
    }
    if {[llength $caps] != 4} { error "blocks: [llength $caps] sampling-capacitor halves in $path, not 4" }
    set count [dict create]
    foreach pair $caps { foreach net $pair { dict incr count $net } }
    set result [dict create]
    dict for {net n} $count {
        if {$n == 1} { continue }
        if {$n != 2} { error "blocks: net $net joins $n sampling-capacitor halves in $path" }
        set side ""
        foreach pair $switches {
            if {[lsearch -exact $pair $net] < 0} { continue }
            set other [string tolower [lindex $pair [expr {1 - [lsearch -exact $pair $net]}]]]
            if {$other eq "sump"} { set side p } elseif {$other eq "sumn"} { set side n }
        }
        if {$side eq ""} { error "blocks: right plate $net meets no summing-node switch in $path" }
        if {[dict exists $result rs$side]} { error "blocks: two right plates on side $side in $path" }
        dict set result rs$side $net
        set lefts {}
        foreach pair $caps {
            set at [lsearch -exact $pair $net]
            if {$at >= 0} { lappend lefts [lindex $pair [expr {1 - $at}]] }
        }
        dict set result l$side $lefts
    }
    if {![dict exists $result rsp] || ![dict exists $result rsn]} { error "blocks: the sampling capacitors' right plates were not both found in $path" }
    return $result
}

# Write and run one noise deck tied at the step ramp's values at an instant,
# check the ties, and return its count of onoise_total values, each positive
proc blocks::noise_run {root folder header merged at columns source name count {extra {}}} {
    set values [dict create]
    foreach node {outp outn xdut.sump xdut.sumn xdut.cmfb} {
        dict set values $node [lindex [measure::sample [measure::column $columns time] [measure::column $columns v($node)] $at] 0]
    }
    set outp [dict get $values outp]
    set outn [dict get $values outn]
    set map [list @TIE_SP@ [expr {$outp - [dict get $values xdut.sump]}] @TIE_SN@ [expr {$outn - [dict get $values xdut.sumn]}] \
        @TIE_CM@ [expr {($outp + $outn) / 2 - [dict get $values xdut.cmfb]}] @OUTP@ $outp @OUTN@ $outn \
        @SUMP@ [dict get $values xdut.sump] @SUMN@ [dict get $values xdut.sumn] @CMFB@ [dict get $values xdut.cmfb] {*}$extra]
    set lines [split [slurp [file join $root bench $source]] \n]
    set text "[lindex $lines 0]\n.include \"$header\"\n.include \"$merged\"\n[join [lrange $lines 1 end] \n]"
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    deck::write $deck [string map $map $text]
    set started [clock milliseconds]
    set output [deck::run_batch $deck $log $name]
    puts "$name: ngspice took [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

    # check the ties against the ramp
    if {![regexp {tied sump (\S+) sumn (\S+) cmfb (\S+)} $output -> sump sumn cmfb]} { error "blocks: the noise deck $source printed no tied values; see $log" }
    foreach {node got} [list xdut.sump $sump xdut.sumn $sumn xdut.cmfb $cmfb] {
        set want [dict get $values $node]
        puts "$name: $node [format %.4f $got] V against [format %.4f $want] V in the ramp"
        if {abs($got - $want) > 0.01} { error "blocks: tied node $node ends [format %.1f [expr {($got - $want) * 1e3}]] mV off its ramp value in $source" }
    }

    # read the integrated output noises
    set found [regexp -all -inline {onoise_total\s*=\s*(\S+)} $output]
    if {[llength $found] != 2 * $count} { error "blocks: the noise deck $source printed [expr {[llength $found] / 2}] of its $count totals; see $log" }
    set totals {}
    foreach {- value} $found {
        if {![string is double -strict $value] || $value <= 0} { error "blocks: output noise '$value' is not a positive number; see $log" }
        lappend totals $value
    }
    return $totals
}

# Comparator offset from the servo deck, in mV with the model's sign: the
# model decides y = (v2 + offset) > 0. The deck steps the input 0.049 mV a
# clock against each decision, so the mean resolves the offset to within
# half a step; a span of more than three steps means the servo never locked.
proc blocks::comparator_offset {root folder header netlist} {
    set lines [split [slurp [file join $root bench model_comparator.sp]] \n]
    set text "[lindex $lines 0]\n.include \"$header\"\n.include \"$netlist\"\n[join [lrange $lines 1 end] \n]"
    set deck [file join $folder comparator.sp]
    set log [file join $folder comparator.log]
    deck::write $deck $text
    set started [clock milliseconds]
    set output [deck::run_batch $deck $log comparator]
    puts "comparator: ngspice took [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    if {![regexp {comparator_offset_mv = (\S+)} $output -> offset] || ![string is double -strict $offset]} {
        error "blocks: the comparator deck printed no offset; see $log"
    }
    if {![regexp {servo_span_mv = (\S+)} $output -> span] || ![string is double -strict $span]} {
        error "blocks: the comparator deck printed no servo span; see $log"
    }
    puts "comparator: offset [format %.4f $offset] mV, servo span [format %.3f $span] mV"
    if {$span > 0.15} { error "blocks: the comparator servo spans [format %.3f $span] mV, more than three 0.05 mV steps, so it never locked; see $log" }
    return $offset
}
