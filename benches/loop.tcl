#------------------------------------------------------------------------------
# loop.tcl    Integrator loop gain with the clocks frozen
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] benchlib.tcl]

namespace eval loop {
    variable swing {-0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5}
    variable phases {1 2}

    # Phase 1 is read at the ends of the swing and at zero only. Its loop
    # gain lay 3 dB to 4 dB above phase 2's at every point and corner of the
    # full sweeps run so far, and falls toward both ends.
    variable points {1 {-0.5 0 0.5} 2 {-0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5}}

    # the integrator's own pins
    variable pins {vdd vss inp inn outp outn clk phi1 phi2 dacp dacn vcm vcmi vrefp vrefn ibias}
}

#------------------------------------------------------------------------------
# Netlist edit
#------------------------------------------------------------------------------

# The OTA input gates are moved off the summing nodes and the second-stage
# load gates off ctrl, found by connectivity, so that each loop can be
# broken where a probe belongs. Every break adds the net and its new gate
# net as the last two ports.
proc loop::probed {text cell} {
    set moved {}
    foreach {net gate} {sump sump_gate sumn sumn_gate ctrl ctrl_gate} {
        set edit [benchlib::break_gate_net $text $cell $net $gate]
        set text [dict get $edit text]
        dict set moved $net [dict get $edit moved]
    }
    return [dict create text $text moved $moved]
}

#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

# The clocks are frozen by holding clk, high for phase 1 and low for phase
# 2, with code 0 on dacp and dacn. The summing nodes and ctrl reach DC only
# through 1 GH inductors from bench servos, which open above a few hertz.
# The summing-node servo holds the differential output at vod. Note that
# sump drives the OTA's inverting input, so the servo raises sump when the
# output is too high. The servos are linear with a gain of 2, because
# steeper or saturating ones sent the operating point into source stepping
# at about four times the run time. The ctrl servo's offset is the ctrl of
# the nearest point already solved, so only the first, operating-point-only
# run of each phase leaves the output common mode off vcm.
#
# One deck runs the operating point once and then every injection in turn:
# dv and dm drive the input gates in antiphase (voltage and current), cv and
# cm the CMFB loop at the load gates. The swing points run at 1 kHz only.
proc loop::deck {header netlist cell nodes folder phase vod keys full {start ""}} {
    set nodeset ""
    set offset 0.45
    if {$start ne ""} {
        set nodeset [dict get $start cards]
        set offset [dict get $start ctrl]
    }
    set sweep [expr {$full ? "dec 40 100 10e9" : "lin 1 1e3 1e3"}]
    set runs ""
    set sources {dv {vprp 0} dm {iprp 0} cv {vprc 0} cm {iprc 0}}
    set ratios {
        dv {-(v(sump)-v(sumn))/(v(sump_gate)-v(sumn_gate))}
        dm {(1 + (i(vprp)-i(vprn)))/(-(i(vprp)-i(vprn)))}
        cv {-v(ctrl)/v(ctrl_gate)}
        cm {(1 + i(vprc))/(-i(vprc))}
        ps {v(outp)-v(outn)}
    }
    foreach key $keys {
        switch $key {
            dv { append runs "alter @vprp\[acmag\] = 0.5\nalter @vprn\[acmag\] = 0.5\n" }
            dm { append runs "alter @iprp\[acmag\] = 0.5\nalter @iprn\[acmag\] = 0.5\n" }
            cv { append runs "alter @vprc\[acmag\] = 1\n" }
            cm { append runs "alter @iprc\[acmag\] = 1\n" }
            ps { append runs "alter @vsup\[acmag\] = 1\n" }
        }
        # supply ripple is read at 1 MHz
        set at [expr {$key eq "ps" ? "lin 1 1e6 1e6" : $sweep}]
        append runs "ac $at\nlet ratio_$key = [dict get $ratios $key]\nwrdata [file join $folder ac_${key}.txt] ratio_$key\n"
        switch $key {
            dv { append runs "alter @vprp\[acmag\] = 0\nalter @vprn\[acmag\] = 0\n" }
            dm { append runs "alter @iprp\[acmag\] = 0\nalter @iprn\[acmag\] = 0\n" }
            cv { append runs "alter @vprc\[acmag\] = 0\n" }
            cm { append runs "alter @iprc\[acmag\] = 0\n" }
            ps { append runs "alter @vsup\[acmag\] = 0\n" }
        }
    }
    set clk [expr {$phase == 1 ? "{vdd}" : "0"}]
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @CELL@ $cell @NODES@ $nodes \
        @CLK@ $clk @VOD@ $vod @PHASE@ $phase @RUNS@ $runs @NODESET@ $nodeset @OFFSET@ $offset] {* integrator loop, phase @PHASE@, vod = @VOD@
.include "@HEADER@"
.include "@NETLIST@"
.param vcm={vdd/2} vcmi=0.25 vref=0.25 vod=@VOD@
vsup  vdd   0 dc {vdd} ac 0
vgnd  vss   0 0
ibias vdd   ibias 20u
vvcm  vcm   0 {vcm}
vvcmi vcmi  0 {vcmi}
vrefp vrefp 0 {vcm+vref}
vrefn vrefn 0 {vcm-vref}
vinp  inp   0 {vcm}
vinn  inn   0 {vcm}
vclk  clk   0 @CLK@
vdacp dacp  0 0
vdacn dacn  0 0
xdut  @NODES@ @CELL@
clp   outp  0 {cload}
cln   outn  0 {cload}
cq1   phi1  0 50f
cq2   phi2  0 50f

* probes at the input gates and at the load gates
vprp  sump_gate sump dc 0 ac 0
vprn  sumn_gate sumn dc 0 ac 0 180
iprp  0 sump dc 0 ac 0
iprn  0 sumn dc 0 ac 0 180
vprc  ctrl_gate ctrl dc 0 ac 0
iprc  0 ctrl dc 0 ac 0

* servos
lsp   sump servop 1e9
lsn   sumn servon 1e9
esp   servop 0 vol='vcmi + 2*((v(outp)-v(outn)) - vod)'
esn   servon 0 vol='vcmi - 2*((v(outp)-v(outn)) - vod)'
lct   ctrl servoc 1e9
ect   servoc 0 vol='@OFFSET@ + 2*((v(outp)+v(outn))/2 - vcm)'
.nodeset v(outp)={vcm+vod/2} v(outn)={vcm-vod/2} v(sump)={vcmi} v(sumn)={vcmi}
@NODESET@

.control
set noaskquit
op
let out_cm = (v(outp)+v(outn))/2
print v(outp)-v(outn) out_cm v(ctrl) i(vsup)
print all
@RUNS@.endc
.end
}]
}

#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

# The nodeset of the point done nearest to vod, or none before the first
proc loop::nearest {starts vod} {
    set best ""
    set distance ""
    dict for {point cards} $starts {
        set d [expr {abs($point - $vod)}]
        if {$distance eq "" || $d < $distance} {
            set distance $d
            set best $cards
        }
    }
    return $best
}

# Zero first, then outwards on each side, so that every point starts from
# the operating point of its neighbour
proc loop::sweep_order {points} {
    set positive [lsort -real [lsearch -all -inline -not -regexp $points {^-}]]
    set negative [lsort -real -decreasing [lsearch -all -inline -regexp $points {^-}]]
    if {[lindex $positive 0] != 0} { error "the swing sweep must hold 0 V" }
    return [concat $positive $negative]
}

# Loop gain in dB of a single-frequency Tian pair
proc loop::gain_db {rows} {
    if {[llength $rows] != 1} { error "a swing point has [llength $rows] frequencies, not 1" }
    lassign [lindex $rows 0] freq re im
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude == 0.0} { error "loop gain is zero at $freq" }
    return [expr {20.0*log10($magnitude)}]
}

# The operating point of a log as .nodeset cards, with its ctrl, which the
# next run's common-mode servo takes as its offset, so that the servo's
# gain of 2 leaves no error however far ctrl is from the first guess
proc loop::nodeset {log} {
    set cards {}
    set voltages [benchlib::node_voltages $log out_cm]
    dict for {name value} $voltages {
        if {$name eq "out_cm"} continue
        lappend cards ".nodeset v($name)=$value"
    }
    if {![dict exists $voltages ctrl]} { error "the operating point has no ctrl" }
    return [dict create cards [join $cards \n] ctrl [dict get $voltages ctrl]]
}

# The operating-point deck of one phase and output under another header
proc loop::deck_at {netlist cell nodes folder phase vod header} {
    return [deck $header $netlist $cell $nodes $folder $phase $vod {} 0]
}

# Runs one phase at one output, starting from the nodeset of a neighbouring
# point; returns the responses, the supply current and the new nodeset
proc loop::run {header netlist cell nodes folder phase vod {start ""} {keys ""}} {
    set full [expr {$vod == 0}]
    if {$keys eq ""} { set keys [expr {$full ? {dv dm cv cm} : {dv dm}}] }
    set name loop_p${phase}_[string map {- m . p} $vod]_[join $keys ""]
    set here [file join $folder $name]
    file mkdir $here

    # A cold start runs the operating point alone first, because every
    # analysis after it would search for it again from scratch
    if {$start eq ""} {
        set log [benchlib::warm_start $header $here $name \
            [list loop::deck_at $netlist $cell $nodes $here $phase $vod]]
        if {$log ne ""} { set start [nodeset $log] }
        set log [benchlib::ngspice $here ${name}_op [deck $header $netlist $cell $nodes $here $phase $vod {} 0 $start]]
        set start [nodeset $log]
    }
    set log [benchlib::ngspice $here $name [deck $header $netlist $cell $nodes $here $phase $vod $keys $full $start]]
    set held [benchlib::printed $log "v(outp)-v(outn)"]
    if {abs($held - $vod) > 0.01} { error "phase $phase: servo held the output at $held V, not $vod V" }
    set common [benchlib::printed $log out_cm]
    set vcm [expr {[benchlib::env SIGNOFF_VDD]/2.0}]
    if {abs($common - $vcm) > 0.03} { error "phase $phase: output common mode at $common V, not near $vcm V" }
    set result [dict create idd [expr {-[benchlib::printed $log "i(vsup)"]}] \
                            ctrl [benchlib::printed $log "v(ctrl)"] nodeset [nodeset $log]]
    foreach key $keys {
        dict set result $key [benchlib::read_complex [file join $here ac_$key.txt]]
    }
    return $result
}

# The probed copy of the netlist, written beside the runs, and the nodes of
# its instance; extra nets are brought out as ports of the same name
proc loop::prepare {netlist cell folder {name probed} {extra {}}} {
    set text [dict get [probed [benchlib::readfile $netlist] $cell] text]
    if {[llength $extra]} { set text [benchlib::expose_nets $text $cell $extra] }
    set path [file join $folder ${cell}_$name.spice]
    benchlib::writefile $path $text
    set wiring [dict create]
    foreach pin [concat $loop::pins {sump sump_gate sumn sumn_gate ctrl ctrl_gate} $extra] {
        dict set wiring $pin $pin
    }
    return [list $path [join [benchlib::instance_nodes $text $cell $wiring]]]
}

# Figures of both phases: the worse phase decides each loop row
proc loop::measure {header netlist cell folder} {
    variable points
    variable phases
    lassign [prepare $netlist $cell $folder] probed nodes

    set figures [dict create]
    foreach phase $phases {
        set gains [dict create]
        set starts [dict create]
        foreach vod [sweep_order [dict get $points $phase]] {
            set result [run $header $probed $cell $nodes $folder $phase $vod [nearest $starts $vod]]
            dict set starts $vod [dict get $result nodeset]
            set rows [benchlib::tian_rows [dict get $result dv] [dict get $result dm]]
            if {$vod == 0} {
                set differential [benchlib::loop_figures $rows]
                set common [benchlib::loop_figures [benchlib::tian_rows [dict get $result cv] [dict get $result cm]]]
                dict set gains $vod [dict get $differential dc_gain_db]
                dict set figures $phase differential $differential
                dict set figures $phase common $common
                dict set figures $phase idd [dict get $result idd]
                dict set figures $phase ctrl [dict get $result ctrl]
            } else {
                dict set gains $vod [gain_db $rows]
            }
        }
        dict set figures $phase swing [benchlib::least $gains]
    }
    return $figures
}

# Printed figures; the worst over the phases for each row
proc loop::report {figures} {
    variable phases
    set lines {}
    set gains [dict create]
    set margins [dict create]
    set swings [dict create]
    foreach phase $phases {
        set differential [dict get $figures $phase differential]
        set common [dict get $figures $phase common]
        if {![dict exists $differential pm_deg]} { error "phase $phase: the loop is positive feedback at 1 kHz" }
        dict set gains $phase [dict get $differential dc_gain_db]
        dict set margins $phase [dict get $differential pm_deg]
        lassign [dict get $figures $phase swing] at least
        dict set swings $phase $least
        lappend lines "dc_gain_p${phase}_db = [dict get $differential dc_gain_db]"
        lappend lines "pm_p${phase}_deg = [dict get $differential pm_deg]"
        lappend lines "ugf_p${phase}_hz = [dict get $differential ugf_hz]"
        lappend lines "sign_p${phase} = [dict get $differential sign]"
        lappend lines "swing_gain_min_p${phase}_db = $least"
        lappend lines "swing_gain_min_p${phase}_at_v = $at"
        lappend lines "cmfb_gain_p${phase}_db = [dict get $common dc_gain_db]"
        lappend lines "cmfb_sign_p${phase} = [dict get $common sign]"
        if {[dict exists $common pm_deg]} { lappend lines "cmfb_pm_p${phase}_deg = [dict get $common pm_deg]" }
        lappend lines "ctrl_p${phase}_v = [dict get $figures $phase ctrl]"
        lappend lines "idd_p${phase}_ma = [expr {[dict get $figures $phase idd]*1e3}]"
    }
    lassign [benchlib::least $gains] phase value
    lappend lines "dc_gain_db = $value" "dc_gain_phase = $phase"
    lassign [benchlib::least $margins] phase value
    lappend lines "pm_deg = $value" "pm_phase = $phase"
    lappend lines "ugf_hz = [dict get $figures $phase differential ugf_hz]"
    lassign [benchlib::least $swings] phase value
    lappend lines "swing_gain_min_db = $value" "swing_phase = $phase"
    set loop_signs [dict create]
    foreach phase $phases {
        dict set loop_signs $phase [dict get $figures $phase differential sign]
    }
    lassign [benchlib::least $loop_signs] phase value
    lappend lines "sign = $value"

    # A CMFB loop that is positive feedback has no margin; its sign row fails
    set signs [dict create]
    set cmfb_margins [dict create]
    foreach phase $phases {
        dict set signs $phase [dict get $figures $phase common sign]
        if {[dict exists $figures $phase common pm_deg]} {
            dict set cmfb_margins $phase [dict get $figures $phase common pm_deg]
        }
    }
    lassign [benchlib::least $signs] phase value
    lappend lines "cmfb_sign = $value"
    if {[dict size $cmfb_margins]} {
        lassign [benchlib::least $cmfb_margins] phase value
        lappend lines "cmfb_pm_deg = $value"
    }
    return $lines
}

#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "loop.tcl"} {
    set folder  [benchlib::env SIGNOFF_DIR]
    set header  [benchlib::env SIGNOFF_HEADER]
    set netlist [benchlib::env SIGNOFF_NETLIST]
    set cell    [expr {$argc ? [lindex $argv 0] : "integrator"}]
    foreach line [loop::report [loop::measure $header $netlist $cell $folder]] { puts $line }
}
