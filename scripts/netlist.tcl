# SPICE netlist edits

namespace eval netlist {
    variable mos_models {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
    variable scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# Join continuation lines into cards
proc netlist::cards {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string match "+*" $line] && [llength $result]} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# Read a SPICE number with its scale suffix
proc netlist::number {text} {
    variable scale
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$} $text -> mantissa suffix]} {
        error "netlist: '$text' is not a number"
    }
    if {$suffix eq ""} { return [expr {double($mantissa)}] }
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

# Split a MOS card into name, nodes, model and parameters, or return nothing
proc netlist::mos {card} {
    variable mos_models
    regsub {\s;.*$} $card {} bare
    regsub -all {\s*=\s*} $bare = bare
    set words [regexp -all -inline {\S+} $bare]
    if {![string match -nocase {[xm]*} [lindex $words 0]]} { return {} }
    set plain {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lassign [split $word =] key value
            lappend parameters [string tolower $key] $value
        } else {
            lappend plain $word
        }
    }
    set model [string tolower [lindex $plain end]]
    if {$model ni $mos_models || [llength $plain] != 5} { return {} }
    return [dict create name [lindex $words 0] nodes [lrange $plain 0 3] model $model parameters $parameters]
}

# Write a MOS card back
proc netlist::mos_card {device} {
    set words [list [dict get $device name] {*}[dict get $device nodes] [dict get $device model]]
    dict for {key value} [dict get $device parameters] { lappend words $key=$value }
    return [join $words " "]
}

# Merge parallel fingers into one instance with m

# Fingers with the same model, gate, bulk, drain and source pair and the same
# parameters are one device with m equal to their sum. Junction areas and
# perimeters are averaged over the units, after turning each finger to the
# first one's drain and source order, so the totals are kept. Dummies with
# every terminal on one net carry no current and no charge, and are dropped.
# Use this only where no mismatch acts, because copies made with m share one
# draw.
proc netlist::merge_fingers {text} {
    set out {}
    set groups [dict create]
    set order {}
    set before 0
    set after 0
    foreach card [cards $text] {
        set device [mos $card]
        if {$device eq ""} {
            if {[string match -nocase ".ends*" [string trimleft $card]]} {
                foreach key $order { lappend out [merged [dict get $groups $key]] }
                set after [expr {$after + [llength $order]}]
                set groups [dict create]
                set order {}
            }
            lappend out $card
            continue
        }
        incr before
        lassign [dict get $device nodes] drain gate source bulk
        if {[llength [lsort -unique -nocase [dict get $device nodes]]] == 1} continue
        set others [dict remove [dict get $device parameters] as ad ps pd m]
        set key [list [dict get $device model] $gate $bulk [lsort [list $drain $source]] [lsort -stride 2 $others]]
        if {![dict exists $groups $key]} { lappend order $key }
        dict lappend groups $key $device
    }
    if {[llength $order]} { error "netlist: MOS devices outside a subcircuit" }
    return [list [join $out \n] $before $after]
}

# One card for a group of parallel fingers
proc netlist::merged {devices} {
    set first [lindex $devices 0]
    if {[llength $devices] == 1} { return [mos_card $first] }
    set drain [lindex [dict get $first nodes] 0]
    set units 0.0
    set sums [dict create as 0.0 ad 0.0 ps 0.0 pd 0.0]
    foreach device $devices {
        set parameters [dict get $device parameters]
        set count [expr {[dict exists $parameters m] ? [number [dict get $parameters m]] : 1.0}]
        set units [expr {$units + $count}]
        set turned [expr {[lindex [dict get $device nodes] 0] ne $drain}]
        foreach key {as ad ps pd} {
            if {![dict exists $parameters $key]} continue
            set target $key
            if {$turned} { set target [string map {as ad ad as ps pd pd ps} $key] }
            dict set sums $target [expr {[dict get $sums $target] + $count * [number [dict get $parameters $key]]}]
        }
    }
    set parameters [dict remove [dict get $first parameters] as ad ps pd m]
    foreach key {as ad ps pd} {
        if {[dict exists [dict get $first parameters] $key]} {
            dict set parameters $key [format %.6g [expr {[dict get $sums $key] / $units}]]
        }
    }
    dict set parameters m [format %.6g $units]
    dict set first parameters $parameters
    return [mos_card $first]
}

# Move MOS gates off some nets of one subcircuit

# moves maps each net to its new net. The subcircuit is renamed and gets as
# extra ports each moved net that was no port, then the new nets. Returns the
# new text and, for each moved net, the device count and the total width (w
# times m).
proc netlist::move_gates {text subckt name moves} {
    set out {}
    set inside 0
    set found 0
    set moved [dict create]
    foreach net [dict keys $moves] { dict set moved $net {0 0.0} }
    foreach card [cards $text] {
        set words [regexp -all -inline {\S+} $card]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            if {[string equal -nocase [lindex $words 1] $subckt]} {
                set inside 1
                incr found
                set ports [lrange $words 2 end]
                foreach net [dict keys $moves] {
                    if {[lsearch -nocase -exact $ports $net] < 0} { lappend ports $net }
                }
                lappend out [join [list .subckt $name {*}$ports {*}[dict values $moves]] " "]
                continue
            }
        }
        if {[string match -nocase ".ends*" [string trimleft $card]]} { set inside 0 }
        set device [expr {$inside ? [mos $card] : {}}]
        if {$device eq ""} {
            lappend out $card
            continue
        }
        set nodes [dict get $device nodes]
        set gate [lindex $nodes 1]
        set net [lsearch -inline -nocase -exact [dict keys $moves] $gate]
        if {$net eq ""} {
            lappend out $card
            continue
        }
        set parameters [dict get $device parameters]
        set count [expr {[dict exists $parameters m] ? [number [dict get $parameters m]] : 1.0}]
        lassign [dict get $moved $net] devices width
        dict set moved $net [list [incr devices] [expr {$width + $count * [number [dict get $parameters w]]}]]
        dict set device nodes [lreplace $nodes 1 1 [dict get $moves $net]]
        lappend out [mos_card $device]
    }
    if {$found != 1} { error "netlist: subcircuit $subckt found $found times" }
    return [list [join $out \n] $moved]
}

# Gate width on some nets of one subcircuit of a hierarchical schematic
proc netlist::gate_width {text subckt nets} {
    set inside 0
    set width [dict create]
    foreach net $nets { dict set width $net 0.0 }
    foreach card [cards $text] {
        set words [regexp -all -inline {\S+} $card]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            set inside [string equal -nocase [lindex $words 1] $subckt]
            continue
        }
        if {!$inside} continue
        set device [mos $card]
        if {$device eq ""} continue
        set gate [lindex [dict get $device nodes] 1]
        set net [lsearch -inline -nocase -exact $nets $gate]
        if {$net eq ""} continue
        set parameters [dict get $device parameters]
        set count [expr {[dict exists $parameters m] ? [number [dict get $parameters m]] : 1.0}]
        dict set width $net [expr {[dict get $width $net] + $count * [number [dict get $parameters w]]}]
    }
    return $width
}

# Copy a cell netlist with its parallel fingers merged

# Refuses a run whose model header draws mismatch, where merged copies would
# share one draw. Returns the device counts before and after.
# With mismatch "one_draw", a header that draws mismatch is accepted: the
# kit scales each MOS threshold and mobility draw with 1/sqrt(m*w*l), so a
# merged device takes the spread of the schematic's single instance.
proc netlist::merged_copy {header source target {mismatch refuse}} {
    foreach path [list $header $source] {
        if {![file readable $path]} { error "netlist: cannot read $path" }
    }
    if {$mismatch ni {refuse one_draw}} { error "netlist: mismatch must be refuse or one_draw, not $mismatch" }
    set handle [open $header]
    set models [read $handle]
    close $handle
    if {$mismatch eq "refuse" && [regexp -nocase -line {^\s*\.lib\s.*\s\S*(mismatch|stat|_mc)\S*\s*$} $models]} {
        error "netlist: $header draws mismatch, so fingers must stay apart"
    }
    set handle [open $source]
    set text [read $handle]
    close $handle
    lassign [merge_fingers $text] merged before after
    set handle [open $target w]
    puts $handle "* Generated by netlist::merged_copy from $source: parallel fingers merged"
    puts $handle $merged
    close $handle
    return [list $before $after]
}
