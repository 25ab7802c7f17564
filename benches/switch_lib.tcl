#------------------------------------------------------------------------------
# switch_lib.tcl    Switch on-resistance, charge injection and sizing
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] benchlib.tcl]

namespace eval switchbench {
    variable c1        0.91e-12
    variable tau_limit 0.25e-9
    variable vcmi      0.25
    variable step      0.01
    variable probe     1e-3
    variable edge      100e-12

    # Sizing aims under the limit by this factor to leave room for the
    # wiring resistance, which the capacitance-only extraction leaves out.
    variable margin    0.95

    # The top-plate switch gets what the transmission gate leaves of the
    # phase-2 time constant, so that the pair stays within tau_limit.
    # prim_tgate_mid is prim_tgate as the integrator's input and code-0
    # gates use it, n-well on vdd/2 and swept 0.25 V either side of it.
    variable cells {
        prim_tgate     {cell prim_tgate   ports {a b clk clkb vdd vss}  low 0.1   high -0.1 ron_limit 150.0}
        prim_tgate_mid {cell prim_tgate   ports {a b clk clkb vmid vss} low -0.25 high 0.25 from mid ron_limit 150.0}
        prim_nswitch   {cell prim_nswitch ports {a b clk clkb vss}      low 0.15  high 0.4  ron_limit 124.0}
    }

    variable corners {
        tt {section mos_tt temp 27  vdd 1.2}
        ss {section mos_ss temp 85  vdd 1.08}
        ff {section mos_ff temp -40 vdd 1.32}
    }
}

#------------------------------------------------------------------------------
# Cells and corners
#------------------------------------------------------------------------------

proc switchbench::cell {name key} {
    variable cells
    if {![dict exists $cells $name]} { error "no switch cell $name (known: [dict keys $cells])" }
    return [dict get $cells $name $key]
}

# Input range of a cell at supply vdd. A negative high end counts down from
# vdd, and a cell swept from mid takes both ends from vdd/2.
proc switchbench::range {name vdd} {
    variable cells
    if {![benchlib::is_number $vdd] || $vdd <= 0} { error "supply is not a positive number: $vdd" }
    set low [cell $name low]
    set high [cell $name high]
    if {[dict exists $cells $name from]} {
        if {[cell $name from] ne "mid"} { error "$name is swept from [cell $name from], not mid" }
        set low [expr {round(($vdd/2.0 + $low)*1e4)/1e4}]
        set high [expr {round(($vdd/2.0 + $high)*1e4)/1e4}]
    } elseif {$high < 0} {
        set high [expr {round(($vdd + $high)*1e4)/1e4}]
    }
    if {$high <= $low} { error "input range of $name is empty at vdd = $vdd" }
    return [list $low $high]
}

proc switchbench::corner {name} {
    variable corners
    if {![dict exists $corners $name]} { error "no corner $name (known: [dict keys $corners])" }
    return [dict get $corners $name]
}

# Model header of a corner for the runs outside signoff
proc switchbench::header {folder name} {
    set root [benchlib::env PDK_ROOT]
    set library [file join $root ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    if {![file isfile $library]} { error "kit model library not found: $library" }
    set settings [corner $name]
    set path [file join $folder header_$name.spice]
    benchlib::writefile $path [join [list \
        "* $name" \
        ".lib $library [dict get $settings section]" \
        ".temp [dict get $settings temp]" \
        ".param vdd=[dict get $settings vdd]" ""] \n]
    return $path
}

# The kit's .spiceinit loads the PSP model. Under signoff its own is in place.
proc switchbench::spiceinit {folder} {
    if {[info exists ::env(SPICE_USERINIT_DIR)] && $::env(SPICE_USERINIT_DIR) ne ""} return
    set source [file join [benchlib::env PDK_ROOT] ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $source]} { error "kit spiceinit not found: $source" }
    file copy -force $source [file join $folder .spiceinit]
    set ::env(SPICE_USERINIT_DIR) [file normalize $folder]

    # the kit's file finds its models through PDK, which may name another kit
    set ::env(PDK) ihp-sg13g2
}

#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------

proc switchbench::instance {name} {
    return "xdut [join [cell $name ports]] [cell $name cell]"
}

# Both clocks are static here. A is swept and B follows it by the probe step.
proc switchbench::ron_deck {name header netlist vdd output} {
    variable step
    variable probe
    lassign [range $name $vdd] low high
    return [string map [list @NAME@ $name @HEADER@ $header @NETLIST@ $netlist \
        @DUT@ [instance $name] @LOW@ $low @HIGH@ $high @STEP@ $step @PROBE@ $probe \
        @OUTPUT@ $output] {* @NAME@ on-resistance
.include "@HEADER@"
.include "@NETLIST@"
vsup  vdd  0 {vdd}
vmid  vmid 0 {vdd/2}
vgnd  vss  0 0
vclk  clk  0 {vdd}
vclkb clkb 0 0
va    a    0 0
vprobe b   a @PROBE@
@DUT@
.control
set noaskquit
set wr_singlescale
set numdgt = 7
dc va @LOW@ @HIGH@ @STEP@
let ron = @PROBE@/abs(i(vprobe))
wrdata @OUTPUT@ ron
.endc
.end
}]
}

# C1 hangs on B while A is held at vin. The clocks turn the switch off at
# 1 ns. With clocked 0 the complementary clock stays low, so the dummies of
# the NMOS switch never turn on and inject nothing.
proc switchbench::charge_deck {name header netlist vin clocked} {
    variable c1
    variable edge
    set rise [expr {$clocked ? "pwl(0 0 1n 0 {1n+$edge} {vdd})" : "0"}]
    return [string map [list @NAME@ $name @HEADER@ $header @NETLIST@ $netlist \
        @DUT@ [instance $name] @VIN@ $vin @C1@ $c1 @EDGE@ $edge @RISE@ $rise] {* @NAME@ charge injection at vin = @VIN@
.include "@HEADER@"
.include "@NETLIST@"
vsup  vdd  0 {vdd}
vmid  vmid 0 {vdd/2}
vgnd  vss  0 0
vclk  clk  0 pwl(0 {vdd} 1n {vdd} {1n+@EDGE@} 0)
vclkb clkb 0 @RISE@
va    a    0 @VIN@
c1    b    0 @C1@
@DUT@
.control
set noaskquit
tran 1p 3n
meas tran vbefore find v(b) at=0.9n
meas tran vafter find v(b) at=2.9n
meas tran qclk integ i(vclk) from=0.9n to=2.9n
print vbefore vafter qclk
.endc
.end
}]
}

#------------------------------------------------------------------------------
# Results
#------------------------------------------------------------------------------

# Rows {vin ron} of a wrdata file; vin must rise and ron be positive
proc switchbench::read_sweep {path} {
    if {![file isfile $path]} { error "no sweep output $path" }
    set rows {}
    foreach line [split [benchlib::readfile $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {[llength $words] != 2} { error "$path: line is not vin ron: $line" }
        foreach value $words {
            if {![benchlib::is_number $value]} { error "$path: value is not a number: $value" }
        }
        lassign $words vin ron
        if {$ron <= 0} { error "$path: on-resistance is not positive at $vin V: $ron" }
        if {[llength $rows] && $vin <= [lindex $rows end 0]} { error "$path: input does not rise at $vin V" }
        lappend rows [list $vin $ron]
    }
    if {![llength $rows]} { error "$path holds no data" }
    return $rows
}

# The row of greatest on-resistance, as {vin ron}
proc switchbench::worst {rows} {
    if {![llength $rows]} { error "no on-resistance to choose from" }
    set values [dict create]
    foreach row $rows {
        if {[llength $row] != 2} { error "row is not vin ron: $row" }
        if {![benchlib::is_number [lindex $row 0]] || ![benchlib::is_number [lindex $row 1]]} {
            error "row is not numeric: $row"
        }
        dict set values {*}$row
    }
    return [benchlib::greatest $values]
}

# Charge left on C1 by the turn-off (C)
proc switchbench::injected {vbefore vafter} {
    variable c1
    foreach value [list $vbefore $vafter] {
        if {![benchlib::is_number $value]} { error "node voltage is not a number: $value" }
    }
    return [expr {$c1*($vafter - $vbefore)}]
}

# Fails unless value is a number at or under limit
proc switchbench::within {what value limit} {
    if {![benchlib::is_number $value]} { error "$what is not a number: $value" }
    if {![benchlib::is_number $limit]} { error "limit of $what is not a number: $limit" }
    if {$value > $limit} { error "$what is [format %.4g $value], over the limit of [format %.4g $limit]" }
    return $value
}

# Phase-2 time constant of C1 through both switches (s)
proc switchbench::tau {ron_bottom ron_top} {
    variable c1
    foreach value [list $ron_bottom $ron_top] {
        if {![benchlib::is_number $value] || $value <= 0} { error "on-resistance is not a positive number: $value" }
    }
    return [expr {($ron_bottom + $ron_top)*$c1}]
}

#------------------------------------------------------------------------------
# Measurements
#------------------------------------------------------------------------------

proc switchbench::measure_ron {name folder header netlist vdd} {
    set output [file join $folder ron_$name.out]
    file delete $output
    benchlib::ngspice $folder ron_$name [ron_deck $name $header $netlist $vdd $output]
    return [read_sweep $output]
}

# Returns {charge clock_charge} in C
proc switchbench::measure_charge {name folder header netlist vin clocked} {
    set run charge_${name}_[string map {. p - m} $vin]_$clocked
    set log [benchlib::ngspice $folder $run [charge_deck $name $header $netlist $vin $clocked]]
    set charge [injected [benchlib::printed $log vbefore] [benchlib::printed $log vafter]]
    return [list $charge [benchlib::printed $log qclk]]
}

# Figures of one cell at one corner, printed as name = value
proc switchbench::figures {name folder header netlist vdd} {
    variable vcmi
    set rows [measure_ron $name $folder $header $netlist $vdd]
    lassign [worst $rows] vin ron
    set figures [dict create ron_max_ohm $ron ron_worst_v $vin]

    if {$name eq "prim_nswitch"} {
        dict set figures q_inj_fc [expr {abs([lindex [measure_charge $name $folder $header $netlist $vcmi 1] 0])*1e15}]
        dict set figures q_inj_idle_fc [expr {abs([lindex [measure_charge $name $folder $header $netlist $vcmi 0] 0])*1e15}]
    } else {
        lassign [range $name $vdd] low high
        set largest 0.0
        foreach vin [list $low [expr {$vdd/2.0}] $high] {
            set charge [lindex [measure_charge $name $folder $header $netlist $vin 1] 0]
            set largest [expr {max($largest, abs($charge))}]
        }
        dict set figures q_inj_fc [expr {$largest*1e15}]
    }
    return $figures
}

#------------------------------------------------------------------------------
# Sizing
#------------------------------------------------------------------------------

# One finger of each type, width w and length l, both on at the same input
proc switchbench::finger_deck {header w l low high output} {
    variable step
    variable probe
    return [string map [list @HEADER@ $header @W@ $w @L@ $l @LOW@ $low @HIGH@ $high \
        @STEP@ $step @PROBE@ $probe @OUTPUT@ $output] {* one-finger conductance
.include "@HEADER@"
vsup  vdd  0 {vdd}
vclk  clk  0 {vdd}
va    a    0 0
vn    bn   a @PROBE@
vp    bp   a @PROBE@
xn    a clk bn 0   sg13_lv_nmos w=@W@u l=@L@u ng=1 m=1
xp    a 0   bp vdd sg13_lv_pmos w=@W@u l=@L@u ng=1 m=1
.control
set noaskquit
set wr_singlescale
set numdgt = 7
dc va @LOW@ @HIGH@ @STEP@
let gn = abs(i(vn))/@PROBE@
let gp = abs(i(vp))/@PROBE@
wrdata @OUTPUT@ gn gp
.endc
.end
}]
}

# Rows {vin gn gp} of a finger sweep
proc switchbench::read_fingers {path} {
    if {![file isfile $path]} { error "no sweep output $path" }
    set rows {}
    foreach line [split [benchlib::readfile $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {[llength $words] != 3} { error "$path: line is not vin gn gp: $line" }
        foreach value $words {
            if {![benchlib::is_number $value]} { error "$path: value is not a number: $value" }
        }
        lappend rows $words
    }
    if {![llength $rows]} { error "$path holds no data" }
    return $rows
}

proc switchbench::measure_fingers {folder corner w l low high} {
    set header [header $folder $corner]
    set output [file join $folder fingers_$corner.out]
    file delete $output
    benchlib::ngspice $folder fingers_$corner [finger_deck $header $w $l $low $high $output]
    return [read_fingers $output]
}

# The rows of a curve with vin from low to high
proc switchbench::clip {curve low high} {
    set rows {}
    foreach row $curve {
        set vin [lindex $row 0]
        if {$vin >= $low - 1e-9 && $vin <= $high + 1e-9} { lappend rows $row }
    }
    if {![llength $rows]} { error "no point of the curve lies from $low to $high V" }
    return $rows
}

# Greatest on-resistance of nfn NMOS and nfp PMOS fingers in parallel over
# every curve, as {vin ron}. curves: list of rows {vin gn gp}.
proc switchbench::parallel_worst {curves nfn nfp} {
    set rows {}
    set found ""
    foreach curve $curves {
        foreach row $curve {
            lassign $row vin gn gp
            set conductance [expr {$nfn*$gn + $nfp*$gp}]
            if {$conductance <= 0} { error "no conductance at $vin V with $nfn and $nfp fingers" }
            set candidate [list $vin [expr {1.0/$conductance}]]
            if {$found eq "" || [lindex $candidate 1] > [lindex $found 1]} { set found $candidate }
        }
    }
    if {$found eq ""} { error "no conductance curve to size from" }
    return $found
}

# The fewest fingers (nfn + nfp) whose worst on-resistance meets the limit;
# of equal counts the lower on-resistance wins. Returns {nfn nfp vin ron}.
proc switchbench::pick_tgate {curves limit most} {
    set best ""
    for {set nfn 1} {$nfn <= $most} {incr nfn} {
        for {set nfp 1} {$nfp <= $most} {incr nfp} {
            lassign [parallel_worst $curves $nfn $nfp] vin ron
            if {$ron > $limit} continue
            set total [expr {$nfn + $nfp}]
            if {$best eq "" || $total < [lindex $best 0] ||
                ($total == [lindex $best 0] && $ron < [lindex $best 4])} {
                set best [list $total $nfn $nfp $vin $ron]
            }
        }
    }
    if {$best eq ""} { error "no transmission gate of up to $most fingers a side meets $limit ohm" }
    return [lrange $best 1 end]
}

# The fewest NMOS fingers, even so that the dummies are half the switch,
# that meet the limit. Returns {nf vin ron}.
proc switchbench::pick_nswitch {curves limit most} {
    for {set nf 2} {$nf <= $most} {incr nf 2} {
        lassign [parallel_worst $curves $nf 0] vin ron
        if {$ron <= $limit} { return [list $nf $vin $ron] }
    }
    error "no NMOS switch of up to $most fingers meets $limit ohm"
}
