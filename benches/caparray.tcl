#------------------------------------------------------------------------------
# caparray.tcl    Capacitor array charge-transfer ratio
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] benchlib.tcl]

set folder  [benchlib::env SIGNOFF_DIR]
set header  [benchlib::env SIGNOFF_HEADER]
set netlist [benchlib::env SIGNOFF_NETLIST]

# One argument per size of the array, caparray by default
set cells [expr {$argc ? $argv : {caparray}}]

# C2 holds twice the units of C1 on each side
set nominal_ratio 2.0
set frequency     1e6

# Expected mismatch. capacitors_mod_mismatch.lib scales every cap_cmim
# instance by 1 + (cap_carea_mm - 1)/sqrt(w l/1 um2), with cap_carea_mm =
# agauss(1, 0.01, 1), so a 10 um x 10 um unit has a sigma of 0.1 %. C1 (6
# units) then varies by 0.041 % and C2 (12 units) by 0.029 %, and C2/C1 by
# 0.1 % sqrt(1/6 + 1/12) = 0.050 %, which is the sigma of ratio_pct_p and
# ratio_pct_n. The global cap_carea of capacitors_stat.lib moves every unit
# together and leaves the ratio alone.

# A unit is 151.6 fF, so a drive that reaches its summing node through less
# than 1 fF has lost its capacitor.
set least_capacitance 1e-15

#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

# Every bottom-plate net is driven in turn while both summing nodes sit at AC
# ground in 0 V sources, so each reading is the charge-transfer capacitance:
# the group itself plus every coupling from its drive net to the summing node.
# The four analyses share one deck because a mismatch sample is drawn when
# the netlist is read, and a second deck would not be sure to draw the same.
proc deck {header netlist cell nodes frequency} {
    set runs ""
    set previous ""
    foreach {drive sum} {c1p sump c2p sump c1n sumn c2n sumn} {
        if {$previous ne ""} { append runs "alter @v$previous\[acmag\] = 0\n" }
        append runs "alter @v$drive\[acmag\] = 1\n"
        append runs "ac lin 1 $frequency $frequency\n"
        append runs "let ${drive}_f = imag(i(v$sum))/(2*pi*$frequency)\n"
        append runs "print ${drive}_f\n"
        set previous $drive
    }
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @CELL@ $cell \
        @NODES@ [join $nodes] @RUNS@ $runs] {* @CELL@ charge-transfer capacitances
.include "@HEADER@"
.include "@NETLIST@"
vsump sump 0 dc 0
vsumn sumn 0 dc 0
vc1p  c1p  0 dc 0 ac 0
vc2p  c2p  0 dc 0 ac 0
vc1n  c1n  0 dc 0 ac 0
vc2n  c2n  0 dc 0 ac 0
vvss  vss  0 dc 0
xdut  @NODES@ @CELL@
.control
set noaskquit
set numdgt=10
@RUNS@.endc
.end
}]
}

#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

# Figures carry the cell name only where the bench measures more than one size
proc figure {name cell} {
    if {[llength $::cells] > 1} { return ${name}_$cell }
    return $name
}

set text [benchlib::readfile $netlist]
set wiring {sump sump sumn sumn c1p c1p c2p c2p c1n c1n c2n c2n vss vss}
set errors {}
foreach cell $cells {
    set nodes [benchlib::instance_nodes $text $cell $wiring]
    set log [benchlib::ngspice $folder caparray_$cell [deck $header $netlist $cell $nodes $frequency]]

    set capacitance {}
    foreach drive {c1p c2p c1n c2n} {
        set value [benchlib::printed $log ${drive}_f]
        if {$value < $least_capacitance} {
            error "$cell: $drive reaches its summing node through [expr {$value*1e15}] fF, so a net or pin is open"
        }
        dict set capacitance $drive $value
    }

    dict for {drive value} $capacitance {
        puts "[figure ${drive}_ff $cell] = [expr {$value*1e15}]"
    }
    foreach side {p n} {
        set ratio [expr {[dict get $capacitance c2$side]/[dict get $capacitance c1$side]}]
        set error_pct [benchlib::ratio_error_pct $ratio $nominal_ratio]
        dict set errors "$cell $side" $error_pct
        puts "[figure ratio_$side $cell] = $ratio"
        puts "[figure ratio_pct_$side $cell] = [expr {100.0*$ratio/$nominal_ratio}]"
        puts "[figure ratio_error_pct_$side $cell] = $error_pct"
    }
}

lassign [benchlib::greatest $errors] worst largest
puts "worst side: $worst"
puts "ratio_error_pct = $largest"
