#!/usr/bin/env tclsh
# Whole-modulator conversion bench

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts deck.tcl]
source [file join $root scripts netlist.tcl]
source [file join $root scripts model_blocks.tcl]
source [file join $root scripts model_run.tcl]

set warmup 16
set record 256
set ratio 128
set clocks [expr {$warmup + $record}]

if {[catch {
    set folder [deck::env SIGNOFF_DIR]
    set header [deck::env SIGNOFF_HEADER]
    set netlist [deck::env SIGNOFF_NETLIST]
    set vin [deck::env SIGNOFF_VIN]
    if {![string is double -strict $vin] || abs($vin) > 1.0} { error "input $vin V is not a number within full scale" }
    set top [file join $root build wired kowsig.sp]
    if {![file readable $top]} { error "no $top: run make wired" }

    # merge the extracted fingers, since this record draws no mismatch
    set merged [file join $folder cells_merged.sp]
    lassign [netlist::merged_copy $header $netlist $merged] before after
    puts "modulator: $before MOS instances merged into $after"

    # write the deck
    puts "modulator: vin = $vin V, $clocks clocks at $env(SIGNOFF_CORNER)"
    set stop [deck::stop_time $clocks]
    set data [file join $folder modulator.dat]

    # Integrator 2 and the held bit are kept beside integrator 1, because the
    # model comparison starts its integrators from this record's state.
    set probes "v(bs) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) v(xdut.y) v(xdut.yb)"
    append probes " v(xdut.xcompare.latp) v(xdut.xcompare.latn) i(vsupply) i(vreference)"
    set text "* modulator at vin = $vin V\n.include \"$header\"\n.include \"$merged\"\n.include \"$top\"\n"
    append text [deck::sources]
    append text "
* input through 500 ohm a side, common mode 0.5 V
vinp input_p 0 [expr {0.5 + $vin / 2}]
rinp input_p inp 500
vinn input_n 0 [expr {0.5 - $vin / 2}]
rinn input_n inn 500

* test, stimulus and trim pins held low by their drivers
vlow low 0 0
rtest low test_en 50
rsta low stim_a 50
rstb low stim_b 50
rtrim0 low trim0 50
rtrim1 low trim1 50
rtrim2 low trim2 50
rtrim3 low trim3 50
rtrim4 low trim4 50
rtrim5 low trim5 50

xdut vdda 0 vddd inp inn vref vreft clk test_en stim_a stim_b trim0 trim1 trim2 trim3 trim4 trim5 bs kowsig
cbs bs 0 10f

.save $probes
.tran 10n $stop uic
.control
* power up at a tight tolerance, then relax it for the record
option reltol=1e-4
option @SOLVER@
stop when time = 2u
run
option reltol=@RELTOL@
[deck::progress_stops $clocks 16]
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata $data $probes
.endc
.end
"
    # simulate, once more with the sparse solver if the first run stalls
    # KLU saves about a fifth of the time on the extracted integrator, and the
    # sparse solver at reltol 5e-4 has run every record without a stall.
    set started [clock milliseconds]
    set deck [file join $folder modulator.sp]
    set log [file join $folder modulator.log]
    deck::write $deck [string map {@RELTOL@ 5e-4 @SOLVER@ klu} $text]
    if {[catch {deck::run_batch $deck $log modulator} failure]} {
        if {![string match "*imestep too small*" $failure]} { error $failure }
        puts "modulator: the transient stalled (time step too small) with KLU, see modulator_first.log"
        puts "modulator: running again with the sparse solver"
        file rename -force $log [file join $folder modulator_first.log]
        deck::write $deck [string map {@RELTOL@ 5e-4 @SOLVER@ sparse} $text]
        deck::run_batch $deck $log modulator
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts "modulator: ngspice took [format %.0f $seconds] s"

    # decimate the bitstream
    set columns [measure::read_wrdata $data]
    set times [measure::column $columns time]
    set levels [measure::sample $times [measure::column $columns v(bs)] [deck::bit_instants $warmup $record]]
    set bits [measure::bits $levels [expr {$env(SIGNOFF_VDDD) / 2.0}]]
    set estimate [measure::mean [measure::sinc2 $bits $ratio]]
    set error_mv [expr {abs($estimate - $vin) * 1000}]

    # average the power while converting
    set from [lindex [deck::hold_instants $warmup 1] 0]
    set to [lindex [deck::hold_instants [expr {$clocks - 1}] 1] 0]
    set analog [measure::power $times [measure::column $columns i(vsupply)] $env(SIGNOFF_VDD) $from $to]
    set reference [measure::power $times [measure::column $columns i(vreference)] 1.0 $from $to]

    # integrator 1 swing over the 128 clocks after the warm-up
    set outp [measure::sample $times [measure::column $columns v(xdut.out1p)] [deck::hold_instants $warmup 128]]
    set outn [measure::sample $times [measure::column $columns v(xdut.out1n)] [deck::hold_instants $warmup 128]]
    set swing {}
    foreach p $outp n $outn { lappend swing [expr {$p - $n}] }

    puts "modulator: decimated [format %.4f $estimate] V against [format %.4f $vin] V"
    puts "modulator: power from VDDA [format %.3f [expr {$analog * 1e3}]] mW, from the references [format %.3f [expr {$reference * 1e3}]] mW"
    puts "modulator: integrator 1 rms swing [format %.1f [expr {[measure::rms_ac $swing] * 1e3}]] mV differential"
    puts "dc_error_mv = [format %.4f $error_mv]"
    puts "power_mw = [format %.4f [expr {($analog + $reference) * 1e3}]]"

    # run the model's block decks at this corner
    puts "modulator: model agreement, step ramp of integrator 1"
    set started [clock milliseconds]
    set step [blocks::step_run $root $folder $header $merged $env(SIGNOFF_VDD)]
    set parameters [dict remove [blocks::step_parameters $step] integ1_leak]
    puts "modulator: block decks took [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    dict for {name value} $parameters { puts "modulator: model $name [format %.6g $value]" }

    # drive the model from the record's state with its bits
    set agreement [modelrun::agreement $folder $parameters $columns $vin $warmup [expr {$env(SIGNOFF_VDD) / 2.0}]]
    puts "modulator: integrator 1 rms swing over 128 clocks [format %.2f [dict get $agreement transistor_mv]] mV on transistors, [format %.2f [dict get $agreement model_mv]] mV in the model driven by the record's bits"
    puts "modulator: closed-loop model from the same state keeps [dict get $agreement bits_agree] of 128 bits (diagnostic)"
    puts "swing_error_pct = [format %.3f [dict get $agreement swing_error_pct]]"
} message]} {
    puts stderr "modulator: $message"
    exit 1
}
