#------------------------------------------------------------------------------
# switches.tcl    Transmission-gate and NMOS switches
#------------------------------------------------------------------------------

namespace eval rivetcells {
    # Metal3 centre-to-centre distance for two tracks that run side by side
    variable track_pitch 0.41
}

#------------------------------------------------------------------------------
# Tracks
#------------------------------------------------------------------------------

# Drop points {x y layer} on the columns of a placed unit. term S takes the
# source columns (even, on the Metal1 rail), D the drain columns (odd, on
# the Metal2 rail). With stride n only every n-th column of the kind is taken.
proc rivetcells::column_points {unit term {stride 1}} {
    set cols [dict get $unit cols]
    switch $term {
        S {
            set first 0
            set y [lindex [rcenter [trect [lindex [dict get $unit terms S] 0]]] 1]
            set layer m1
        }
        D {
            set first 1
            set y [lindex [dict get $unit drops D] 1]
            set layer m2
        }
        default { error "rivetcells::column_points: term is S or D, not $term" }
    }
    set out {}
    set n 0
    for {set k $first} {$k < [llength $cols]} {incr k 2} {
        if {$n % $stride == 0} {
            lappend out [list [lindex $cols $k] $y $layer]
        }
        incr n
    }
    return $out
}

# Drop points {x y m1} on the gate strap of a placed unit, over its source
# columns
proc rivetcells::gate_points {unit} {
    set y [lindex [dict get $unit drops G] 1]
    set out {}
    foreach x [even_cols $unit] { lappend out [list $x $y m1] }
    return $out
}

# The points at least the track pitch away from every x in taken. A point
# may also sit exactly on an x in shared (a track of its own net that ends
# where it ends), but not near one.
proc rivetcells::clear_points {points taken {shared {}}} {
    variable track_pitch
    set out {}
    foreach point $points {
        set x0 [lindex $point 0]
        set ok 1
        foreach x $taken {
            if {abs($x0 - $x) < $track_pitch - 1e-6} { set ok 0 }
        }
        foreach x $shared {
            set distance [expr {abs($x0 - $x)}]
            if {$distance > 1e-6 && $distance < $track_pitch - 1e-6} { set ok 0 }
        }
        if {$ok} { lappend out $point }
    }
    return $out
}

proc rivetcells::point_xs {points} {
    set out {}
    foreach point $points { lappend out [lindex $point 0] }
    return $out
}

# A bus (see bus) grown along x to the Metal2 area rule, which a bus fed
# from one column alone misses
proc rivetcells::switch_bus {net y points width} {
    variable rule
    set terms [bus $net $y $points m2 $width]
    set rect [minarea [trect [lindex [dict get $terms $net] 0]] [dict get $rule mx.area] x]
    return [dict create $net [list [paint m2 $rect]]]
}

proc rivetcells::switch_check {proc w l nf} {
    foreach {name value} [list -w $w -l $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "rivetcells::$proc: $name must be a positive number, not $value"
        }
    }
    if {![string is integer -strict $nf] || $nf < 1} {
        error "rivetcells::$proc: finger count must be a positive integer, not $nf"
    }
    # the PSP model's current stops scaling with the width of one finger
    # beyond about 5 um
    if {$w > 5.0 + 1e-6} {
        error "rivetcells::$proc: finger width $w um is over 5 um"
    }
}

#------------------------------------------------------------------------------
# Transmission gate
#------------------------------------------------------------------------------

# NMOS (gate clk) and PMOS (gate clkb) in parallel between a and b. The NMOS
# sits in a substrate ring (vss) and the PMOS above it in an n-well ring
# (vdd). Buses a and b run on Metal2 in the channel between the rings, and
# every source or drain column reaches them on Metal3.
#   -w (per finger) -l -nfn -nfp -x0 -y0 (centre of the NMOS unit)
#   -margin (device to ring) -pitch (bus pitch) -bus (bus width)
proc rivetcells::tgate {args} {
    set o [opts tgate {-w 5.0 -l 0.13 -nfn 20 -nfp 32 -x0 0 -y0 0
                       -margin 0.5 -pitch 0.6 -bus 0.3} $args]
    dict with o {}
    switch_check tgate ${-w} ${-l} ${-nfn}
    switch_check tgate ${-w} ${-l} ${-nfp}
    if {${-pitch} < ${-bus} + 0.21 || ${-pitch} < 0.5} {
        error "rivetcells::tgate: bus pitch ${-pitch} leaves no Metal2 or Metal3 space"
    }

    # NMOS in its substrate ring
    set nmos [place [mos n -w ${-w} -l ${-l} -nf ${-nfn}] ${-x0} ${-y0}]
    set pring [psub_ring [dict get $nmos bbox] vss ${-margin}]
    set ya [expr {[lindex [dict get $pring bbox] 3] + ${-pitch} - 0.05}]
    set yb [expr {$ya + ${-pitch}}]

    # PMOS in its n-well ring, the ring's well edge a bus clearance above b
    set pdev [mos p -w ${-w} -l ${-l} -nf ${-nfp}]
    set well_bottom [expr {$yb + ${-pitch} - 0.05}]
    set reach [expr {${-margin} + 0.15 + 0.39}]
    set yp [expr {$well_bottom + $reach - [lindex [dict get $pdev bbox] 1]}]
    set pmos [place $pdev ${-x0} $yp]
    set nring [nwell_ring [dict get $pmos bbox] vdd ${-margin}]

    # Metal3 tracks. Drops from the NMOS to b and from the PMOS to a both
    # cross the two buses, so they must not share a column. Drops that meet
    # a bus from both sides land on one column or keep the track pitch.
    set nmos_a [column_points $nmos S]
    set nmos_b [column_points $nmos D 2]
    set pmos_a [clear_points [column_points $pmos S] [point_xs $nmos_b] [point_xs $nmos_a]]
    set pmos_b [clear_points [column_points $pmos D] {} [point_xs $nmos_b]]
    foreach {name points} [list a $nmos_a b $nmos_b a $pmos_a b $pmos_b] {
        if {![llength $points]} {
            error "rivetcells::tgate: no free Metal3 track for $name; change the finger counts"
        }
    }

    set terms [dict create]
    set terms [tmerge $terms [switch_bus a $ya [concat $nmos_a $pmos_a] ${-bus}]]
    set terms [tmerge $terms [switch_bus b $yb [concat $nmos_b $pmos_b] ${-bus}]]
    dict set terms clk [dict get $nmos terms G]
    dict set terms clkb [dict get $pmos terms G]
    set terms [tmerge $terms [dict get $pring terms] [dict get $nring terms]]

    set bbox [runion [dict get $pring bbox] [dict get $nring bbox]]
    set bbox [runion $bbox [tbbox $terms]]
    return [dict create bbox $bbox terms $terms nmos $nmos pmos $pmos]
}

#------------------------------------------------------------------------------
# NMOS switch
#------------------------------------------------------------------------------

# NMOS between a and b (gate clk) in a substrate ring (vss). With -dummies 1
# a half-size switch on each side, source and drain tied to a or b, takes
# the complementary clock clkb and soaks up the channel charge that the
# switch gives off at turn-off. Buses a and b run on Metal2 below the ring,
# clk and clkb above it.
#   -w (per finger) -l -nf (even with dummies) -dummies 0|1
#   -x0 -y0 (left end and origin line of the row) -gap (between units)
#   -margin -pitch -bus
proc rivetcells::nswitch {args} {
    set o [opts nswitch {-w 5.0 -l 0.13 -nf 8 -dummies 1 -x0 0 -y0 0
                         -gap 0.8 -margin 0.5 -pitch 0.6 -bus 0.3} $args]
    dict with o {}
    switch_check nswitch ${-w} ${-l} ${-nf}
    if {${-dummies} ni {0 1}} { error "rivetcells::nswitch: -dummies is 0 or 1" }
    if {${-dummies} && ${-nf} % 2} {
        error "rivetcells::nswitch: -nf must be even for half-size dummies, not ${-nf}"
    }
    if {${-pitch} < ${-bus} + 0.21 || ${-pitch} < 0.5} {
        error "rivetcells::nswitch: bus pitch ${-pitch} leaves no Metal2 or Metal3 space"
    }

    set units [dict create S [mos n -w ${-w} -l ${-l} -nf ${-nf}]]
    set pattern S
    if {${-dummies}} {
        set half [mos n -w ${-w} -l ${-l} -nf [expr {${-nf} / 2}]]
        dict set units A $half
        dict set units B $half
        set pattern {A S B}
    }
    # The Metal2 pads of the via stacks on the end columns of neighbouring
    # units belong to different nets: the gap keeps them 0.21 um apart.
    set row [row $units $pattern ${-x0} ${-y0} ${-gap}]
    set ring [psub_ring [dict get $row bbox] vss ${-margin}]
    lassign [dict get $ring bbox] rx0 ry0 rx1 ry1

    # channel to a and b below, gates above
    set switch [lindex [row_units $row S] 0]
    set apoints [column_points $switch S]
    set bpoints [column_points $switch D]
    set gpoints [gate_points $switch]
    set dpoints {}
    foreach unit [row_units $row {A B}] {
        set net [expr {[dict get $unit key] eq "A" ? "apoints" : "bpoints"}]
        lappend $net {*}[column_points $unit S] {*}[column_points $unit D]
        lappend dpoints {*}[gate_points $unit]
    }

    set ya [expr {$ry0 - ${-pitch} + 0.05}]
    set yb [expr {$ya - ${-pitch}}]
    set yclk [expr {$ry1 + ${-pitch} - 0.05}]
    set yclkb [expr {$yclk + ${-pitch}}]
    set terms [dict create]
    set terms [tmerge $terms [switch_bus a $ya $apoints ${-bus}]]
    set terms [tmerge $terms [switch_bus b $yb $bpoints ${-bus}]]
    set terms [tmerge $terms [switch_bus clk $yclk $gpoints ${-bus}]]
    if {${-dummies}} {
        set terms [tmerge $terms [switch_bus clkb $yclkb $dpoints ${-bus}]]
    }
    set terms [tmerge $terms [dict get $ring terms]]

    set bbox [runion [dict get $ring bbox] [tbbox $terms]]
    return [dict create bbox $bbox terms $terms row $row]
}
