#------------------------------------------------------------------------------
# switch_size.tcl    Switch sizing and corner table
#------------------------------------------------------------------------------
# Run from the project root: tclsh benches/switch_size.tcl ?folder?

source [file join [file dirname [file normalize [info script]]] switch_lib.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
if {$argc > 1} {
    puts stderr "usage: tclsh benches/switch_size.tcl ?folder?"
    exit 2
}
set folder [file join $root build switches size]
if {$argc == 1} { set folder [file normalize [lindex $argv 0]] }
file mkdir $folder
switchbench::spiceinit $folder

foreach name {prim_tgate prim_nswitch} {
    source [file join $root cells $name sizes.tcl]
}
set tgate   $prim_tgate::sizes
set nswitch $prim_nswitch::sizes
set most    40
set misses  {}

#------------------------------------------------------------------------------
# Finger counts
#------------------------------------------------------------------------------

set tgate_curves {}
set nswitch_curves {}
foreach corner {tt ss ff} {
    set vdd [dict get [switchbench::corner $corner] vdd]
    lassign [switchbench::range prim_tgate $vdd] low high
    lappend tgate_curves [switchbench::measure_fingers $folder $corner \
        [dict get $tgate w] [dict get $tgate l] $low $high]
    lassign [switchbench::range prim_nswitch $vdd] low high
    lappend nswitch_curves [switchbench::measure_fingers $folder $corner \
        [dict get $nswitch w] [dict get $nswitch l] $low $high]
}

set target [expr {$switchbench::margin*[switchbench::cell prim_tgate ron_limit]}]
lassign [switchbench::pick_tgate $tgate_curves $target $most] nfn nfp vin ron
puts [format "prim_tgate    pick nfn %d nfp %d, %.1f ohm at %.2f V (aim %.1f ohm)" $nfn $nfp $ron $vin $target]
if {$nfn != [dict get $tgate nfn] || $nfp != [dict get $tgate nfp]} {
    lappend misses "prim_tgate sizes.tcl holds nfn [dict get $tgate nfn] nfp [dict get $tgate nfp], the pick is nfn $nfn nfp $nfp"
}

set target [expr {$switchbench::margin*[switchbench::cell prim_nswitch ron_limit]}]
lassign [switchbench::pick_nswitch $nswitch_curves $target $most] nf vin ron
puts [format "prim_nswitch  pick nf %d, %.1f ohm at %.2f V (aim %.1f ohm)" $nf $ron $vin $target]
if {$nf != [dict get $nswitch nf]} {
    lappend misses "prim_nswitch sizes.tcl holds nf [dict get $nswitch nf], the pick is nf $nf"
}

#------------------------------------------------------------------------------
# Corner table of the schematics
#------------------------------------------------------------------------------

puts ""
puts [format "%-6s %-13s %12s %8s %10s %14s" corner cell ron_max_ohm at_v q_inj_fc q_inj_idle_fc]
foreach corner {tt ss ff} {
    set header [switchbench::header $folder $corner]
    set vdd [dict get [switchbench::corner $corner] vdd]
    set worst {}
    foreach name {prim_tgate prim_nswitch} {
        set netlist [file join $root cells $name $name.spice]
        set figures [switchbench::figures $name $folder $header $netlist $vdd]
        set idle [expr {[dict exists $figures q_inj_idle_fc] ? [format %.2f [dict get $figures q_inj_idle_fc]] : "-"}]
        puts [format "%-6s %-13s %12.1f %8.2f %10.2f %14s" $corner $name \
            [dict get $figures ron_max_ohm] [dict get $figures ron_worst_v] \
            [dict get $figures q_inj_fc] $idle]
        dict set worst $name [dict get $figures ron_max_ohm]
        if {[catch {switchbench::within "$name on-resistance at $corner" \
                [dict get $figures ron_max_ohm] [switchbench::cell $name ron_limit]} message]} {
            lappend misses $message
        }
    }
    set tau [switchbench::tau [dict get $worst prim_tgate] [dict get $worst prim_nswitch]]
    puts [format "%-6s %-13s %12s %8s  tau %.3f ns" $corner pair "" "" [expr {$tau*1e9}]]
    if {[catch {switchbench::within "tau at $corner (ns)" [expr {$tau*1e9}] \
            [expr {$switchbench::tau_limit*1e9}]} message]} {
        lappend misses $message
    }
}

if {[llength $misses]} {
    puts ""
    foreach miss $misses { puts "MISS $miss" }
    exit 1
}
