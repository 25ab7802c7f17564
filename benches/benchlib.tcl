#------------------------------------------------------------------------------
# benchlib.tcl    Netlist edits, ngspice runs and loop figures
#------------------------------------------------------------------------------

namespace eval benchlib {
    variable supplies {vdd vss 0 gnd}
}

#------------------------------------------------------------------------------
# Netlist reading
#------------------------------------------------------------------------------

# Join continuation lines and drop comments. Returns a list of cards.
proc benchlib::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} { error "netlist starts with a continuation line" }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# The cards of one subcircuit: a dict with ports and body.
proc benchlib::subckt {text name} {
    set inside 0
    set body {}
    foreach card [cards $text] {
        set words [split [regsub -all {\s+} [string trim $card] " "] " "]
        set head [string tolower [lindex $words 0]]
        if {!$inside && $head eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
            continue
        }
        if {$inside && $head eq ".ends"} {
            return [dict create ports $ports body $body]
        }
        if {$inside} { lappend body $card }
    }
    if {$inside} { error "subcircuit $name has no .ends" }
    error "no subcircuit $name in the netlist"
}

# MOS devices of a body: list of dicts name, model, d, g, s, b.
proc benchlib::mosfets {body} {
    set found {}
    foreach card $body {
        set words [regexp -all -inline {\S+} $card]
        if {![string match -nocase x* [lindex $words 0]]} continue
        set nets {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            lappend nets $word
        }
        set model [lindex $nets end]
        if {![regexp -nocase {^sg13_(lv|hv)_(n|p)mos$} $model]} continue
        if {[llength $nets] != 5} { error "MOS card with [expr {[llength $nets] - 1}] terminals: $card" }
        lassign $nets drain gate source bulk
        lappend found [dict create name [lindex $words 0] model $model d $drain g $gate s $source b $bulk]
    }
    return $found
}

#------------------------------------------------------------------------------
# Loop break
#------------------------------------------------------------------------------

# Moves the gates on net that belong to the loaded side of a mirror onto newnet,
# and adds net and newnet as the last two ports. A gate stays on net where its
# own channel ends on net (a diode) or shares a node, other than a supply,
# with a channel that ends on net (a cascoded diode): such a device is part of
# the mirror input.
proc benchlib::break_gate_net {text cell net newnet} {
    variable supplies
    set circuit [subckt $text $cell]
    set body [dict get $circuit body]
    set devices [mosfets $body]

    set inner {}
    foreach device $devices {
        foreach end {d s} other {s d} {
            if {[string equal -nocase [dict get $device $end] $net]} {
                lappend inner [string tolower [dict get $device $other]]
            }
        }
    }
    if {![llength $inner]} { error "net $net of $cell drives no channel" }

    set moved {}
    foreach device $devices {
        if {![string equal -nocase [dict get $device g] $net]} continue
        set shared 0
        foreach end {d s} {
            set node [string tolower [dict get $device $end]]
            if {$node eq [string tolower $net]} { set shared 1 }
            if {$node ni $supplies && $node in $inner} { set shared 1 }
        }
        if {!$shared} { lappend moved [dict get $device name] }
    }
    if {![llength $moved]} { error "no gate on net $net of $cell lies outside the mirror input" }

    set out {}
    set inside 0
    foreach card [cards $text] {
        set words [regexp -all -inline {\S+} $card]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            set ports [dict get $circuit ports]
            lappend out ".subckt $cell [join $ports] $net $newnet"
            continue
        }
        if {$inside && $head eq ".ends"} { set inside 0 }
        if {$inside && [lindex $words 0] in $moved} {
            lset words 2 $newnet
            set card [join $words]
        }
        lappend out $card
    }
    return [dict create text [join $out \n] moved $moved]
}

# Adds inner nets of a subcircuit as its last ports, so that a bench can
# hold them; a net that no card of the subcircuit names fails.
proc benchlib::expose_nets {text cell nets} {
    set circuit [subckt $text $cell]
    set named {}
    foreach card [dict get $circuit body] {
        foreach word [lrange [regexp -all -inline {\S+} $card] 1 end] {
            if {[string first = $word] >= 0} break
            lappend named [string tolower $word]
        }
    }
    foreach net $nets {
        if {[string tolower $net] in [lmap port [dict get $circuit ports] {string tolower $port}]} {
            error "net $net is a port of $cell already"
        }
        if {[string tolower $net] ni $named} { error "net $net is not in $cell" }
    }
    set out {}
    foreach card [cards $text] {
        set words [regexp -all -inline {\S+} $card]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set card ".subckt $cell [join [dict get $circuit ports]] [join $nets]"
        }
        lappend out $card
    }
    return [join $out \n]
}

#------------------------------------------------------------------------------
# Loop figures
#------------------------------------------------------------------------------

# Tian's combination of the voltage and current return ratios.
proc benchlib::tian {tv ti} {
    lassign $tv a b
    lassign $ti c d
    set nre [expr {$a*$c - $b*$d - 1.0}]
    set nim [expr {$a*$d + $b*$c}]
    set dre [expr {$a + $c + 2.0}]
    set dim [expr {$b + $d}]
    set den [expr {$dre*$dre + $dim*$dim}]
    if {$den == 0.0} { error "Tian denominator is zero" }
    return [list [expr {($nre*$dre + $nim*$dim)/$den}] [expr {($nim*$dre - $nre*$dim)/$den}]]
}

# Loop gain rows {freq re im} from the rows of a voltage run and a current
# run over the same frequencies
proc benchlib::tian_rows {voltage current} {
    if {[llength $voltage] != [llength $current]} { error "voltage and current runs differ in length" }
    set rows {}
    foreach v $voltage i $current {
        lassign $v freq vr vi
        lassign $i freq_i ir ii
        if {$freq != $freq_i} { error "voltage and current runs differ in frequency" }
        lappend rows [list $freq {*}[tian [list $vr $vi] [list $ir $ii]]]
    }
    return $rows
}

# Figures of a loop gain T given as rows {freq re im}, in rising frequency.
# dc_gain_db is read at fdc. The phase is unwrapped from the lowest
# frequency; sign is +1 where T is positive at fdc (negative feedback), and
# only then is pm_deg given.
proc benchlib::loop_figures {rows {fdc 1e3}} {
    if {[llength $rows] < 3} { error "loop gain has [llength $rows] points" }
    set previous ""
    set unwrapped {}
    set offset 0.0
    foreach row $rows {
        if {[llength $row] != 3} { error "loop gain row is not freq re im: $row" }
        lassign $row freq re im
        foreach value $row {
            if {![is_number $value]} { error "loop gain value is not a number: $value" }
        }
        if {$previous ne "" && $freq <= [lindex $previous 0]} { error "loop gain frequencies do not rise at $freq" }
        set phase [expr {atan2($im, $re)*180.0/acos(-1)}]
        if {[llength $unwrapped]} {
            set last [lindex $unwrapped end 2]
            while {$phase + $offset - $last > 180.0} { set offset [expr {$offset - 360.0}] }
            while {$phase + $offset - $last < -180.0} { set offset [expr {$offset + 360.0}] }
        }
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0.0} { error "loop gain is zero at $freq" }
        lappend unwrapped [list $freq [expr {20.0*log10($magnitude)}] [expr {$phase + $offset}] $re]
        set previous $row
    }

    if {$fdc < [lindex $unwrapped 0 0] || $fdc > [lindex $unwrapped end 0]} {
        error "fdc $fdc lies outside the sweep"
    }
    set dc_db ""
    set sign ""
    set start_phase ""
    foreach lower [lrange $unwrapped 0 end-1] upper [lrange $unwrapped 1 end] {
        lassign $lower f1 g1 p1 r1
        lassign $upper f2 g2 p2 r2
        if {$dc_db eq "" && $fdc >= $f1 && $fdc <= $f2} {
            set x [expr {log($fdc/$f1)/log($f2/$f1)}]
            set dc_db [expr {$g1 + $x*($g2 - $g1)}]
            set dc_phase [expr {$p1 + $x*($p2 - $p1)}]
            set sign [expr {$r1 > 0 ? 1 : -1}]
        }
    }

    # Reference the phase to the value at fdc, folded to 0 or 180.
    set reference [expr {$sign > 0 ? 0.0 : 180.0}]
    set shift [expr {round(($dc_phase - $reference)/360.0)*360.0}]

    set ugf ""
    foreach lower [lrange $unwrapped 0 end-1] upper [lrange $unwrapped 1 end] {
        lassign $lower f1 g1 p1
        lassign $upper f2 g2 p2
        if {$f1 < $fdc} continue
        if {$g1 >= 0.0 && $g2 < 0.0} {
            set x [expr {$g1/($g1 - $g2)}]
            set ugf [expr {exp(log($f1) + $x*(log($f2) - log($f1)))}]
            set phase [expr {$p1 + $x*($p2 - $p1) - $shift}]
            break
        }
    }
    if {$ugf eq ""} { error "loop gain never crosses 0 dB above fdc" }
    set figures [dict create dc_gain_db $dc_db ugf_hz $ugf sign $sign]

    # A loop that is positive feedback at fdc has no phase margin to give
    if {$sign > 0} { dict set figures pm_deg [expr {180.0 + $phase}] }
    return $figures
}

# The least value of a dict of label -> value, as {label value}
proc benchlib::least {values} {
    if {![dict size $values]} { error "no values to choose from" }
    set best ""
    dict for {label value} $values {
        if {![is_number $value]} { error "value for $label is not a number: $value" }
        if {$best eq "" || $value < [lindex $best 1]} { set best [list $label $value] }
    }
    return $best
}

# Largest magnitude of a complex response given as rows {freq re im}
proc benchlib::largest_magnitude {rows} {
    if {![llength $rows]} { error "no response to search" }
    set largest ""
    foreach row $rows {
        if {[llength $row] != 3} { error "response row is not freq re im: $row" }
        foreach value $row {
            if {![is_number $value]} { error "response value is not a number: $value" }
        }
        set magnitude [expr {hypot([lindex $row 1], [lindex $row 2])}]
        if {$largest eq "" || $magnitude > $largest} { set largest $magnitude }
    }
    return $largest
}

# Sign of the real part at frequency f, read between the two rows around it
proc benchlib::sign_at {rows f} {
    foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
        lassign $lower f1 r1
        lassign $upper f2 r2
        foreach value [list $f1 $r1 $f2 $r2] {
            if {![is_number $value]} { error "response value is not a number: $value" }
        }
        if {$f >= $f1 && $f <= $f2} {
            set x [expr {log($f/$f1)/log($f2/$f1)}]
            set real [expr {$r1 + $x*($r2 - $r1)}]
            if {$real == 0.0} { error "response is zero at $f" }
            return [expr {$real > 0 ? 1 : -1}]
        }
    }
    error "$f lies outside the response"
}

#------------------------------------------------------------------------------
# Running ngspice
#------------------------------------------------------------------------------

# Tcl takes nan and inf as doubles, and ngspice prints them for failed values
proc benchlib::is_number {value} {
    if {![string is double -strict $value]} { return 0 }
    if {[regexp -nocase {nan|inf} $value]} { return 0 }
    return 1
}

proc benchlib::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "environment variable $name is not set" }
    return $::env($name)
}

proc benchlib::readfile {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc benchlib::writefile {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Runs one deck in folder and returns its log; any ngspice error fails.
proc benchlib::ngspice {folder name deck} {
    writefile [file join $folder $name.sp] $deck
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b [file join $folder $name.sp] > $log 2>@1} message]} {
        error "ngspice failed on $name: $message (see $log)"
    }
    set text [readfile $log]
    foreach line [split $text \n] {
        if {[regexp {\m(Error|ERROR|Fatal)\M|Timestep too small|simulation\(s\) aborted|no such command|no such vector} $line]} {
            error "ngspice reported on $name: [string trim $line] (see $log)"
        }
    }
    return $text
}

#------------------------------------------------------------------------------
# Cold starts
#------------------------------------------------------------------------------

# At ss, 1.08 V and -40 C ngspice's gmin and source stepping find no
# operating point of the integrator from nothing. A cold start below
# warm_below is therefore solved at warm_temp first, and the corner's own
# point is searched from that one.
namespace eval benchlib {
    variable warm_below 0.0
    variable warm_temp  27
}

# Temperature of the one .temp card of a model header
proc benchlib::header_temp {text} {
    set cards [regexp -all -inline -line -nocase {^\.temp\M.*$} $text]
    if {[llength $cards] != 1} { error "the header holds [llength $cards] .temp cards, not 1" }
    set words [regexp -all -inline {\S+} [lindex $cards 0]]
    if {[llength $words] != 2 || ![is_number [lindex $words 1]]} {
        error "the header's temperature card is not .temp and a number: [lindex $cards 0]"
    }
    return [lindex $words 1]
}

# A copy of the header at warm_temp, written into folder, for a corner
# below warm_below; "" for any other corner
proc benchlib::warm_header {header folder} {
    variable warm_below
    variable warm_temp
    set text [readfile $header]
    if {[header_temp $text] >= $warm_below} { return "" }
    regsub -line -nocase {^\.temp\M.*$} $text ".temp $warm_temp" text
    set path [file join $folder header_warm.spice]
    writefile $path $text
    return $path
}

# The log of a run named NAME_warm of the deck that command gives for the
# warm header, for a corner that needs one; "" for any other corner
proc benchlib::warm_start {header folder name command} {
    set warm [warm_header $header $folder]
    if {$warm eq ""} { return "" }
    return [ngspice $folder ${name}_warm [{*}$command $warm]]
}

# Node voltages of an operating point printed by 'print all', as a dict of
# node -> volts. The list starts after the line "name = ..." of the named
# vector printed just before it; branch currents and device-internal nodes
# (with #) are left out.
proc benchlib::node_voltages {log after} {
    set voltages [dict create]
    set started 0
    foreach line [split $log \n] {
        if {!$started} {
            if {[regexp "^[string map {. \\.} $after] = " $line]} { set started 1 }
            continue
        }
        if {[regexp {^([a-z_][a-z0-9_.]*) = (\S+)$} $line -> name value]} {
            if {![is_number $value]} { error "node $name has no numeric voltage: $value" }
            dict set voltages $name $value
        }
    }
    if {!$started} { error "the log has no operating point after $after" }
    if {![dict size $voltages]} { error "no node voltages in the operating point" }
    return $voltages
}

# Value printed as "name = value" in a log; missing or non-numeric fails.
proc benchlib::printed {text name} {
    if {![regexp -line "^\\s*[string map {( \\( ) \\) . \\. \[ \\\[ \] \\\]} $name]\\s*=\\s*(\\S+)" $text -> value]} {
        error "log has no value for $name"
    }
    if {![is_number $value]} { error "value of $name is not a number: $value" }
    return $value
}

# Rows {freq re im} of a wrdata file of one complex vector.
proc benchlib::read_complex {path} {
    set rows {}
    foreach line [split [readfile $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {[llength $words] != 3} { error "$path: line is not freq re im: $line" }
        foreach value $words {
            if {![is_number $value]} { error "$path: value is not a number: $value" }
        }
        lappend rows $words
    }
    if {![llength $rows]} { error "$path holds no data" }
    return $rows
}

#------------------------------------------------------------------------------
# Primitive benches
#------------------------------------------------------------------------------

# The greatest value of a dict of label -> value, as {label value}
proc benchlib::greatest {values} {
    if {![dict size $values]} { error "no values to choose from" }
    set best ""
    dict for {label value} $values {
        if {![is_number $value]} { error "value for $label is not a number: $value" }
        if {$best eq "" || $value > [lindex $best 1]} { set best [list $label $value] }
    }
    return $best
}

# The bench nodes for an instance of cell, in the order of its ports. wiring
# maps each pin to its node; pin names match without regard to case, and a
# pin on either side that the other lacks fails.
proc benchlib::instance_nodes {text cell wiring} {
    set ports [dict get [subckt $text $cell] ports]
    set pins [dict create]
    dict for {pin node} $wiring { dict set pins [string tolower $pin] $node }

    set nodes {}
    foreach port $ports {
        set key [string tolower $port]
        if {![dict exists $pins $key]} { error "pin $port of $cell has no node in the bench" }
        lappend nodes [dict get $pins $key]
        dict unset pins $key
    }
    if {[dict size $pins]} { error "$cell has no pin [join [dict keys $pins] {, }]" }
    return $nodes
}

# 100 |measured/nominal - 1|
proc benchlib::ratio_error_pct {measured nominal} {
    foreach value [list $measured $nominal] {
        if {![is_number $value]} { error "ratio value is not a number: $value" }
    }
    if {$nominal == 0} { error "nominal ratio is zero" }
    return [expr {100.0*abs($measured/double($nominal) - 1.0)}]
}
