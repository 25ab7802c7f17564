#------------------------------------------------------------------------------
# switches.test    Switch bench, sizing and layout argument tests
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches switch_lib.tcl]
lappend auto_path [file join $root lib]
package require rivetcells

set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }

set temporary /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} { set temporary $env(TMPDIR) }
set scratch [file join $temporary switches_test.[pid]]
file delete -force $scratch
file mkdir $scratch

proc write_case {name text} {
    set path [file join $::scratch $name]
    benchlib::writefile $path $text
    return $path
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance*abs($b)}
}

#------------------------------------------------------------------------------
# Sweep output
#------------------------------------------------------------------------------

test sweep-read {rows of vin and on-resistance} -body {
    switchbench::read_sweep [write_case good.out " 1.0e-01  1.2e+02\n 2.0e-01  1.5e+02\n"]
} -result {{1.0e-01 1.2e+02} {2.0e-01 1.5e+02}}

test sweep-missing {a sweep that wrote nothing fails} -body {
    switchbench::read_sweep [file join $scratch none.out]
} -returnCodes error -match glob -result {no sweep output*}

test sweep-empty {an empty sweep fails} -body {
    switchbench::read_sweep [write_case empty.out "\n"]
} -returnCodes error -match glob -result {*holds no data}

test sweep-garbled {a line of three words fails} -body {
    switchbench::read_sweep [write_case three.out "0.1 120\n0.2 150 7\n"]
} -returnCodes error -match glob -result {*not vin ron*}

test sweep-nan {a value ngspice could not compute fails} -body {
    switchbench::read_sweep [write_case nan.out "0.1 120\n0.2 nan\n"]
} -returnCodes error -match glob -result {*not a number*}

test sweep-falling {an input that does not rise fails} -body {
    switchbench::read_sweep [write_case falling.out "0.2 120\n0.1 150\n"]
} -returnCodes error -match glob -result {*does not rise*}

test sweep-negative {a negative on-resistance fails} -body {
    switchbench::read_sweep [write_case negative.out "0.1 120\n0.2 -150\n"]
} -returnCodes error -match glob -result {*not positive*}

#------------------------------------------------------------------------------
# Worst input voltage
#------------------------------------------------------------------------------

test worst-rising {the greater on-resistance wins when it comes last} -body {
    switchbench::worst {{0.1 100.0} {0.5 200.0}}
} -result {0.5 200.0}

test worst-falling {the greater on-resistance wins when it comes first} -body {
    switchbench::worst {{0.5 200.0} {0.1 100.0}}
} -result {0.5 200.0}

test worst-garbled {a row that is not numeric fails} -body {
    switchbench::worst {{0.1 100.0} {0.5 high}}
} -returnCodes error -match glob -result {*not numeric*}

test worst-empty {no rows fail} -body {
    switchbench::worst {}
} -returnCodes error -match glob -result {no on-resistance*}

#------------------------------------------------------------------------------
# Limits
#------------------------------------------------------------------------------

test limit-at {the transmission gate at its limit passes} -body {
    switchbench::within ron 150.0 [switchbench::cell prim_tgate ron_limit]
} -result 150.0

test limit-past {the transmission gate just past its limit fails} -body {
    switchbench::within ron 150.01 [switchbench::cell prim_tgate ron_limit]
} -returnCodes error -match glob -result {*over the limit*}

test limit-past-nswitch {the NMOS switch just past its limit fails} -body {
    switchbench::within ron 124.01 [switchbench::cell prim_nswitch ron_limit]
} -returnCodes error -match glob -result {*over the limit*}

test limit-garbled {a figure that is not a number fails} -body {
    switchbench::within ron 1.2e+0x2 150.0
} -returnCodes error -match glob -result {*not a number*}

test tau-limits {both switches at their limits keep the pair within tau} -body {
    set tau [switchbench::tau [switchbench::cell prim_tgate ron_limit] [switchbench::cell prim_nswitch ron_limit]]
    expr {$tau <= $switchbench::tau_limit}
} -result 1

test tau-past {one ohm more on the NMOS switch takes the pair past tau} -body {
    set tau [switchbench::tau [switchbench::cell prim_tgate ron_limit] [expr {[switchbench::cell prim_nswitch ron_limit] + 1}]]
    switchbench::within tau [expr {$tau*1e9}] [expr {$switchbench::tau_limit*1e9}]
} -returnCodes error -match glob -result {*over the limit*}

test tau-garbled {a missing on-resistance fails} -body {
    switchbench::tau 150.0 ""
} -returnCodes error -match glob -result {*not a positive number*}

#------------------------------------------------------------------------------
# Ranges and charge
#------------------------------------------------------------------------------

test range-tgate {the gate is swept to 0.1 V from either rail} -body {
    list [switchbench::range prim_tgate 1.08] [switchbench::range prim_tgate 1.32]
} -result {{0.1 0.98} {0.1 1.22}}

test range-tgate-mid {the gate with its n-well on vdd/2 is swept 0.25 V either side of it} -body {
    list [switchbench::range prim_tgate_mid 1.08] [switchbench::range prim_tgate_mid 1.32]
} -result {{0.29 0.79} {0.41 0.91}}

test instance-tgate-mid {the mid-supply gate is prim_tgate with its n-well on vmid} -body {
    switchbench::instance prim_tgate_mid
} -result {xdut a b clk clkb vmid vss prim_tgate}

test range-from-garbled {a cell swept from anything but mid fails} -body {
    set saved $switchbench::cells
    dict set switchbench::cells prim_tgate_mid from vdd
    catch {switchbench::range prim_tgate_mid 1.08} message
    set switchbench::cells $saved
    set message
} -result {prim_tgate_mid is swept from vdd, not mid}

test range-nswitch {the NMOS switch is swept around vcmi} -body {
    switchbench::range prim_nswitch 1.08
} -result {0.15 0.4}

test range-garbled {a supply that is not a number fails} -body {
    switchbench::range prim_tgate 1.08V
} -returnCodes error -match glob -result {*not a positive number*}

test range-unknown {a cell that is not a switch fails} -body {
    switchbench::range prim_diffpair 1.2
} -returnCodes error -match glob -result {no switch cell*}

test corner-unknown {a corner that is not defined fails} -body {
    switchbench::corner nokit
} -returnCodes error -match glob -result {no corner nokit*}

test charge-sign {a falling node gives a negative charge on C1} -body {
    format %.3g [switchbench::injected 0.25 0.24]
} -result -9.1e-15

test charge-garbled {a missing node voltage fails} -body {
    switchbench::injected 0.25 ""
} -returnCodes error -match glob -result {*not a number*}

#------------------------------------------------------------------------------
# Sizing picks
#------------------------------------------------------------------------------

# One finger of NMOS gives 2 mS at 0.1 V and nothing at 0.9 V; one of PMOS
# the reverse with 1 mS: 100 ohm needs 5 NMOS and 10 PMOS fingers.
set split {{{0.1 2e-3 0.0} {0.9 0.0 1e-3}}}

test parallel-rising {the worst point is found when it comes last} -body {
    lassign [switchbench::parallel_worst {{{0.1 2e-3 0.0} {0.9 0.0 1e-3}}} 10 5] vin ron
    list $vin [format %.1f $ron]
} -result {0.9 200.0}

test parallel-falling {the worst point is found when it comes first} -body {
    lassign [switchbench::parallel_worst {{{0.9 0.0 1e-3} {0.1 2e-3 0.0}}} 10 5] vin ron
    list $vin [format %.1f $ron]
} -result {0.9 200.0}

test parallel-corners {the worst corner wins in either order} -body {
    set low {{0.5 1e-3 1e-3}}
    set high {{0.5 2e-3 2e-3}}
    list [format %.1f [lindex [switchbench::parallel_worst [list $low $high] 1 1] 1]] \
         [format %.1f [lindex [switchbench::parallel_worst [list $high $low] 1 1] 1]]
} -result {500.0 500.0}

test pick-tgate-at {the fewest fingers that meet the limit exactly} -body {
    lrange [switchbench::pick_tgate $split 100.0 40] 0 1
} -result {5 10}

test pick-tgate-past {just under that limit one more finger a side is needed} -body {
    lrange [switchbench::pick_tgate $split 99.99 40] 0 1
} -result {6 11}

test pick-tgate-none {a limit no size meets fails} -body {
    switchbench::pick_tgate $split 1.0 40
} -returnCodes error -match glob -result {no transmission gate*}

test pick-nswitch-at {an even finger count that meets the limit exactly} -body {
    lindex [switchbench::pick_nswitch {{{0.2 1e-3 0.0} {0.4 1e-3 0.0}}} 250.0 40] 0
} -result 4

test pick-nswitch-past {just under that limit the next even count is needed} -body {
    lindex [switchbench::pick_nswitch {{{0.2 1e-3 0.0} {0.4 1e-3 0.0}}} 249.99 40] 0
} -result 6

test clip-range {only the points in the range are kept} -body {
    switchbench::clip {{0.1 1 1} {0.15 2 2} {0.4 3 3} {0.45 4 4}} 0.15 0.4
} -result {{0.15 2 2} {0.4 3 3}}

test clip-empty {a range with no point fails} -body {
    switchbench::clip {{0.1 1 1}} 0.15 0.4
} -returnCodes error -match glob -result {no point*}

test fingers-garbled {a finger sweep line of two words fails} -body {
    switchbench::read_fingers [write_case fingers.out "0.1 1e-3 2e-3\n0.2 1e-3\n"]
} -returnCodes error -match glob -result {*not vin gn gp*}

#------------------------------------------------------------------------------
# Sizes files against the schematics
#------------------------------------------------------------------------------

# Devices of a cell's schematic as name -> {d g s b model w l ng}
proc schematic_devices {name} {
    set text [benchlib::readfile [file join $::root cells $name $name.spice]]
    set devices [dict create]
    foreach card [dict get [benchlib::subckt $text $name] body] {
        set words [regexp -all -inline {\S+} $card]
        set entry [lrange $words 1 5]
        foreach key {w l ng} {
            if {![regexp -nocase "\\m$key=(\[0-9.\]+)u?\\M" $card -> value]} {
                error "$name: no $key on $card"
            }
            lappend entry [expr {double($value)}]
        }
        dict set devices [lindex $words 0] $entry
    }
    return $devices
}

proc cell_sizes {name} {
    namespace eval ::$name {}
    source [file join $::root cells $name sizes.tcl]
    return [set ::${name}::sizes]
}

test sizes-tgate {the gate schematic holds the sizes of its layout} -body {
    set size [cell_sizes prim_tgate]
    dict with size {}
    set devices [schematic_devices prim_tgate]
    list [lrange [dict get $devices XMN] 0 4] [lrange [dict get $devices XMP] 0 4] \
         [expr {[lindex [dict get $devices XMN] 5] == $w*$nfn && [lindex [dict get $devices XMN] 7] == $nfn}] \
         [expr {[lindex [dict get $devices XMP] 5] == $w*$nfp && [lindex [dict get $devices XMP] 7] == $nfp}] \
         [expr {[lindex [dict get $devices XMN] 6] == $l && [lindex [dict get $devices XMP] 6] == $l}]
} -result {{a clk b vss sg13_lv_nmos} {a clkb b vdd sg13_lv_pmos} 1 1 1}

test sizes-nswitch {the switch schematic holds half-size dummies on both sides} -body {
    set size [cell_sizes prim_nswitch]
    dict with size {}
    set devices [schematic_devices prim_nswitch]
    set half [expr {$nf/2}]
    list [lrange [dict get $devices XM] 0 3] [lrange [dict get $devices XDA] 0 3] [lrange [dict get $devices XDB] 0 3] \
         [expr {[lindex [dict get $devices XM] 5] == $w*$nf && [lindex [dict get $devices XM] 7] == $nf}] \
         [expr {[lindex [dict get $devices XDA] 5] == $w*$half && [lindex [dict get $devices XDA] 7] == $half}] \
         [expr {[lindex [dict get $devices XDB] 5] == $w*$half && [lindex [dict get $devices XDB] 7] == $half}]
} -result {{a clk b vss} {a clkb a vss} {b clkb b vss} 1 1 1}

#------------------------------------------------------------------------------
# Layout arguments and tracks
#------------------------------------------------------------------------------

test layout-odd-dummies {half-size dummies need an even finger count} -body {
    rivetcells::nswitch -nf 7 -dummies 1
} -returnCodes error -match glob -result {*must be even*}

test layout-wide-finger {a finger wider than 5 um fails} -body {
    rivetcells::tgate -w 5.5
} -returnCodes error -match glob -result {*over 5 um*}

test layout-fingers-garbled {a finger count that is not an integer fails} -body {
    rivetcells::tgate -nfp 3.5
} -returnCodes error -match glob -result {*positive integer*}

test layout-unknown-option {an unknown option fails} -body {
    rivetcells::nswitch -dummy 1
} -returnCodes error -match glob -result {*unknown option -dummy*}

set unit [dict create cols {-1.0 -0.5 0.0 0.5 1.0} \
    terms [dict create S {{m1 -1.13 -3.0 1.13 -2.74}}] drops [dict create D {-0.5 -0.095} G {0.0 2.6}]]

test tracks-columns {sources on the rail, drains on the Metal2 rail} -body {
    list [rivetcells::column_points $unit S] [rivetcells::column_points $unit D] \
         [rivetcells::column_points $unit S 2]
} -result {{{-1.0 -2.870 m1} {0.0 -2.870 m1} {1.0 -2.870 m1}} {{-0.5 -0.095 m2} {0.5 -0.095 m2}} {{-1.0 -2.870 m1} {1.0 -2.870 m1}}}

test tracks-clear {a track just inside the pitch is dropped, one at it kept} -body {
    list [rivetcells::point_xs [rivetcells::clear_points {{0.0 0 m1} {1.0 0 m1}} {0.6}]] \
         [rivetcells::point_xs [rivetcells::clear_points {{1.0 0 m1} {0.0 0 m1}} {0.6}]] \
         [rivetcells::point_xs [rivetcells::clear_points {{0.0 0 m1}} {0.41}]] \
         [rivetcells::point_xs [rivetcells::clear_points {{0.0 0 m1}} {0.40}]]
} -result {0.0 0.0 0.0 {}}

test tracks-shared {a track of the same net may share a column, not crowd it} -body {
    list [rivetcells::point_xs [rivetcells::clear_points {{0.0 0 m1} {0.29 0 m1} {0.41 0 m1}} {} {0.0}]] \
         [rivetcells::point_xs [rivetcells::clear_points {{0.41 0 m1} {0.29 0 m1} {0.0 0 m1}} {} {0.0}]]
} -result {{0.0 0.41} {0.41 0.0}}

#------------------------------------------------------------------------------
# Second simulations
#------------------------------------------------------------------------------

set folder [file join $scratch sim]
file mkdir $folder
switchbench::spiceinit $folder
set header [switchbench::header $folder tt]
set vdd [dict get [switchbench::corner tt] vdd]
set nswitch [file join $root cells prim_nswitch prim_nswitch.spice]

test second-ron {the swept on-resistance agrees with the model's own gds} -body {
    set rows [switchbench::measure_ron prim_nswitch $folder $header $nswitch $vdd]
    set ron ""
    foreach row $rows {
        if {abs([lindex $row 0] - $switchbench::vcmi) < 1e-6} { set ron [lindex $row 1] }
    }
    benchlib::writefile [file join $folder gds.sp] [string map [list @HEADER@ $header @NETLIST@ $nswitch \
        @DUT@ [switchbench::instance prim_nswitch] @VIN@ $switchbench::vcmi] {* on-resistance from gds
.include "@HEADER@"
.include "@NETLIST@"
vsup  vdd  0 {vdd}
vgnd  vss  0 0
vclk  clk  0 {vdd}
vclkb clkb 0 0
va    a    0 @VIN@
vb    b    0 @VIN@
@DUT@
.control
op
print 1/@n.xdut.xm.nsg13_lv_nmos[gds]
.endc
.end
}]
    set log [benchlib::ngspice $folder gds [benchlib::readfile [file join $folder gds.sp]]]
    set model [benchlib::printed $log "1/@n.xdut.xm.nsg13_lv_nmos\[gds\]"]
    near $ron $model 0.03
} -result 1

# With a 100 ps edge somewhat less than half the gate's charge reaches C1
test second-charge {charge on C1 against half the charge the gate gives up} -body {
    lassign [switchbench::measure_charge prim_nswitch $folder $header $nswitch $switchbench::vcmi 0] charge gate
    set ratio [expr {$charge/(-$gate/2.0)}]
    expr {$ratio >= 0.5 && $ratio <= 1.0}
} -result 1

test dummies-cancel {the clocked dummies take back most of the charge} -body {
    set idle [lindex [switchbench::measure_charge prim_nswitch $folder $header $nswitch $switchbench::vcmi 0] 0]
    set clocked [lindex [switchbench::measure_charge prim_nswitch $folder $header $nswitch $switchbench::vcmi 1] 0]
    expr {abs($clocked) < 0.25*abs($idle)}
} -result 1

test run-garbled {a netlist without the cell makes the run fail} -body {
    set broken [write_case broken.spice "* no subcircuit here\n"]
    switchbench::measure_ron prim_nswitch $folder $header $broken $vdd
} -returnCodes error -match glob -result {ngspice*}

file delete -force $scratch
cleanupTests
