#!/usr/bin/env tclsh
# Offset trim bench on transistors

set root [pwd]
fconfigure stdout -buffering line
source [file join $root scripts measure.tcl]
source [file join $root scripts deck.tcl]
source [file join $root scripts trim_search.tcl]
source [file join $root scripts netlist.tcl]

# Wait 24 clocks after the supply ramp, at every power-up. The output common
# mode comes down from VDDA and the summing nodes' common mode recovers over
# about 20 clocks, and the drawn integrator turns that movement into up to
# 3 mV of offset.
set warmup 24
set steps 4
set clocks_per_code [expr {$steps + 1}]

# Send commands and wait for ngspice to finish them

# Reads up to the ready marker even after an error, so the session stays in
# step for a retry.
proc ngspice {args} {
    global session
    foreach command $args { puts $session $command }
    puts $session "echo @@ready@@"
    flush $session
    set text ""
    set failure ""
    while {[gets $session line] >= 0} {
        if {[string match "*@@ready@@*" $line] && ![string match "*echo*" $line]} {
            if {$failure ne ""} { error "ngspice: $failure" }
            return $text
        }
        append text $line \n
        if {$failure eq "" && [regexp {^\s*(Error|ERROR)\M|[Tt]imestep too small|simulation\(s\) aborted} $line]} {
            set failure [string trim $line]
        }
    }
    error "ngspice: the session ended early"
}

# Set the trim pins to a code

# Each pin is a copy of the VDDD source, so a set bit follows the supply ramp
# of a new power-up as a tester's driver would.
proc code_commands {code} {
    set commands {}
    foreach name {etrim0 etrim1 etrim2 etrim3 etrim4 etrim5} bit [trim::bits $code] {
        lappend commands "alter $name gain = $bit"
    }
    return $commands
}

# Offset in mV from the held outputs of some clocks
proc offset_over {first count label} {
    global folder
    set data [file join $folder trim.dat]
    ngspice "wrdata $data v(outp) v(outn)"
    set columns [measure::read_wrdata $data]
    set times [measure::column $columns time]
    set instants [deck::hold_instants $first [expr {$count + 1}]]
    set outputs {}
    foreach p [measure::sample $times [measure::column $columns v(outp)] $instants] \
            n [measure::sample $times [measure::column $columns v(outn)] $instants] {
        lappend outputs [expr {$p - $n}]
    }
    set dac {}
    for {set k $first} {$k < $first + $count} {incr k} { lappend dac [expr {$k % 2 ? -1 : 1}] }
    lassign [measure::offset_drift $outputs $dac 1.0] offset gain
    set millivolts [expr {$offset * 1000}]
    puts "trim: $label offset [format %.3f $millivolts] mV, integrator gain [format %.4f $gain]"
    return $millivolts
}

# CPU seconds of the ngspice session so far
proc session_cpu {} {
    global session
    if {[catch {
        set handle [open /proc/[lindex [pid $session] 0]/stat]
        set fields [split [read $handle]]
        close $handle
        set seconds [expr {double([lindex $fields 13] + [lindex $fields 14]) / [exec getconf CLK_TCK]}]
    }]} { return "" }
    return $seconds
}

# CPU seconds of the finished child processes, such as the tester
proc children_cpu {} {
    set handle [open /proc/self/stat]
    set fields [split [read $handle]]
    close $handle
    return [expr {double([lindex $fields 15] + [lindex $fields 16]) / [exec getconf CLK_TCK]}]
}

# Run on to the end of a clock
proc run_to {clock command} {
    set stop [expr {$deck::first_edge + ($clock + 0.25) * $deck::period}]
    ngspice "delete all" "stop when time = $stop" $command
}

# Offset at a code, continuing the running transient

# The code changes in PH1, while integrator 1 holds, so the PH2 of the same
# clock is the first step with the new code.
proc offset_at {code} {
    global next steps clocks_per_code
    set first $next
    ngspice {*}[code_commands $code]
    run_to [expr {$next + $clocks_per_code}] resume
    set next [expr {$next + $clocks_per_code}]
    return [offset_over $first $steps "code $code"]
}

# Power up again through the supply ramp at a tight tolerance
proc power_up {ramp args} {
    global tolerance
    ngspice reset "option reltol=$ramp" {*}$args "delete all" "stop when time = 2e-6" run "option reltol=$tolerance"
}

# Offset at a code and temperature, from a new power-up

# A power-up that stalls is run again with a tighter tolerance on the ramp.
proc offset_from_start {code temperature} {
    global warmup steps clocks_per_code
    foreach ramp {1e-4 2e-5} {
        if {[catch {
            power_up $ramp "option temp=$temperature" {*}[code_commands $code]
            run_to [expr {$warmup + $clocks_per_code}] resume
        } failure]} {
            if {![string match "*imestep too small*" $failure]} { error $failure }
            puts "trim: the power-up at $temperature C stalled at reltol $ramp ($failure)"
            continue
        }
        return [offset_over $warmup $steps "code $code at $temperature C"]
    }
    error "every power-up at $temperature C stalled (timestep too small)"
}

if {[catch {
    set folder [deck::env SIGNOFF_DIR]
    set header [deck::env SIGNOFF_HEADER]
    set netlist [deck::env SIGNOFF_NETLIST]
    deck::env SIGNOFF_VDDD
    set period $deck::period
    set stop [deck::stop_time 200]
    set y_delay [expr {$deck::first_edge + $period / 4}]
    set seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : 0}]
    puts "trim: integrator 1 with its input shorted, sample $seed at $env(SIGNOFF_CORNER)"

    # The drift takes two more power-ups, about half of a sample's CPU, so it
    # is measured only where KOWSIG_TRIM_DRIFT is 1, as make trim sets it.
    # CI leaves it out for its run time, and signoff/pending says so.
    set with_drift [expr {[info exists env(KOWSIG_TRIM_DRIFT)] && $env(KOWSIG_TRIM_DRIFT) eq "1"}]

    # merge the extracted fingers, one mismatch draw a device as on the schematic
    # The kit scales each threshold and mobility draw with the device area,
    # so the merged instance takes the spread of the schematic's device.
    set merged [file join $folder cells_merged.sp]
    lassign [netlist::merged_copy $header $netlist $merged one_draw] before after
    puts "trim: $before MOS instances merged into $after"

    # write the deck
    set text "* trim search\n.include \"$header\"\n.include \"$merged\"\n"
    append text [deck::sources]
    append text "
* input shorted through 500 ohm a side at 0.5 V
vshort short 0 pwl(0 0 1u 0.5)
rinp short inp 500
rinn short inn 500

* DAC level alternating each clock, changed in PH1
vy y_source 0 pulse(0 {vdd} $y_delay 1n 1n [expr {$period - 1e-9}] [expr {2 * $period}])
ry y_source y 50
vyb yb_source 0 pulse({vdd} 0 $y_delay 1n 1n [expr {$period - 1e-9}] [expr {2 * $period}])
ryb yb_source yb 50

* logic pins through 50 ohm
vlow low 0 0
rtest low test_en 50
rsta low stim_a 50
rstb low stim_b 50
etrim0 trim0_source 0 digital 0 0
rtrim0 trim0_source trim0 50
etrim1 trim1_source 0 digital 0 0
rtrim1 trim1_source trim1 50
etrim2 trim2_source 0 digital 0 0
rtrim2 trim2_source trim2 50
etrim3 trim3_source 0 digital 0 0
rtrim3 trim3_source trim3 50
etrim4 trim4_source 0 digital 0 0
rtrim4 trim4_source trim4 50
etrim5 trim5_source 0 digital 0 0
rtrim5 trim5_source trim5 50

* blocks as the top level joins them
xclock vdda 0 vddd clk ph1 ph1b ph1e ph2 ph2b ph2e strobe clockgen
xbias vdda 0 ib1 ib2 vcmo bias
xup_test vdda vddd 0 test_en test testb levelup
xup_sta vdda vddd 0 stim_a sta stab levelup
xup_stb vdda vddd 0 stim_b stb stbb levelup
xup_trim0 vdda vddd 0 trim0 tr0 tr0b levelup
xup_trim1 vdda vddd 0 trim1 tr1 tr1b levelup
xup_trim2 vdda vddd 0 trim2 tr2 tr2b levelup
xup_trim3 vdda vddd 0 trim3 tr3 tr3b levelup
xup_trim4 vdda vddd 0 trim4 tr4 tr4b levelup
xup_trim5 vdda vddd 0 trim5 tr5 tr5b levelup
xinteg1 vdda 0 inp inn vref vreft vcmi vcmo ib1 ph1 ph1b ph1e ph2 ph2b ph2e
+ y yb test sta stb tr0 tr1 tr2 tr3 tr4 tr5 outp outn integ1

* integrator 2 as the load
xinteg2 vdda 0 outp outn vref vcmi vcmo ib2 ph1 ph1b ph1e ph2 ph2b ph2e
+ y yb out2p out2n integ2

.save v(outp) v(outn)
.tran 10n $stop uic
.end
"
    set deck [file join $folder trim.sp]
    deck::write $deck $text

    # open one session, so the sample's mismatch holds for every code
    set session [open "|ngspice -p $deck 2>@1" r+]
    fconfigure $session -buffering line
    ngspice "set wr_singlescale" "set wr_vecnames" "option numdgt=9"

    # power up once, then search with the running transient
    # A run that stalls with "timestep too small" is done again from the start
    # with tighter tolerances on the clocks and on the supply ramp, because
    # some samples stall in the ramp itself at reltol 1e-4.
    # KLU saves about a fifth of the time on the extracted integrator, and
    # the retry takes the sparse solver, which has run every record.
    set done 0
    foreach {tolerance ramp solver} {5e-4 1e-4 klu 2e-4 2e-5 sparse} {
        if {[catch {
            power_up $ramp "option $solver"
            set next $warmup
            run_to $warmup resume

            # measure the ends and the middle of the range
            set seen [dict create]
            foreach code {0 31 -31} { dict set seen $code [offset_at $code] }
            set zero [dict get $seen 0]
            set reach_up [expr {[dict get $seen 31] - $zero}]
            set reach_down [expr {$zero - [dict get $seen -31]}]

            # run the tester on the model with this sample's offset and steps
            set step_up [expr {$reach_up / 31}]
            set step_down [expr {$reach_down / 31}]
            puts "trim: tester on the model, offset [format %.4f $zero] mV, steps [format %.4f $step_up] mV up and [format %.4f $step_down] mV down"
            set before [children_cpu]
            lassign [trim::tester [file join $folder tester] $zero $step_up $step_down $seed] chosen model_seen
            set used [expr {[children_cpu] - $before}]
            puts "trim: tester chose code $chosen, [format %.4f [dict get $model_seen $chosen]] mV on the model, [format %.1f $used] s of CPU"

            # measure the tester's code and its neighbours on transistors, and
            # fail when the code nearest zero there is more than one code away
            lassign [trim::confirm offset_at $chosen $seen] found seen
            set residual [expr {abs([dict get $seen $chosen])}]
            set zero_after [offset_at 0]
        } failure]} {
            if {![string match "*imestep too small*" $failure]} { error $failure }
            puts "trim: the transient stalled at reltol $tolerance, ramp at $ramp, $solver solver ($failure)"
            puts "trim: starting again with reltol [expr {$tolerance == 5e-4 ? {2e-4, ramp at 2e-5, sparse solver} : {none left}}]"
            continue
        }
        set done 1
        break
    }
    if {!$done} { error "every tolerance stalled" }

    # check that code 0 held through the search
    set change [trim::check_settled $zero $zero_after 0.125]
    puts "trim: code 0 moved by [format %.3f $change] mV over the search"

    puts "trim: tester code $chosen, nearest zero on transistors code $found"

    # drift at the tester's code, each temperature from its own power-up
    # Drift is a stretch figure. A power-up that stalls at both ramp
    # tolerances leaves it unmeasured and says so, rather than voiding the
    # binding trim figures.
    set values [list [dict get $seen $chosen]]
    set drift ""
    if {!$with_drift} {
        puts "trim: drift not measured: KOWSIG_TRIM_DRIFT is not 1 (make trim sets it; CI leaves the drift out)"
    } elseif {[catch {
        foreach temperature {-40 105} { lappend values [offset_from_start $chosen $temperature] }
        set drift [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    } failure]} {
        if {![string match "*imestep too small*" $failure]} { error $failure }
        puts "trim: drift not measured, a power-up away from 27 C stalled (time step too small)"
    }

    set cpu [session_cpu]
    if {$cpu ne ""} { puts "trim: ngspice used [format %.0f $cpu] s of CPU" }
    catch {ngspice quit}
    catch {close $session}
    puts "trim: untrimmed offset [format %.3f $zero] mV, tester code $chosen, [dict size $seen] codes measured on transistors"
    puts "reach_up_mv = [format %.4f $reach_up]"
    puts "reach_down_mv = [format %.4f $reach_down]"
    puts "residual_mv = [format %.4f $residual]"
    if {$drift ne ""} { puts "drift_mv = [format %.4f $drift]" }
} message]} {
    puts stderr "trim: $message"
    exit 1
}
