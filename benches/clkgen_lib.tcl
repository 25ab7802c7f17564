#------------------------------------------------------------------------------
# clkgen_lib.tcl    Clock generator deck, waveforms and timing figures
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] benchlib.tcl]

namespace eval clkbench {
    # Switch gates of each phase as {gate complement}. phi1 and phi2 have
    # no complement and count as gates of their phase.
    variable early  {1 {{p1e p1eb}} 2 {{p2e p2eb}}}
    variable main   {1 {{p1 p1b}} 2 {{p2 p2b} {rp rpb} {rm rmb} {r0 r0b}}}
    variable copies {1 {{phi1 {}}} 2 {{phi2 {}}}}

    # Decoded reference gates, only one of which switches in a cycle
    variable decoded {rp rm r0}

    # Gate selected by each code {dacp dacn}
    variable table {{0 0} r0 {1 0} rp {0 1} rm {1 1} r0}

    # Codes of the measured cycles, each set in the middle of phase 1
    variable codes {{1 0} {0 1} {1 1} {0 0}}

    # Bench timing (s)
    variable edge     50e-12
    variable max_step 10e-12

    # ngspice's own crossing of one edge must agree with the waveform's
    variable check_tolerance 1e-12

    # Channel nodes of the loads (V); vmid is taken as vdd/2
    variable vcmi 0.25

    # Load devices, channel tied to the node named first
    variable devices {
        tg_n    {vmid sg13_lv_nmos w=100u l=0.13u ng=20}
        tg_p    {vmid sg13_lv_pmos w=160u l=0.13u ng=32}
        tg_pw   {vmid sg13_lv_pmos w=160u l=0.13u ng=32}
        nsw     {vcmi sg13_lv_nmos w=40u  l=0.13u ng=8}
        dummy   {vcmi sg13_lv_nmos w=20u  l=0.13u ng=4}
        cmfb_n  {vmid sg13_lv_nmos w=10u  l=0.13u ng=2}
        cmfb_p  {vmid sg13_lv_pmos w=20u  l=0.13u ng=4}
        wire    20f
        phi     50f
    }

    # Load devices whose body is not their supply rail: the input and
    # code-0 gates have their n-wells on vcm
    variable wells {tg_pw vmid}

    # Load of every output
    variable loads {
        p1    {tg_n tg_n cmfb_n wire}
        p1b   {tg_pw tg_pw cmfb_p wire}
        p1e   {nsw nsw wire}
        p1eb  {dummy dummy dummy dummy wire}
        p2    {cmfb_n wire}
        p2b   {cmfb_p wire}
        p2e   {nsw nsw wire}
        p2eb  {dummy dummy dummy dummy wire}
        rp    {tg_n tg_n wire}
        rpb   {tg_p tg_p wire}
        rm    {tg_n tg_n wire}
        rmb   {tg_p tg_p wire}
        r0    {tg_n tg_n wire}
        r0b   {tg_pw tg_pw wire}
        phi1  {phi}
        phi2  {phi}
    }
}

#------------------------------------------------------------------------------
# Gates
#------------------------------------------------------------------------------

# Gate pairs of a phase: kind early, main, copies or all
proc clkbench::gates {phase {kind all}} {
    variable early
    variable main
    variable copies
    if {$phase ni {1 2}} { error "phase is 1 or 2, not $phase" }
    switch $kind {
        early  { return [dict get $early $phase] }
        main   { return [dict get $main $phase] }
        copies { return [dict get $copies $phase] }
        all    { return [concat [dict get $early $phase] [dict get $main $phase] [dict get $copies $phase]] }
        default { error "gate kind is early, main, copies or all, not $kind" }
    }
}

# Every output net of the cell
proc clkbench::outputs {} {
    set nets {}
    foreach phase {1 2} {
        foreach pair [gates $phase] {
            foreach net $pair { if {$net ne ""} { lappend nets $net } }
        }
    }
    return $nets
}

# Gate selected by a code
proc clkbench::selected {dacp dacn} {
    variable table
    set key [list $dacp $dacn]
    if {![dict exists $table $key]} { error "code $key is not two bits" }
    return [dict get $table $key]
}

#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

# Clock and code timing at fclk: the first rise sits a quarter period in,
# so the run starts in phase 2, and each code is set a quarter period after
# a rise. Edges are analysed from the first fall to the last rise, which
# is given half a period to finish.
proc clkbench::timeline {fclk} {
    variable codes
    if {![benchlib::is_number $fclk] || $fclk <= 0} { error "fclk is not a positive number: $fclk" }
    set period [expr {1.0/$fclk}]
    set first [expr {$period/4.0}]
    set count [llength $codes]
    set rises {}
    set falls {}
    set sets {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend rises [expr {$first + $k*$period}]
    }
    for {set k 0} {$k < $count} {incr k} {
        lappend falls [expr {$first + $k*$period + $period/2.0}]
        lappend sets [expr {$first + $k*$period + $period/4.0}]
    }
    return [dict create period $period rises $rises falls $falls sets $sets \
        start [lindex $falls 0] stop [expr {[lindex $rises end] + $period/2.0}] \
        mean_from $first mean_to [expr {$first + $count*$period}]]
}

# Piecewise-linear source for one code bit
proc clkbench::code_pwl {bit sets} {
    variable codes
    variable edge
    set level 0
    set points [list 0 0]
    foreach code $codes time $sets {
        set next [expr {[lindex $code $bit] ? "{vdd}" : "0"}]
        lappend points [format %.6e [expr {$time - $edge/2.0}]] $level \
                       [format %.6e [expr {$time + $edge/2.0}]] $next
        set level $next
    }
    return "pwl([join $points])"
}

# Load cards of every output
proc clkbench::load_cards {} {
    variable devices
    variable wells
    variable loads
    set cards {}
    dict for {net kinds} $loads {
        set k 0
        foreach kind $kinds {
            if {![dict exists $devices $kind]} { error "no load device $kind" }
            set device [dict get $devices $kind]
            if {[llength $device] == 1} {
                lappend cards "cl_${net}_$k $net vss $device"
            } else {
                lassign $device node model
                set bulk [expr {[string match *pmos $model] ? "vdd" : "vss"}]
                if {[dict exists $wells $kind]} { set bulk [dict get $wells $kind] }
                lappend cards "xl_${net}_$k $node $net $node $bulk $model [lrange $device 2 end] m=1"
            }
            incr k
        }
    }
    return [join $cards \n]
}

# Transient deck of the cell, writing every output to waves
proc clkbench::deck {header netlist nodes vdd fclk waves} {
    variable edge
    variable max_step
    variable vcmi
    set times [timeline $fclk]
    set period [dict get $times period]
    set first [dict get $times mean_from]
    set vectors {v(clk) v(dacp) v(dacn)}
    foreach net [outputs] { lappend vectors v($net) }
    set half [expr {$vdd/2.0}]
    return [string map [list \
        @HEADER@ $header @NETLIST@ $netlist @NODES@ $nodes @VDD@ $vdd \
        @PERIOD@ [format %.6e $period] @DELAY@ [format %.6e [expr {$first - $edge/2.0}]] \
        @WIDTH@ [format %.6e [expr {$period/2.0 - $edge}]] @EDGE@ $edge \
        @DACP@ [code_pwl 0 [dict get $times sets]] @DACN@ [code_pwl 1 [dict get $times sets]] \
        @VCMI@ $vcmi @LOADS@ [load_cards] @STOP@ [format %.6e [dict get $times stop]] \
        @STEP@ $max_step @FROM@ [format %.6e $first] @TO@ [format %.6e [dict get $times mean_to]] \
        @HALF@ $half @WAVES@ $waves @VECTORS@ [join $vectors]] {* clkgen timing
.include "@HEADER@"
.include "@NETLIST@"
vsup  vdd  0 @VDD@
vgnd  vss  0 0
vmid  vmid 0 {@VDD@/2}
vcmi  vcmi 0 @VCMI@
vclk  clk  0 pulse(0 @VDD@ @DELAY@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
vdacp dacp 0 @DACP@
vdacn dacn 0 @DACN@
xdut @NODES@ clkgen
@LOADS@
.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt = 8
tran 1p @STOP@ 0 @STEP@
meas tran idd avg i(vsup) from=@FROM@ to=@TO@
meas tran check_p1_fall when v(p1)=@HALF@ fall=2
meas tran check_p2e_rise when v(p2e)=@HALF@ rise=2
wrdata @WAVES@ @VECTORS@
.endc
.end
}]
}

#------------------------------------------------------------------------------
# Waveforms
#------------------------------------------------------------------------------

# A wrdata file with a header line: dict with time and one list per vector,
# keyed by net (v(p1) becomes p1).
proc clkbench::read_waves {path} {
    if {![file isfile $path]} { error "no waveform file $path" }
    set handle [open $path]
    set header [gets $handle]
    set names [regexp -all -inline {\S+} $header]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        close $handle
        error "$path: first line is not a vector header: $header"
    }
    set keys {time}
    foreach name [lrange $names 1 end] {
        if {![regexp {^v\(([^)]+)\)$} $name -> net]} {
            close $handle
            error "$path: header entry is not a node voltage: $name"
        }
        lappend keys $net
    }
    set columns [dict create]
    foreach key $keys { dict set columns $key {} }
    set count [llength $keys]
    set previous -1.0
    set line_number 1
    while {[gets $handle line] >= 0} {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {[llength $words] != $count} {
            close $handle
            error "$path: line $line_number has [llength $words] values, not $count"
        }
        foreach key $keys value $words {
            if {![benchlib::is_number $value]} {
                close $handle
                error "$path: line $line_number: $key is not a number: $value"
            }
            dict lappend columns $key $value
        }
        set time [lindex $words 0]
        if {$time <= $previous} {
            close $handle
            error "$path: time does not rise at line $line_number"
        }
        set previous $time
    }
    close $handle
    if {[llength [dict get $columns time]] < 2} { error "$path holds no waveform" }
    return $columns
}

proc clkbench::wave {waves net} {
    if {![dict exists $waves $net]} { error "no waveform of $net" }
    return [dict get $waves $net]
}

# Crossings of level as {time direction}, direction rise or fall, linear
# between points. A point at the level counts as above it.
proc clkbench::crossings {times values level} {
    if {[llength $times] != [llength $values]} { error "times and values differ in length" }
    set out {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set above0 [expr {$v0 >= $level}]
        set above1 [expr {$v1 >= $level}]
        if {$above0 != $above1} {
            set t [expr {$t0 + ($level - $v0)*($t1 - $t0)/($v1 - $v0)}]
            lappend out [list $t [expr {$above1 ? "rise" : "fall"}]]
        }
        set t0 $t1
        set v0 $v1
    }
    return $out
}

# Value at time t, linear between points
proc clkbench::value_at {times values t} {
    set n [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} { error "time $t lies outside the waveform" }
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi)/2}]
        if {[lindex $times $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $times $lo]
    set t1 [lindex $times $hi]
    set v0 [lindex $values $lo]
    set v1 [lindex $values $hi]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0)*($t - $t0)/($t1 - $t0)}]
}

# The one crossing of a direction from t0 to t1, or "" if there is none.
# Two crossings mean a glitch, which fails.
proc clkbench::crossing_in {waves net level direction t0 t1} {
    set found {}
    foreach item [crossings [wave $waves time] [wave $waves $net] $level] {
        lassign $item t d
        if {$d eq $direction && $t >= $t0 && $t < $t1} { lappend found $t }
    }
    if {[llength $found] > 1} {
        error "$net crosses [format %.3f $level] V ($direction) [llength $found] times from [format %.4g $t0] s to [format %.4g $t1] s"
    }
    return [lindex $found 0]
}

#------------------------------------------------------------------------------
# Turn-on and turn-off
#------------------------------------------------------------------------------

# Times at which a gate pair turns on or off between t0 and t1, measured at
# vdd/2: {first last}, the earlier and later of the gate and its complement.
# A pair that does not switch gives "", and a pair of which only one half
# switches fails.
proc clkbench::switching {waves pair vdd sense t0 t1} {
    lassign $pair gate complement
    set half [expr {$vdd/2.0}]
    set gate_dir [expr {$sense eq "on" ? "rise" : "fall"}]
    set comp_dir [expr {$sense eq "on" ? "fall" : "rise"}]
    if {$sense ni {on off}} { error "sense is on or off, not $sense" }
    set times {}
    set t [crossing_in $waves $gate $half $gate_dir $t0 $t1]
    if {$t ne ""} { lappend times $t }
    set expected 1
    if {$complement ne ""} {
        incr expected
        set t [crossing_in $waves $complement $half $comp_dir $t0 $t1]
        if {$t ne ""} { lappend times $t }
    }
    if {![llength $times]} { return "" }
    if {[llength $times] != $expected} {
        error "only one half of $gate/$complement turns $sense from [format %.4g $t0] s to [format %.4g $t1] s"
    }
    set times [lsort -real $times]
    return [list [lindex $times 0] [lindex $times end]]
}

# Switching of every gate of a phase that must switch (all but the decoded
# ones): dict gate -> {first last}
proc clkbench::phase_switching {waves phase kind vdd sense t0 t1} {
    variable decoded
    set out [dict create]
    foreach pair [gates $phase $kind] {
        set gate [lindex $pair 0]
        set times [switching $waves $pair $vdd $sense $t0 $t1]
        if {$times eq ""} {
            if {$gate in $decoded} continue
            error "$gate does not turn $sense from [format %.4g $t0] s to [format %.4g $t1] s"
        }
        dict set out $gate $times
    }
    return $out
}

proc clkbench::latest {switching} {
    set best ""
    dict for {gate times} $switching {
        set t [lindex $times 1]
        if {$best eq "" || $t > [lindex $best 1]} { set best [list $gate $t] }
    }
    if {$best eq ""} { error "no gate to choose from" }
    return $best
}

proc clkbench::earliest {switching} {
    set best ""
    dict for {gate times} $switching {
        set t [lindex $times 0]
        if {$best eq "" || $t < [lindex $best 1]} { set best [list $gate $t] }
    }
    if {$best eq ""} { error "no gate to choose from" }
    return $best
}

#------------------------------------------------------------------------------
# Timing figures
#------------------------------------------------------------------------------

# Non-overlap at one clock edge that ends phase from and starts phase to:
# the first gate of phase to turning on less the last gate of phase from
# turning off. Returns {gap off_gate on_gate}.
proc clkbench::nonoverlap {waves from to vdd t0 t1} {
    set off [phase_switching $waves $from all $vdd off $t0 $t1]
    set on [phase_switching $waves $to all $vdd on $t0 $t1]
    lassign [latest $off] off_gate off_time
    lassign [earliest $on] on_gate on_time
    return [list [expr {$on_time - $off_time}] $off_gate $on_gate]
}

# Lead of the early gates of a phase at its end: the first main gate
# starting to turn off less the last early gate done turning off.
proc clkbench::early_lead {waves phase vdd t0 t1} {
    set early [phase_switching $waves $phase early $vdd off $t0 $t1]
    set main [phase_switching $waves $phase main $vdd off $t0 $t1]
    lassign [latest $early] early_gate early_time
    lassign [earliest $main] main_gate main_time
    return [list [expr {$main_time - $early_time}] $early_gate $main_gate]
}

# 10-90 % edge times of a net for every half-way crossing from t0 to t1,
# as a list of {time direction edge}. An edge that does not reach both
# levels fails.
proc clkbench::edges {waves net vdd t0 t1} {
    set times [wave $waves time]
    set values [wave $waves $net]
    set low [crossings $times $values [expr {0.1*$vdd}]]
    set high [crossings $times $values [expr {0.9*$vdd}]]
    set out {}
    foreach item [crossings $times $values [expr {0.5*$vdd}]] {
        lassign $item t direction
        if {$t < $t0 || $t >= $t1} continue
        if {$direction eq "rise"} {
            set start [last_before $low rise $t]
            set end [first_after $high rise $t]
        } else {
            set start [last_before $high fall $t]
            set end [first_after $low fall $t]
        }
        if {$start eq "" || $end eq ""} {
            error "$net $direction at [format %.4g $t] s does not swing from 10 % to 90 % of vdd"
        }
        lappend out [list $t $direction [expr {$end - $start}]]
    }
    return $out
}

proc clkbench::last_before {items direction t} {
    set found ""
    foreach item $items {
        lassign $item time d
        if {$d eq $direction && $time <= $t} { set found $time }
    }
    return $found
}

proc clkbench::first_after {items direction t} {
    foreach item $items {
        lassign $item time d
        if {$d eq $direction && $time >= $t} { return $time }
    }
    return ""
}

#------------------------------------------------------------------------------
# Decoder check
#------------------------------------------------------------------------------

# A gate pair is asserted when the gate is above vdd/2 or its complement
# below it, so that either device of the switch is more than half on.
proc clkbench::asserted {gate complement vdd} {
    set half [expr {$vdd/2.0}]
    if {$gate > $half} { return 1 }
    if {$complement ne "" && $complement < $half} { return 1 }
    return 0
}

# Faults of the decoded gates from t0 to t1: every sampled instant at which
# two decoded gates are asserted, or one is asserted together with a
# phase-1 gate, and every phase 2 (found from p2e) at whose middle the
# asserted decoded gates differ from the one the code selects. Returns a
# dict with faults, the instants and phases at fault, and the codes seen.
proc clkbench::decode_check {waves vdd t0 t1} {
    variable decoded
    set times [wave $waves time]
    set nets [dict create]
    foreach gate $decoded {
        dict set nets $gate [list [wave $waves $gate] [wave $waves ${gate}b]]
    }
    set phase1 {}
    foreach pair [gates 1 early] { lappend phase1 $pair }
    foreach pair [gates 1 main] { lappend phase1 $pair }
    set phase1_waves {}
    foreach pair $phase1 {
        lappend phase1_waves [list [wave $waves [lindex $pair 0]] [wave $waves [lindex $pair 1]]]
    }

    # Sampled instants
    set instants {}
    set index 0
    foreach t $times {
        if {$t >= $t0 && $t <= $t1} {
            set on {}
            foreach gate $decoded {
                lassign [dict get $nets $gate] gate_wave comp_wave
                if {[asserted [lindex $gate_wave $index] [lindex $comp_wave $index] $vdd]} {
                    lappend on $gate
                }
            }
            set in_phase1 0
            foreach pair $phase1_waves {
                lassign $pair gate_wave comp_wave
                if {[asserted [lindex $gate_wave $index] [lindex $comp_wave $index] $vdd]} {
                    set in_phase1 1
                }
            }
            if {[llength $on] > 1 || ([llength $on] && $in_phase1)} {
                lappend instants [list $t $on $in_phase1]
            }
        }
        incr index
    }

    # Middle of every phase 2
    set half [expr {$vdd/2.0}]
    set rises {}
    set phases {}
    set codes {}
    foreach item [crossings $times [wave $waves p2e] $half] {
        lassign $item t direction
        if {$t < $t0 || $t > $t1} continue
        if {$direction eq "rise"} {
            lappend rises $t
        } elseif {[llength $rises]} {
            set middle [expr {([lindex $rises end] + $t)/2.0}]
            set code {}
            foreach bit {dacp dacn} {
                lappend code [expr {[value_at $times [wave $waves $bit] $middle] > $half}]
            }
            lappend codes $code
            set want [selected {*}$code]
            set on {}
            foreach gate $decoded {
                lassign [dict get $nets $gate] gate_wave comp_wave
                if {[asserted [value_at $times $gate_wave $middle] [value_at $times $comp_wave $middle] $vdd]} {
                    lappend on $gate
                }
            }
            if {$on ne [list $want]} {
                lappend phases [list $middle $code $want $on]
            }
        }
    }
    if {![llength $codes]} { error "no whole phase 2 from [format %.4g $t0] s to [format %.4g $t1] s" }
    return [dict create faults [expr {[llength $instants] + [llength $phases]}] \
        instants $instants phases $phases codes $codes]
}

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

# Every figure of a run, from its waveforms and ngspice log
proc clkbench::figures {waves log vdd fclk} {
    variable codes
    variable check_tolerance
    set times [timeline $fclk]
    set period [dict get $times period]
    set half_period [expr {$period/2.0}]
    set start [dict get $times start]
    set stop [dict get $times stop]

    # ngspice's crossings against the waveform's
    set half [expr {$vdd/2.0}]
    foreach {name net direction} {check_p1_fall p1 fall check_p2e_rise p2e rise} {
        set expected [benchlib::printed $log $name]
        set found {}
        foreach item [crossings [wave $waves time] [wave $waves $net] $half] {
            if {[lindex $item 1] eq $direction} { lappend found [lindex $item 0] }
        }
        if {[llength $found] < 2} { error "$net has fewer than two $direction crossings" }
        if {abs([lindex $found 1] - $expected) > $check_tolerance} {
            error "$net $direction crossing read as [lindex $found 1] s, ngspice gives $expected s"
        }
    }

    # Non-overlap and early lead at every analysed edge
    set gaps [dict create]
    set directions [dict create]
    set leads [dict create]
    foreach t [dict get $times falls] {
        set t1 [expr {$t + $half_period}]
        lassign [nonoverlap $waves 1 2 $vdd $t $t1] gap off on
        dict set gaps "$off off to $on on at [format %.4g $t] s" $gap
        dict lappend directions 12 $gap
        lassign [early_lead $waves 1 $vdd $t $t1] lead early main
        dict set leads "$early to $main at [format %.4g $t] s" $lead
    }
    foreach t [lrange [dict get $times rises] 1 end] {
        set t1 [expr {min($t + $half_period, $stop)}]
        lassign [nonoverlap $waves 2 1 $vdd $t $t1] gap off on
        dict set gaps "$off off to $on on at [format %.4g $t] s" $gap
        dict lappend directions 21 $gap
        lassign [early_lead $waves 2 $vdd $t $t1] lead early main
        dict set leads "$early to $main at [format %.4g $t] s" $lead
    }

    # Edges of every output
    set slopes [dict create]
    foreach net [outputs] {
        foreach item [edges $waves $net $vdd $start $stop] {
            lassign $item t direction edge
            dict set slopes "$net $direction at [format %.4g $t] s" $edge
        }
    }

    # Decoder
    set decode [decode_check $waves $vdd $start $stop]
    if {[llength [dict get $decode codes]] != [llength $codes]} {
        error "[llength [dict get $decode codes]] phases 2 found, [llength $codes] codes driven"
    }
    foreach code $codes {
        if {$code ni [dict get $decode codes]} { error "code $code was never read in a phase 2" }
    }

    lassign [benchlib::least $gaps] gap_where gap_min
    lassign [benchlib::greatest $gaps] - gap_max
    lassign [benchlib::least $leads] lead_where lead_min
    lassign [benchlib::greatest $slopes] slope_where slope_max
    set gap12 [lindex [lsort -real [dict get $directions 12]] 0]
    set gap21 [lindex [lsort -real [dict get $directions 21]] 0]
    set idd [expr {-[benchlib::printed $log idd]}]

    return [dict create \
        nonoverlap_min_ns [expr {$gap_min*1e9}] \
        nonoverlap_max_ns [expr {$gap_max*1e9}] \
        nonoverlap_12_ns  [expr {$gap12*1e9}] \
        nonoverlap_21_ns  [expr {$gap21*1e9}] \
        early_lead_min_ns [expr {$lead_min*1e9}] \
        edge_max_ns       [expr {$slope_max*1e9}] \
        idd_ma            [expr {$idd*1e3}] \
        decode_faults     [dict get $decode faults] \
        notes [list "least non-overlap: $gap_where" "least early lead: $lead_where" \
                    "slowest edge: $slope_where"] \
        decode $decode]
}

#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------

# The kit's .spiceinit loads the PSP model. Under signoff its own is in
# place. A copy made here keeps ngspice to one thread, because the runs
# share the machine's cores.
proc clkbench::spiceinit {folder} {
    if {[info exists ::env(SPICE_USERINIT_DIR)] && $::env(SPICE_USERINIT_DIR) ne ""} return
    set source [file join [benchlib::env PDK_ROOT] ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $source]} { error "kit spiceinit not found: $source" }
    set target [file join $folder .spiceinit]
    file copy -force $source $target
    set handle [open $target a]
    puts $handle "set num_threads=1"
    close $handle
    set ::env(SPICE_USERINIT_DIR) [file normalize $folder]
    set ::env(PDK) ihp-sg13g2
}

# One run of the cell in netlist at fclk: the figures dict
proc clkbench::run {folder header netlist vdd fclk} {
    foreach value [list $vdd $fclk] {
        if {![benchlib::is_number $value] || $value <= 0} { error "supply or clock is not a positive number: $value" }
    }
    spiceinit $folder
    set text [benchlib::readfile $netlist]
    set wiring [dict create vdd vdd vss vss clk clk dacp dacp dacn dacn]
    foreach net [outputs] { dict set wiring $net $net }
    set nodes [benchlib::instance_nodes $text clkgen $wiring]
    set waves [file join $folder clkgen_waves.out]
    file delete $waves
    set log [benchlib::ngspice $folder clkgen [deck $header $netlist [join $nodes] $vdd $fclk $waves]]
    return [figures [read_waves $waves] $log $vdd $fclk]
}
