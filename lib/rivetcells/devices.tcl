#------------------------------------------------------------------------------
# devices.tcl    MOS, MIM capacitor and rppd device cells
#------------------------------------------------------------------------------

namespace eval rivetcells {}

# Name-safe number (0.5 becomes 0p5)
proc rivetcells::numtag {v} {
    set s [string trimright [string trimright [format %.3f $v] 0] .]
    return [string map {. p - m} $s]
}

#------------------------------------------------------------------------------
# MOS geometry
#------------------------------------------------------------------------------

# Columns and straps of a MOS unit
proc rivetcells::mos_geom0 {w l nf dummy srail} {
    set p [expr {$l + 0.38}]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend cols [snap [expr {-$nf*$p/2.0 + $k*$p}]]
    }
    set hw [expr {$w/2.0}]
    set x0 [lindex $cols 0]
    set xn [lindex $cols end]
    set yg [snap [expr {$hw + 0.22}]]
    # The gate strap is 0.21 um high so that a Via1 fits with 0.01 um of
    # Metal1 around it.
    set strap [r $x0 [expr {$hw+0.115}] $xn [expr {$hw+0.325}]]
    # Source rail
    set ry1 [expr {-$hw - 0.15}]
    set ry0 [expr {$ry1 - $srail}]
    set rail [r [expr {$x0-0.13}] $ry0 [expr {$xn+0.13}] $ry1]
    set g [dict create p [snap $p] cols $cols yg $yg strap $strap rail $rail]
    # Metal1 of the contact columns
    set colrects {}
    foreach x $cols {
        lappend colrects [r [expr {$x-0.13}] [expr {-$hw+0.07}] [expr {$x+0.13}] [expr {$hw-0.07}]]
    }
    dict set g colrects $colrects

    # A dummy ties the strap to the rail by side links
    if {$dummy} {
        set lx0 [expr {$x0 - 0.53}]
        set lx1 [expr {$xn + 0.53}]
        dict set g strap [r $lx0 [expr {$hw+0.115}] $lx1 [expr {$hw+0.325}]]
        dict set g rail [r $lx0 $ry0 $lx1 $ry1]
        dict set g links [list \
            [r $lx0 $ry0 [expr {$lx0+0.2}] [expr {$hw+0.325}]] \
            [r [expr {$lx1-0.2}] $ry0 $lx1 [expr {$hw+0.325}]]]
        return $g
    }

    # Drain on odd columns and Metal2
    set dcols {}
    for {set k 1} {$k <= $nf} {incr k 2} {lappend dcols [lindex $cols $k]}
    set vy [expr {$hw - 0.12}]
    set vias {}
    foreach x $dcols {
        lappend vias [r [expr {$x-0.1}] -$vy [expr {$x+0.1}] $vy]
    }
    set drail [r [expr {[lindex $dcols 0]-0.15}] -$vy [expr {[lindex $dcols end]+0.15}] $vy]
    set drail [minarea $drail 0.15 x lo]
    dict set g dvias $vias
    dict set g drail $drail

    # Drop points for via stacks
    set xd [lindex $dcols 0]
    foreach x $dcols {
        if {abs($x) < abs($xd) - 1e-6} {set xd $x}
    }
    # The gate drop goes over the source column nearest the centre, to keep
    # its Metal3 clear of the drain drop.
    set xg [lindex $cols 0]
    for {set k 0} {$k <= $nf} {incr k 2} {
        if {abs([lindex $cols $k]) < abs($xg) - 1e-6} {set xg [lindex $cols $k]}
    }
    dict set g drops [dict create \
        G [list $xg $yg] \
        S [list $x0 [lindex [rcenter $rail] 1]] \
        D [list $xd 0.000]]
    return $g
}

# The generator centres the device's bounding box, but the poly contact is
# on top only (0.37 um above the diffusion, against 0.18 um of poly below).
# The diffusion centre therefore lies 0.095 um below the origin.
proc rivetcells::mos_dy {} {
    return -0.095
}

# Unit geometry in cell coordinates
proc rivetcells::mos_geom {w l nf dummy srail} {
    set g [mos_geom0 $w $l $nf $dummy $srail]
    set dy [mos_dy]
    dict set g dy $dy
    dict set g yg [snap [expr {[dict get $g yg] + $dy}]]
    foreach k {strap rail drail} {
        if {[dict exists $g $k]} {dict set g $k [rmove [dict get $g $k] 0 $dy]}
    }
    foreach k {colrects links dvias} {
        if {[dict exists $g $k]} {
            set l {}
            foreach rc [dict get $g $k] {lappend l [rmove $rc 0 $dy]}
            dict set g $k $l
        }
    }
    if {[dict exists $g drops]} {
        set d [dict create]
        dict for {k pt} [dict get $g drops] {
            dict set d $k [list [lindex $pt 0] [snap [expr {[lindex $pt 1] + $dy}]]]
        }
        dict set g drops $d
    }
    return $g
}

#------------------------------------------------------------------------------
# MOS unit cells
#------------------------------------------------------------------------------

# MOS unit cell, made once per size
proc rivetcells::mos {type args} {
    variable made
    set o [dict merge {-w 1.0 -l 0.5 -nf 1 -dummy 0 -srail 0.26} $args]
    set w [dict get $o -w]; set l [dict get $o -l]; set nf [dict get $o -nf]
    set dummy [dict get $o -dummy]; set srail [dict get $o -srail]
    if {$type ni {n p}} {error "rivetcells::mos: type is n or p"}
    if {$w < 0.5} {error "rivetcells::mos: w must be at least 0.5 um (drain vias)"}
    if {$l < 0.13} {error "rivetcells::mos: l must be at least 0.13 um"}
    if {abs($w/0.01 - round($w/0.01)) > 1e-6 || abs($l/0.01 - round($l/0.01)) > 1e-6} {
        error "rivetcells::mos: w and l must be multiples of 10 nm"
    }

    # Cell name
    set cell "rc_${type}mos_w[numtag $w]_l[numtag $l]_nf$nf"
    if {$dummy} {append cell _dum}
    if {$srail != 0.26} {append cell _s[numtag $srail]}

    set g [mos_geom $w $l $nf $dummy $srail]
    if {![dict exists $made $cell]} {
        set parent [cellname list window]
        newcell $cell
        set p [sg13g2::sg13_lv_${type}mos_defaults]
        dict set p w $w
        dict set p l $l
        dict set p nf $nf
        dict set p m 1

        # Bare device from the kit generator, without vias, ports or ring
        dict set p guard 0
        dict set p viasrc 0
        dict set p viadrn 0
        dict set p viagate 0
        dict set p topc 1
        dict set p botc 0
        dict set p conn_gates [expr {$nf > 1}]
        dict set p doports 0
        box values 0um 0um 0um 0um
        sg13g2::sg13_lv_${type}mos_draw $p
        select top cell
        set top [lindex [box values] 3]

        # The straps assume the generator's offset (mos_dy), so a device
        # drawn at another height is refused.
        set want [expr {$w/2.0 + 0.37 + [mos_dy]}]
        if {abs($top - $want) > 0.003} {
            error "rivetcells::mos: generator drew the device $top high, expected $want"
        }

        # Gate strap and source rail
        paint m1 [dict get $g strap]
        paint m1 [dict get $g rail]

        # Source columns down to the rail, every column on a dummy
        set k 0
        set hw [expr {$w/2.0}]
        foreach x [dict get $g cols] {
            if {$dummy || $k % 2 == 0} {
                paint m1 [r [expr {$x-0.13}] [lindex [dict get $g rail] 1] [expr {$x+0.13}] [dict get $g dy]]
            }
            incr k
        }

        # Dummy links or drain rail
        if {$dummy} {
            foreach lk [dict get $g links] {paint m1 $lk}
        } else {
            paint m2 [dict get $g drail]
            foreach v [dict get $g dvias] {paint via1 $v}
        }

        select top cell
        set bb [r {*}[box values]]
        savecell $cell
        if {$parent ne "" && $parent ne $cell} {load $parent -silent}
        dict set made $cell [dict create bbox $bb]
    }

    # Unit description
    set info [dict create cell $cell type $type w $w l $l nf $nf dummy $dummy \
        bbox [dict get $made $cell bbox] p [dict get $g p] cols [dict get $g cols]]
    if {$dummy} {
        dict set info terms [dict create B [list [list m1 {*}[dict get $g rail]]] \
                                         G [list [list m1 {*}[dict get $g strap]]]]
        dict set info drops [dict create]
    } else {
        dict set info terms [dict create \
            G [list [list m1 {*}[dict get $g strap]]] \
            S [list [list m1 {*}[dict get $g rail]]] \
            D [list [list m2 {*}[dict get $g drail]]]]
        dict set info drops [dict get $g drops]
    }
    return $info
}

#------------------------------------------------------------------------------
# Placement
#------------------------------------------------------------------------------

# Device instance at x y, with its description moved
proc rivetcells::place {dev x y {inst ""}} {
    set x [snap $x]; set y [snap $y]
    box values 0um 0um 0um 0um
    set c [dict get $dev cell]
    getcell $c child 0 0 parent $x $y

    # Magic only prints a message when a name is taken or malformed
    if {$inst ne ""} {
        identify $inst
        if {[instance list self] ne $inst} {
            error "rivetcells::place: $c cannot be named $inst (Magic kept [instance list self])"
        }
    }
    select clear
    set out $dev
    dict set out x $x
    dict set out y $y
    dict set out bbox [rmove [dict get $dev bbox] $x $y]
    dict set out terms [tmove [dict get $dev terms] $x $y]
    set dr [dict create]
    dict for {k pt} [dict get $dev drops] {
        lassign $pt px py
        dict set dr $k [list [snap [expr {$px+$x}]] [snap [expr {$py+$y}]]]
    }
    dict set out drops $dr
    if {[dict exists $dev cols]} {
        set cl {}
        foreach cx [dict get $dev cols] {lappend cl [snap [expr {$cx+$x}]]}
        dict set out cols $cl
    }
    return $out
}

#------------------------------------------------------------------------------
# Device cell helpers
#------------------------------------------------------------------------------

# Bounding box of a layer within rect
proc rivetcells::layer_bbox {layer rect} {
    setbox $rect
    select clear
    select area $layer
    set bb ""
    if {![catch {select bbox} b] && [llength $b] == 4} {
        lassign $b x0 y0 x1 y1
        if {$x1 > $x0 && $y1 > $y0} {set bb [r {*}$b]}
    }
    select clear
    return $bb
}

# Start a device cell, or return "" if it was made earlier in the run. The
# parent comes back as a one-element list, so that an empty parent is still
# told apart from a cell already made.
proc rivetcells::devcell_begin {cell} {
    variable made
    if {[dict exists $made $cell]} {return ""}
    set parent [cellname list window]
    newcell $cell
    box values 0um 0um 0um 0um
    return [list $parent]
}

# Save a device cell and return to the parent
proc rivetcells::devcell_end {cell parent info} {
    variable made
    select top cell
    dict set info bbox [r {*}[box values]]
    savecell $cell
    set parent [lindex $parent 0]
    if {$parent ne "" && $parent ne $cell} {load $parent -silent}
    dict set made $cell $info
}

#------------------------------------------------------------------------------
# MIM capacitor and poly resistor
#------------------------------------------------------------------------------

# MIM capacitor (cap_cmim)
proc rivetcells::mimcap {args} {
    variable made
    set o [opts mimcap {-w 10.0 -l 10.0} $args]
    set w [dict get $o -w]; set l [dict get $o -l]
    set cell "rc_cmim_w[numtag $w]_l[numtag $l]"
    set parent [devcell_begin $cell]
    if {$parent ne ""} {
        set p [sg13g2::cap_cmim_defaults]
        dict set p w $w
        dict set p l $l
        dict set p doports 0

        # Never add a guard ring here, because it turns the device into a
        # cap_rfcmim.
        sg13g2::cap_cmim_draw $p

        # Top plate on TopMetal1 (m6), bottom plate on Metal5
        set all [rgrow [r [expr {-$w}] [expr {-$l}] $w $l] 5]
        set bot [layer_bbox m5 $all]
        set top [layer_bbox mimcc $all]
        devcell_end $cell $parent [dict create \
            terms [dict create T [list [list m6 {*}$top]] B [list [list m5 {*}$bot]]]]
    }
    set info [dict get $made $cell]
    return [dict create cell $cell type cmim w $w l $l bbox [dict get $info bbox] \
                terms [dict get $info terms] drops [dict create]]
}

# p+ poly resistor (rppd) with a vertical body
proc rivetcells::rppd {args} {
    variable made
    variable outdir
    variable libdir
    set o [opts rppd {-w 1.0 -l 4.0} $args]
    set w [dict get $o -w]; set l [dict get $o -l]
    set cell "rc_rppd_w[numtag $w]_l[numtag $l]"
    if {![dict exists $made $cell]} {
        # Kit generator into a scratch cell
        set raw ${cell}_raw
        set parent [devcell_begin $raw]
        set p [sg13g2::rppd_defaults]
        dict set p w $w
        dict set p l $l
        dict set p bar 0
        dict set p guard 0
        dict set p vias 0
        dict set p doports 0
        sg13g2::rppd_draw $p
        set big [expr {$w + $l + 5}]
        set poly [layer_bbox poly [r -$big -$big $big $big]]
        set tp [layer_bbox m1 [r -$big 0 $big $big]]
        set bt [layer_bbox m1 [r -$big -$big $big 0]]

        # The end Metal1 of a narrow resistor is below the M1.d area rule,
        # so it is grown outwards.
        set tp [paint m1 [minarea $tp 0.1 y hi]]
        set tp [lrange $tp 1 4]
        set bt [paint m1 [minarea $bt 0.1 y lo]]
        set bt [lrange $bt 1 4]

        select top cell
        set rawgds [file join $outdir $raw.gds]
        gds write $rawgds

        # Magic writes rppd without EXTBlock (111/0), and without it the deck
        # sees no resistor. The block is added to the GDS over the poly grown
        # by 0.18 um.
        set gds [file join $outdir $cell.gds]
        lassign [rgrow $poly 0.18] ex0 ey0 ex1 ey1
        exec python3 [file join $libdir gds_mark.py] $rawgds $gds $cell \
            111/0:$ex0,$ey0,$ex1,$ey1
        file delete $rawgds

        # The GDS is read back read-only so that Magic writes it out as it is,
        # EXTBlock included.
        load [lindex $parent 0] -silent
        gds readonly true
        gds read $gds
        gds readonly false
        load $cell -silent
        cellname filepath $cell $outdir
        select top cell
        set bb [r {*}[box values]]
        save
        load [lindex $parent 0] -silent
        dict set made $cell [dict create bbox $bb \
            terms [dict create P [list [list m1 {*}$tp]] N [list [list m1 {*}$bt]]]]
    }
    set info [dict get $made $cell]
    return [dict create cell $cell type rppd w $w l $l bbox [dict get $info bbox] \
                terms [dict get $info terms] drops [dict create]]
}
