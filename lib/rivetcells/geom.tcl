#------------------------------------------------------------------------------
# geom.tcl    Grid, rectangles, terminals and Magic painting
#------------------------------------------------------------------------------

namespace eval rivetcells {
    # Grid and design rules in um
    variable grid 0.005
    variable rule [dict create \
        m1.w 0.16  m1.s 0.18  m1.area 0.09 \
        mx.w 0.20  mx.s 0.21  mx.area 0.144 \
        via.size 0.20  via.s 0.22  via.end 0.045 \
        cont 0.16 ]
    # Routing metals
    variable metals {m1 m2 m3 m4 m5}
}

#------------------------------------------------------------------------------
# Rectangles
#------------------------------------------------------------------------------

# Snap to the grid, printed without float noise
proc rivetcells::snap {v} {
    variable grid
    set n [expr {round(double($v) / $grid)}]
    set s [format %.3f [expr {$n * $grid}]]
    if {$s eq "-0.000"} {set s 0.000}
    return $s
}

# Normalized, snapped rectangle
proc rivetcells::r {x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    return [list [snap $x0] [snap $y0] [snap $x1] [snap $y1]]
}

proc rivetcells::rmove {rect dx dy} {
    lassign $rect x0 y0 x1 y1
    return [r [expr {$x0+$dx}] [expr {$y0+$dy}] [expr {$x1+$dx}] [expr {$y1+$dy}]]
}

proc rivetcells::rgrow {rect d {dy ""}} {
    if {$dy eq ""} {set dy $d}
    lassign $rect x0 y0 x1 y1
    return [r [expr {$x0-$d}] [expr {$y0-$dy}] [expr {$x1+$d}] [expr {$y1+$dy}]]
}

proc rivetcells::runion {a b} {
    if {$a eq ""} {return $b}
    if {$b eq ""} {return $a}
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [r [expr {min($ax0,$bx0)}] [expr {min($ay0,$by0)}] \
              [expr {max($ax1,$bx1)}] [expr {max($ay1,$by1)}]]
}

proc rivetcells::rcenter {rect} {
    lassign $rect x0 y0 x1 y1
    return [list [snap [expr {($x0+$x1)/2.0}]] [snap [expr {($y0+$y1)/2.0}]]]
}

proc rivetcells::rwidth {rect} {
    lassign $rect x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

proc rivetcells::rheight {rect} {
    lassign $rect x0 y0 x1 y1
    return [expr {$y1 - $y0}]
}

# Overlap or touch test
proc rivetcells::rtouch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1}]
}

#------------------------------------------------------------------------------
# Terminals
#------------------------------------------------------------------------------

# A terminal is {layer x0 y0 x1 y1}, and a terminal dict maps each net (or a
# device terminal such as G, S or D) to a list of terminals.

# Move a terminal dict
proc rivetcells::tmove {terms dx dy} {
    set out [dict create]
    dict for {net lst} $terms {
        set nl {}
        foreach t $lst {
            lassign $t layer x0 y0 x1 y1
            lappend nl [list $layer {*}[rmove [list $x0 $y0 $x1 $y1] $dx $dy]]
        }
        dict set out $net $nl
    }
    return $out
}

# Merge terminal dicts
proc rivetcells::tmerge {args} {
    set out [dict create]
    foreach d $args {
        dict for {net lst} $d {
            dict lappend out $net {*}$lst
        }
    }
    return $out
}

# Rename nets, prefixing unmapped ones
proc rivetcells::trename {terms map {prefix ""}} {
    set out [dict create]
    dict for {net lst} $terms {
        if {[dict exists $map $net]} {
            set n [dict get $map $net]
        } else {
            set n $prefix$net
        }
        dict lappend out $n {*}$lst
    }
    return $out
}

# Rectangle of a terminal
proc rivetcells::trect {t} {
    return [lrange $t 1 4]
}

# Bounding box of a terminal dict
proc rivetcells::tbbox {terms} {
    set bb ""
    dict for {net lst} $terms {
        foreach t $lst {set bb [runion $bb [trect $t]]}
    }
    return $bb
}

# Metal index of a layer name
proc rivetcells::mindex {layer} {
    if {![regexp {^m([1-7])$} $layer -> n]} {
        error "rivetcells: not a metal layer: $layer"
    }
    return $n
}

# Grow along one axis to a minimum area
proc rivetcells::minarea {rect area {dir x} {side both}} {
    lassign $rect x0 y0 x1 y1
    set w [expr {$x1-$x0}]
    set h [expr {$y1-$y0}]
    if {$w*$h >= $area + 1e-6} {return [r $x0 $y0 $x1 $y1]}
    if {$dir eq "x"} {
        set need [expr {$area / $h - $w + 0.01}]
        switch $side {
            both {set x0 [expr {$x0-$need/2.0}]; set x1 [expr {$x1+$need/2.0}]}
            lo   {set x0 [expr {$x0-$need}]}
            hi   {set x1 [expr {$x1+$need}]}
        }
    } else {
        set need [expr {$area / $w - $h + 0.01}]
        switch $side {
            both {set y0 [expr {$y0-$need/2.0}]; set y1 [expr {$y1+$need/2.0}]}
            lo   {set y0 [expr {$y0-$need}]}
            hi   {set y1 [expr {$y1+$need}]}
        }
    }
    # Round outwards to the grid
    variable grid
    set x0 [expr {floor($x0/$grid+1e-6)*$grid}]
    set y0 [expr {floor($y0/$grid+1e-6)*$grid}]
    set x1 [expr {ceil($x1/$grid-1e-6)*$grid}]
    set y1 [expr {ceil($y1/$grid-1e-6)*$grid}]
    return [r $x0 $y0 $x1 $y1]
}

#------------------------------------------------------------------------------
# Magic
#------------------------------------------------------------------------------

# Magic commands are called as magic::paint and the like, because procs of
# the same names (paint, label, snap) in this namespace shadow them.

# Output folder and Magic settings
proc rivetcells::setup {{outdir ""}} {
    if {$outdir ne ""} {
        file mkdir $outdir
        set rivetcells::outdir [file normalize $outdir]
    }
    catch {drc off}
    catch {crashbackups stop}
    units microns
    magic::snap internal
    return $rivetcells::outdir
}

# Open or create the edit cell
proc rivetcells::newcell {name} {
    load $name -silent
    # Clear a cell read from disk
    select top cell
    set bb [box values]
    if {[lindex $bb 0] != [lindex $bb 2]} {
        magic::erase *
        foreach c [cellname list children $name] {
            catch {select cell $c; delete}
        }
    }
    select clear
    box values 0um 0um 0um 0um
    return $name
}

# Save into the output folder
proc rivetcells::savecell {name} {
    variable outdir
    cellname filepath $name $outdir
    save
}

proc rivetcells::setbox {rect} {
    lassign $rect x0 y0 x1 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
}

# Paint a rectangle and return its terminal
proc rivetcells::paint {layer rect} {
    set rect [r {*}$rect]
    setbox $rect
    magic::paint $layer
    return [list $layer {*}$rect]
}

# Port label on metal
proc rivetcells::label {net layer rect {port 1}} {
    if {[llength $rect] == 5} {
        set layer [lindex $rect 0]
        set rect [lrange $rect 1 4]
    }
    # Metal is painted under the label in the edit cell, because sign-off
    # needs ports on top-cell metal and the shape below may be a subcell's.
    paint $layer $rect
    setbox [r {*}$rect]
    magic::label $net c $layer
    if {$port} {
        select area label
        magic::port make
        select clear
    }
}

# Label the largest terminal of each port
proc rivetcells::label_ports {terms ports} {
    foreach p $ports {
        lassign $p net name
        if {$name eq ""} {set name $net}
        if {![dict exists $terms $net]} {
            error "rivetcells: no terminal for port $net"
        }
        set best ""
        set ba -1
        foreach t [dict get $terms $net] {
            set a [expr {[rwidth [trect $t]] * [rheight [trect $t]]}]
            if {$a > $ba} {set ba $a; set best $t}
        }
        label $name "" $best
    }
}

# Top-cell build. The body runs in the rivetcells namespace, and a failure
# quits with status 1 because Magic itself would exit with 0.
proc rivetcells::build {cell outdir body {quit 1}} {
    if {[catch {
        setup $outdir
        newcell $cell
        namespace eval ::rivetcells $body
        select top cell
        savecell $cell
    } err]} {
        puts stderr "rivetcells::build $cell: $::errorInfo"
        if {$quit} {exit 1}
        error $err
    }
    puts "rivetcells: wrote [file join $rivetcells::outdir $cell].mag"
    if {$quit} {quit -noprompt}
}
