#------------------------------------------------------------------------------
# layout.tcl    Integrator top cell from signed-off subcells
#------------------------------------------------------------------------------
# Build from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc cells/integrator/layout.tcl

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require rivetcells

namespace eval integrator {
    # spacing (um)
    variable edge         0.6
    variable gap          1.0
    variable gap_bank     1.2
    variable gap_switch   2.0
    variable gap_row      1.5
    variable space        0.4

    # wire widths (um)
    variable clock_width  0.8
    variable slow_width   0.4
    variable dc_width     0.6
    variable rail_width   2.0

    # Transmission gates of each bank from the top, with the net on each pin.
    # The gates that work at mid-supply have their n-well (pin vdd) on vcm,
    # which removes the PMOS body effect there.
    variable banks {
        p {xsip {a inp b c1p clk p1 clkb p1b vdd vcm}
           xs0p {a c1p b vcm clk r0 clkb r0b vdd vcm}
           xspp {a c1p b vrefp clk rp clkb rpb vdd vdd}
           xsmp {a c1p b vrefn clk rm clkb rmb vdd vdd}}
        n {xsin {a inn b c1n clk p1 clkb p1b vdd vcm}
           xs0n {a c1n b vcm clk r0 clkb r0b vdd vcm}
           xspn {a c1n b vrefn clk rp clkb rpb vdd vdd}
           xsmn {a c1n b vrefp clk rm clkb rmb vdd vdd}}
    }

    # Top-plate switches of each side, outer one first, and their cells
    variable switch_cells {
        xt1p prim_nswitch_s  xt2p prim_nswitch_m
        xt1n prim_nswitch_s  xt2n prim_nswitch_m
    }
    variable switches {
        p {xt1p {a t1p b vcmi clk p1e clkb p1eb}
           xt2p {a t1p b sump clk p2e clkb p2eb}}
        n {xt1n {a t1n b vcmi clk p1e clkb p1eb}
           xt2n {a t1n b sumn clk p2e clkb p2eb}}
    }

    # Clock generator outputs that both sides carry up to their bank and
    # switches, in the order of their tracks from the left edge
    variable side_clocks {p1 p1b r0 r0b rp rpb rm rmb p1e p1eb p2e p2eb}
    variable switch_clocks {p1e p1eb p2e p2eb}

    # Outputs that only the CMFB takes, from the right end of its rails
    variable cmfb_clocks {p2 p2b}

    # Generator inputs, which leave through the bottom edge
    variable clock_inputs {clk dacp dacn}

    # Nets that cross under the CMFB from one bank to the other besides the
    # clocks, and leave as pins on the left edge
    variable dc_nets {vcm vrefp vrefn vcmi}

    variable cells {}
    variable placed {}
    variable plan {}
}

#------------------------------------------------------------------------------
# Cells
#------------------------------------------------------------------------------

proc integrator::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        dict set cells $name [rivetcells::cell_info $name]
    }
    return [dict get $cells $name]
}

proc integrator::size {name} {
    lassign [dict get [cell $name] bbox] x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

proc integrator::put_at {name inst x y {orient ""}} {
    variable placed
    set instance [rivetcells::put_corner [cell $name] $x $y $orient $inst]
    dict set placed $inst $instance
    return $instance
}

proc integrator::pin {inst net {index 0}} {
    variable placed
    return [rivetcells::term [dict get $placed $inst] $net $index]
}

proc integrator::pin_rect {inst net {index 0}} {
    return [lrange [pin $inst $net $index] 1 4]
}

proc integrator::bbox {inst} {
    variable placed
    return [dict get $placed $inst bbox]
}

proc integrator::at {key} {
    variable plan
    if {![dict exists $plan {*}$key]} { error "integrator layout: no $key in the floorplan" }
    return [dict get $plan {*}$key]
}

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------

proc integrator::lane_widths {nets width} {
    set out {}
    foreach net $nets { lappend out [list $net $width] }
    return $out
}

proc integrator::floorplan {} {
    variable plan
    variable edge
    variable gap
    variable gap_row
    variable space
    variable clock_width
    variable slow_width
    variable dc_width
    variable rail_width
    variable side_clocks
    variable switch_clocks
    variable cmfb_clocks
    variable clock_inputs
    variable dc_nets

    lassign [size ota] ota_w ota_h
    lassign [size caparray] cap_w cap_h
    lassign [size cmfb] cmfb_w cmfb_h
    lassign [size clkgen] clk_w
    lassign [size prim_tgate] tg_w
    lassign [switch_span] below above
    set sw_h [expr {$below + $above}]
    set plan [dict create]
    set pitch [expr {$clock_width + $space}]

    # Inner channel, from the OTA out: vss rail on the OTA's ring, ibias
    # (used on the n side only), the OTA output and the C1 bottom plate
    set x [expr {$ota_w / 2.0 - 0.1}]
    dict set plan vss_inner [list $x [expr {$x + $rail_width}]]
    set x [expr {$x + $rail_width + $space}]
    set inner [rivetcells::lanes $x 1 [lane_widths {ibias out c1} $dc_width] $space]
    dict set plan inner $inner
    set x [expr {$x + 3 * ($dc_width + $space) + $gap}]

    # Bank. The clock tracks from the generator run straight up along the
    # left edge and over the bank.
    dict set plan bank [list $x [expr {$x + $tg_w}]]
    set x [expr {$x + $tg_w + $gap}]

    # Port channel: the nets that cross under the CMFB. The vdd rail takes
    # the outer edge, where the clock tracks pass over it.
    dict set plan port [rivetcells::lanes $x 1 [lane_widths $dc_nets $dc_width] $space]
    set x [expr {$x + [llength $dc_nets] * ($dc_width + $space) + $gap}]
    set half [expr {max($x + $rail_width, $cap_w / 2.0 + 2 * $rail_width)}]

    # The generator sits mirrored in the corner below the vdd rail, its
    # outputs toward a track for each of them along the left edge and its
    # inputs toward the CMFB
    set tracks_w [expr {[llength $side_clocks] * $pitch + [llength $cmfb_clocks] * ($slow_width + $space)}]
    set inputs_w [expr {[llength $clock_inputs] * ($slow_width + $space)}]
    set need [expr {$edge + $tracks_w + $gap + $clk_w + $gap + $inputs_w + $space + $cmfb_w / 2.0}]
    set half [rivetcells::snap [expr {max($half, $need)}]]
    dict set plan half $half
    dict set plan vdd_side [list [expr {$half - $rail_width}] $half]

    # Rows from the bottom: vss rail, crossing, CMFB and generator, OTA with
    # the banks, switches, array and vdd rail
    set y 0.0
    dict set plan vss_bottom [list $y [expr {$y + $rail_width}]]
    set y [expr {$y + $rail_width + $gap_row}]
    set lanes [concat [lane_widths $dc_nets $dc_width] [lane_widths $side_clocks $clock_width] \
        [lane_widths $cmfb_clocks $slow_width]]
    dict set plan crossing [rivetcells::lanes $y 1 $lanes $space]
    set y [expr {$y + [llength $dc_nets] * ($dc_width + $space) + [llength $side_clocks] * $pitch \
        + [llength $cmfb_clocks] * ($slow_width + $space) + $gap_row}]
    dict set plan cmfb_y $y
    dict set plan clkgen_y $y
    set y [expr {$y + $cmfb_h + $gap_row}]
    dict set plan ota_y $y
    set y [expr {$y + $ota_h + $gap_row}]
    dict set plan switch_lanes [rivetcells::lanes $y 1 [lane_widths $switch_clocks $clock_width] $space]
    set y [expr {$y + [llength $switch_clocks] * $pitch + $gap_row}]
    dict set plan switch_y $y
    dict set plan switch_a [expr {$y + $below}]

    # Over the switches: the C1 top-plate jogs, then the summing-node jogs
    # level with the vcmi lane, which keeps to the sides, then the bottom
    # plates' lanes
    set y [expr {$y + $sw_h}]
    dict set plan jogs [dict create plate [expr {$y + 0.5}] sum [expr {$y + 1.2}]]
    dict set plan over_switch [rivetcells::lanes [expr {$y + 0.9}] 1 [lane_widths {vcmi out c1} $dc_width] $space]
    # The array's pins come down through TopMetal1 pads, whose lower via
    # stacks keep clear of the vcmi lane
    set y [expr {$y + 0.9 + 3 * ($dc_width + $space) + 0.6}]
    dict set plan cap_y $y

    set y [expr {$y + $cap_h + $gap_row}]
    dict set plan vdd_top [list $y [expr {$y + $rail_width}]]
    dict set plan top [rivetcells::snap [expr {$y + $rail_width}]]

    # Generator tracks along the left edge, the generator, its inputs
    set x [expr {-$half + $edge}]
    set tracks [dict create]
    foreach net $side_clocks {
        dict set tracks $net [rivetcells::snap [expr {$x + $clock_width / 2.0}]]
        set x [expr {$x + $pitch}]
    }
    foreach net $cmfb_clocks {
        dict set tracks $net [rivetcells::snap [expr {$x + $slow_width / 2.0}]]
        set x [expr {$x + $slow_width + $space}]
    }
    dict set plan tracks $tracks
    set x [expr {$x + $gap - $space}]
    dict set plan clkgen_x $x
    set x [expr {$x + $clk_w + $gap}]
    set tracks [dict create]
    foreach net $clock_inputs {
        dict set tracks $net [rivetcells::snap [expr {$x + $slow_width / 2.0}]]
        set x [expr {$x + $slow_width + $space}]
    }
    dict set plan input_tracks $tracks
    return $plan
}

# Extent of the switch row below and above the line of the a buses, with
# the switches upside down
proc integrator::switch_span {} {
    variable switch_cells
    set below 0.0
    set above 0.0
    foreach cell [lsort -unique [dict values $switch_cells]] {
        set dev [cell $cell]
        lassign [rivetcells::flip_rect [dict get $dev bbox] 0 0 v] - by0 - by1
        lassign [rivetcells::flip_rect [rivetcells::term_rect $dev a] 0 0 v] - ay0
        set below [expr {max($below, $ay0 - $by0)}]
        set above [expr {max($above, $by1 - $ay0)}]
    }
    return [list $below $above]
}

# Where each summing node comes down onto the OTA's inputs: sump at the end
# of the inn bus, sumn on the inp bus beyond the end of inn, so that it
# crosses no bus of the other side. The switches keep clear of both.
proc integrator::sum_landing {side} {
    lassign [rivetcells::term_rect [cell ota] inn] ix0 iy0 ix1 iy1
    lassign [rivetcells::term_rect [cell ota] inp] px0 py0 px1 py1
    if {$side eq "p"} { return [rivetcells::snap [expr {$ix0 + 0.15}]] }
    set x [rivetcells::snap [expr {$ix1 + 0.6}]]
    if {$x > $px1 - 0.15} { error "integrator layout: the OTA's inp bus ends before sumn can pass inn" }
    return $x
}

#------------------------------------------------------------------------------
# Placement
#------------------------------------------------------------------------------

proc integrator::place_cells {} {
    variable banks
    variable gap_bank
    variable gap_switch
    variable switch_cells

    lassign [size ota] ota_w
    lassign [size cmfb] cmfb_w
    lassign [size caparray] cap_w
    lassign [size prim_tgate] tg_w tg_h

    put_at ota xota [expr {-$ota_w / 2.0}] [at ota_y]
    put_at cmfb xcmfb [expr {-$cmfb_w / 2.0}] [at cmfb_y]
    put_at caparray xcap [expr {-$cap_w / 2.0}] [at cap_y]
    put_at clkgen xclk [at clkgen_x] [at clkgen_y] h

    # Banks from the OTA's top down, the n side mirrored
    lassign [at bank] b0 b1
    set top [expr {[at ota_y] + [lindex [size ota] 1]}]
    foreach side {p n} orient {"" h} {
        set x [expr {$side eq "p" ? -$b1 : $b0}]
        set y [expr {$top - $tg_h}]
        foreach {name nets} [dict get $banks $side] {
            put_at prim_tgate $name $x $y $orient
            set y [expr {$y - $tg_h - $gap_bank}]
        }
    }

    # Top-plate switches upside down, buses a and b toward the array. The
    # phase-2 switch sits next to the axis with its b bus reaching toward
    # it, and the outer switch is mirrored so that both a buses meet
    # between them. The two cells differ in height, so each is placed by
    # its a bus, which puts the bridge between them on one line.
    set ya [at switch_a]
    set cell2 [dict get $switch_cells xt2p]
    set cell1 [dict get $switch_cells xt1p]
    lassign [size $cell2] w2
    lassign [size $cell1] w1
    set x2 [expr {-[sum_landing n] - 1.0 - $w2}]
    set x1 [expr {$x2 - $gap_switch - $w1}]
    foreach {cell inst x orient} [list $cell2 xt2p $x2 v  $cell1 xt1p $x1 hv \
            $cell2 xt2n [expr {-$x2 - $w2}] hv  $cell1 xt1n [expr {-$x1 - $w1}] v] {
        set dev [cell $cell]
        lassign [rivetcells::flip_rect [dict get $dev bbox] 0 0 $orient] - by0
        lassign [rivetcells::flip_rect [rivetcells::term_rect $dev a] 0 0 $orient] - ay0
        put_at $cell $inst $x [expr {$ya - ($ay0 - $by0)}] $orient
    }
}

#------------------------------------------------------------------------------
# Clocks
#------------------------------------------------------------------------------

proc integrator::track_x {side net} {
    set x [at [list tracks $net]]
    return [expr {$side eq "p" ? $x : -$x}]
}

proc integrator::clock_w {net} {
    variable cmfb_clocks
    variable clock_width
    variable slow_width
    return [expr {$net in $cmfb_clocks ? $slow_width : $clock_width}]
}

# Metal4 from a landing or pin end to a clock track, with the cuts onto it
proc integrator::tap {net side x y} {
    set xt [track_x $side $net]
    set w [clock_w $net]
    set h [expr {$w / 2.0}]
    if {$xt < $x} {
        rivetcells::hwire m4 $y [expr {$xt - $h}] [expr {$x + 0.145}] $w
    } else {
        rivetcells::hwire m4 $y [expr {$x - 0.145}] [expr {$xt + $h}] $w
    }
    rivetcells::junction via4 $xt $y $w $w
}

# Every clock output: a track along the left edge, the crossing under the
# CMFB to the mirrored track on the right, and the taps of both banks, both
# switch rows and the CMFB's rails
proc integrator::route_clocks {} {
    variable side_clocks
    variable cmfb_clocks
    variable switch_clocks
    variable banks
    variable switches

    # Highest point of each track on each side
    set reach [dict create]

    # Generator outputs to their tracks, on the pin's own Metal4
    foreach net [concat $side_clocks $cmfb_clocks] {
        lassign [pin_rect xclk $net] x0 y0 x1 y1
        set y [expr {($y0 + $y1) / 2.0}]
        set xt [track_x p $net]
        rivetcells::paint m4 [rivetcells::r [expr {$xt - 0.145}] $y0 $x1 $y1]
        rivetcells::via $xt $y m4 m5 h v
        dict set reach p $net $y
    }

    # Transmission-gate straps
    foreach side {p n} {
        foreach {name nets} [dict get $banks $side] {
            foreach strap {clk clkb} {
                set net [dict get $nets $strap]
                lassign [rivetcells::land [pin $name $strap] m4 [track_x $side $net] "$name $strap"] x y
                tap $net $side $x $y
                if {![dict exists $reach $side $net] || [dict get $reach $side $net] < $y} {
                    dict set reach $side $net $y
                }
            }
        }
    }

    # Switch clocks along the row below the switches, then up to each bus.
    # Each lane stops just past its last drop, away from the summing node
    # that comes down beside the phase-2 switch.
    foreach side {p n} {
        set ends [dict create]
        foreach {name nets} [dict get $switches $side] {
            foreach bus {clkb clk} {
                set net [dict get $nets $bus]
                set yl [at [list switch_lanes $net]]
                lassign [pin_rect $name $bus] bx0 by0 bx1 by1
                set toward [expr {$side eq "p" ? $bx0 - 10.0 : $bx1 + 10.0}]
                set x [drop_to $name $bus $yl $toward]
                rivetcells::via $x $yl m3 m4 v h
                dict lappend ends $net $x
            }
        }
        foreach net $switch_clocks {
            set yl [at [list switch_lanes $net]]
            set w [clock_w $net]
            set xt [track_x $side $net]
            set xs [lsort -real [dict get $ends $net]]
            if {$side eq "p"} {
                rivetcells::hwire m4 $yl [expr {$xt - $w / 2.0}] [expr {[lindex $xs end] + 0.4}] $w
            } else {
                rivetcells::hwire m4 $yl [expr {[lindex $xs 0] - 0.4}] [expr {$xt + $w / 2.0}] $w
            }
            rivetcells::junction via4 $xt $yl $w $w
            dict set reach $side $net $yl
        }
    }

    # Crossing under the CMFB
    foreach net [concat $side_clocks $cmfb_clocks] {
        set y [at [list crossing $net]]
        set w [clock_w $net]
        set xl [track_x p $net]
        set xr [track_x n $net]
        rivetcells::hwire m4 $y [expr {$xl - $w / 2.0}] [expr {$xr + $w / 2.0}] $w
        rivetcells::junction via4 $xl $y $w $w
        rivetcells::junction via4 $xr $y $w $w
        foreach side {p n} x [list $xl $xr] {
            if {![dict exists $reach $side $net]} { continue }
            rivetcells::vwire m5 $x [expr {$y - $w / 2.0}] [expr {[dict get $reach $side $net] + $w / 2.0}] $w
        }
    }

    # CMFB rails from their right ends
    foreach net {p1 p1b p2 p2b} {
        lassign [pin_rect xcmfb $net] x0 y0 x1 y1
        set y [expr {($y0 + $y1) / 2.0}]
        set xt [track_x n $net]
        set w [clock_w $net]
        rivetcells::paint m4 [rivetcells::r $x1 $y0 [expr {$xt + $w / 2.0}] $y1]
        rivetcells::via $xt $y m4 m5 h v
        if {$net in $cmfb_clocks} {
            set y0 [at [list crossing $net]]
            rivetcells::vwire m5 $xt [expr {$y0 - $w / 2.0}] [expr {$y + 0.145}] $w
        }
    }
}

# Generator inputs down to the bottom edge on Metal5, and the phases out
# to the left edge on their own Metal4. Returns the pin rectangles.
proc integrator::route_generator_pins {} {
    variable clock_inputs
    variable slow_width
    set ends [dict create]
    set h [expr {$slow_width / 2.0}]
    foreach net $clock_inputs {
        lassign [pin_rect xclk $net] x0 y0 x1 y1
        set y [expr {($y0 + $y1) / 2.0}]
        set xt [at [list input_tracks $net]]
        rivetcells::paint m4 [rivetcells::r $x0 $y0 [expr {$xt + 0.145}] $y1]
        rivetcells::via $xt $y m4 m5 h v
        rivetcells::vwire m5 $xt 0.0 [expr {$y + 0.145}] $slow_width
        dict set ends $net [list m5 {*}[rivetcells::r [expr {$xt - $h}] 0.0 [expr {$xt + $h}] 1.0]]
    }
    set edge [expr {-[at half]}]
    foreach net {phi1 phi2} {
        lassign [pin_rect xclk $net] x0 y0 x1 y1
        rivetcells::paint m4 [rivetcells::r $edge $y0 $x1 $y1]
        dict set ends $net [list m4 {*}[rivetcells::r $edge $y0 [expr {$edge + 1.0}] $y1]]
    }
    return $ends
}

# A landing on a Metal2 bus and a Metal3 wire from it down to y, clear of
# the subcell's own Metal3. Returns the x.
proc integrator::drop_to {inst bus y toward} {
    set pin [pin $inst $bus]
    lassign $pin layer bx0 by0 bx1 by1
    foreach found [rivetcells::landings $pin m3 $toward] {
        lassign $found x yp dirs
        set pad_bottom [expr {$yp - 0.145}]
        set path [rivetcells::r [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] $pad_bottom]
        set window [rivetcells::rgrow $path 0.24 0]
        if {![rivetcells::is_free m3 $window]} { continue }
        rivetcells::stack $x $yp m2 m3 $dirs
        rivetcells::vwire m3 $x [expr {$y - 0.1}] [expr {$yp + 0.145}] 0.2
        return $x
    }

    # A short bus full of its own drops is carried on past the cell's outer
    # side and dropped there
    lassign [bbox $inst] cx0 cy0 cx1 cy1
    set yp [rivetcells::snap [expr {($by0 + $by1) / 2.0}]]
    set outward [expr {$toward < ($cx0 + $cx1) / 2.0 ? -1 : 1}]
    if {$outward < 0} {
        set x [rivetcells::snap [expr {$cx0 - 0.6}]]
        set run [rivetcells::r [expr {$x - 0.145}] $by0 [expr {$bx0 - 0.3}] $by1]
        set end [rivetcells::r [expr {$x - 0.145}] $by0 $bx0 $by1]
    } else {
        set x [rivetcells::snap [expr {$cx1 + 0.6}]]
        set run [rivetcells::r [expr {$bx1 + 0.3}] $by0 [expr {$x + 0.145}] $by1]
        set end [rivetcells::r $bx1 $by0 [expr {$x + 0.145}] $by1]
    }
    rivetcells::require_free m2 $run "$inst $bus carried outward"
    rivetcells::require_free m3 [rivetcells::r [expr {$x - 0.1}] $y [expr {$x + 0.1}] $yp] "$inst $bus drop"
    rivetcells::paint m2 $end
    rivetcells::via $x $yp m2 m3 h v
    rivetcells::vwire m3 $x [expr {$y - 0.1}] [expr {$yp + 0.145}] 0.2
    return $x
}

#------------------------------------------------------------------------------
# Banks
#------------------------------------------------------------------------------

proc integrator::side_x {side x} {
    return [expr {$side eq "p" ? -$x : $x}]
}

# Metal2 from the end of a bus toward the axis (inner) or away from it, to
# a Metal3 lane at x. Returns the y of the bus.
proc integrator::bus_to {inst bus side toward x} {
    lassign [pin_rect $inst $bus] x0 y0 x1 y1
    set y [rivetcells::snap [expr {($y0 + $y1) / 2.0}]]
    set inward [expr {($side eq "p") == ($toward eq "inner")}]
    if {$inward} {
        rivetcells::paint m2 [rivetcells::r $x1 $y0 [expr {$x + 0.145}] $y1]
    } else {
        rivetcells::paint m2 [rivetcells::r [expr {$x - 0.145}] $y0 $x0 $y1]
    }
    rivetcells::via $x $y m2 m3 h v
    return $y
}

# The transmission gates: C1 bottom plate inward to its lane, the input or
# reference outward to its lane in the port channel, and the input itself
# out to the cell's edge on Metal4
proc integrator::route_banks {} {
    variable banks
    variable dc_nets
    variable dc_width
    variable space
    set ys [dict create]
    foreach side {p n} {
        set bottom_plate [expr {$side eq "p" ? "c1p" : "c1n"}]
        set input [expr {$side eq "p" ? "inp" : "inn"}]
        foreach {name nets} [dict get $banks $side] {
            foreach bus {a b} {
                set net [dict get $nets $bus]
                if {$net eq $bottom_plate} {
                    set x [side_x $side [at {inner c1}]]
                    dict lappend ys $side.c1 [bus_to $name $bus $side inner $x]
                } elseif {$net eq $input} {
                    # past the last port lane, then over the lanes and rail
                    set last [at [list port [lindex $dc_nets end]]]
                    set x [side_x $side [expr {$last + $dc_width / 2.0 + $space + 0.3}]]
                    lassign [pin_rect $name $bus] x0 y0 x1 y1
                    set y [rivetcells::snap [expr {($y0 + $y1) / 2.0}]]
                    if {$side eq "p"} {
                        rivetcells::paint m2 [rivetcells::r [expr {$x - 0.145}] $y0 $x0 $y1]
                    } else {
                        rivetcells::paint m2 [rivetcells::r $x1 $y0 [expr {$x + 0.145}] $y1]
                    }
                    rivetcells::via $x $y m2 m4 h h v
                    set edge [side_x $side [at half]]
                    set end [rivetcells::r $x [expr {$y - $dc_width / 2.0}] $edge [expr {$y + $dc_width / 2.0}]]
                    rivetcells::paint m4 $end
                    dict set ys port.$input [list m4 {*}$end]
                } else {
                    set x [side_x $side [at [list port $net]]]
                    dict lappend ys $side.$net [bus_to $name $bus $side outer $x]
                }
            }

            # n-well ring on a port lane, on Metal1 under the lanes between
            set net [dict get $nets vdd]
            if {$net ne "vdd"} {
                dict lappend ys $side.$net [well_to $name $side [side_x $side [at [list port $net]]]]
            }
        }
    }
    return $ys
}

# Metal1 from the outer side of a gate's n-well ring to a Metal3 lane at x.
# Returns the y.
proc integrator::well_to {inst side x} {
    lassign [pin_rect $inst vdd] x0 y0 x1 y1
    set y [rivetcells::snap [expr {($y0 + $y1) / 2.0}]]
    if {$side eq "p"} {
        rivetcells::paint m1 [rivetcells::r [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x0 + 0.16}] [expr {$y + 0.15}]]
    } else {
        rivetcells::paint m1 [rivetcells::r [expr {$x1 - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]]
    }
    rivetcells::via $x $y m1 m3 h v
    return $y
}

#------------------------------------------------------------------------------
# OTA and CMFB
#------------------------------------------------------------------------------

# Outputs to the CMFB and out to the inner lanes, ctrl from the CMFB, and
# ibias between the CMFB, the OTA and the right edge
proc integrator::route_ota {} {
    variable dc_width
    set out [dict create]

    # Outputs: Metal4 from the OTA's bus down onto the via stack at the top
    # of the CMFB's output track
    foreach net {outp outn} side {p n} {
        set track [pin_rect xcmfb $net]
        set xc [rivetcells::snap [expr {([lindex $track 0] + [lindex $track 2]) / 2.0}]]
        set yc [lindex $track 3]
        lassign [rivetcells::land [pin xota $net] m4 $xc "OTA $net"] x y
        rivetcells::hwire m4 $y [expr {min($x, $xc) - 0.3}] [expr {max($x, $xc) + 0.3}] 0.6
        rivetcells::vwire m4 $xc [expr {$yc - 0.145}] [expr {$y + 0.3}] 0.6

        # along the bus to its outer end and over to the inner lane
        lassign [pin_rect xota $net] x0 y0 x1 y1
        set lane [side_x $side [at {inner out}]]
        set ym [rivetcells::snap [expr {($y0 + $y1) / 2.0}]]
        if {$side eq "p"} {
            rivetcells::paint m2 [rivetcells::r [expr {$lane - 0.145}] [expr {$ym - 0.3}] $x0 [expr {$ym + 0.3}]]
        } else {
            rivetcells::paint m2 [rivetcells::r $x1 [expr {$ym - 0.3}] [expr {$lane + 0.145}] [expr {$ym + 0.3}]]
        }
        rivetcells::via $lane $ym m2 m3 h v
        dict set out $net $ym
    }

    # ctrl: TopVia1 under the CMFB's strap, Metal4 up to the OTA's bus
    lassign [pin_rect xcmfb ctrl] cx0 cy0 cx1 cy1
    set xc 0.0
    set yc [rivetcells::snap [expr {($cy0 + $cy1) / 2.0}]]
    rivetcells::paint via5 [rivetcells::r -0.31 [expr {$yc - 0.31}] 0.31 [expr {$yc + 0.31}]]
    rivetcells::via $xc $yc m4 m5 v h
    lassign [rivetcells::land [pin xota ctrl] m4 $xc "OTA ctrl"] x y
    rivetcells::hwire m4 $y [expr {min($x, $xc) - 0.15}] [expr {max($x, $xc) + 0.15}] 0.3
    rivetcells::vwire m4 $xc [expr {$yc - 0.145}] [expr {$y + 0.15}] 0.3
    dict set out ctrl [list m4 {*}[rivetcells::r -0.15 [expr {$yc + 1.0}] 0.15 [expr {$y - 1.0}]]]

    # ibias: under the CMFB from its pin to the right edge, up the right
    # inner lane and across the OTA to its bus
    lassign [pin_rect xcmfb ibias] ix0 iy0 ix1 iy1
    set xi [rivetcells::snap [expr {($ix0 + $ix1) / 2.0}]]
    set yi [rivetcells::snap [expr {$iy0 + 0.5}]]
    rivetcells::via $xi $yi m3 m4 v h
    set lane [at {inner ibias}]
    set edge [at half]
    rivetcells::hwire m4 $yi [expr {$xi - 0.145}] $edge 0.4
    dict set out ibias [list m4 {*}[rivetcells::r [expr {$edge - 1.0}] [expr {$yi - 0.2}] $edge [expr {$yi + 0.2}]]]
    rivetcells::via $lane $yi m3 m4 v h
    lassign [pin_rect xota ibias] bx0 by0 bx1 by1
    lassign [rivetcells::land [pin xota ibias] m4 $bx1 "OTA ibias"] x y
    rivetcells::hwire m4 $y [expr {$x - 0.145}] [expr {$lane + 0.145}] 0.4
    rivetcells::via $lane $y m3 m4 v h
    rivetcells::vwire m3 $lane [expr {$yi - 0.145}] [expr {$y + 0.145}] $dc_width
    return $out
}

#------------------------------------------------------------------------------
# Lanes
#------------------------------------------------------------------------------

# Metal3 lanes in the channels beside the banks, Metal4 lanes over the
# switches and under the CMFB. The lanes that end at the array are finished
# by plate_to_array.
proc integrator::route_lanes {bank_ys ota_ys} {
    variable dc_nets
    variable switches
    variable dc_width
    set w $dc_width
    set h [expr {$w / 2.0}]

    # Inner lanes: C1 bottom plate from the lowest gate, output from the
    # OTA, both up to their lanes over the switches
    foreach side {p n} out {outp outn} {
        set xc [side_x $side [at {inner c1}]]
        set ys [lsort -real [dict get $bank_ys $side.c1]]
        set yc [at {over_switch c1}]
        rivetcells::vwire m3 $xc [expr {[lindex $ys 0] - 0.145}] [expr {$yc + $h}] $w
        rivetcells::via $xc $yc m3 m4 v h
        set xo [side_x $side [at {inner out}]]
        set yo [at {over_switch out}]
        rivetcells::vwire m3 $xo [expr {[dict get $ota_ys $out] - 0.145}] [expr {$yo + $h}] $w
        rivetcells::via $xo $yo m3 m4 v h
    }

    # vcmi from the outer end of each phase-1 switch's b bus
    set yv [at {over_switch vcmi}]
    foreach side {p n} {
        set name [lindex [dict get $switches $side] 0]
        lassign [pin_rect $name b] bx0 by0 bx1 by1
        set y [rivetcells::snap [expr {($by0 + $by1) / 2.0}]]
        set x [expr {$side eq "p" ? $bx0 - 0.8 : $bx1 + 0.8}]
        if {$side eq "p"} {
            rivetcells::paint m2 [rivetcells::r [expr {$x - 0.145}] $by0 $bx0 $by1]
        } else {
            rivetcells::paint m2 [rivetcells::r $bx1 $by0 [expr {$x + 0.145}] $by1]
        }
        # up on Metal3, which the C1 top plate's Metal4 jog may cross
        rivetcells::via $x $y m2 m3 h v
        rivetcells::vwire m3 $x [expr {$y - 0.145}] [expr {$yv + $h}] 0.2
        rivetcells::via $x $yv m3 m4 v h
        set xp [side_x $side [at {port vcmi}]]
        rivetcells::hwire m4 $yv [expr {min($x, $xp) - $h}] [expr {max($x, $xp) + $h}] $w
        rivetcells::junction via3 $xp $yv $w $w
        dict lappend bank_ys $side.vcmi $yv
    }

    # CMFB's vcm rail out to the right vcm lane
    lassign [pin_rect xcmfb vcm] rx0 ry0 rx1 ry1
    set y [rivetcells::snap [expr {($ry0 + $ry1) / 2.0}]]
    set xp [at {port vcm}]
    rivetcells::paint m4 [rivetcells::r $rx1 $ry0 [expr {$xp + 0.145}] $ry1]
    rivetcells::via $xp $y m3 m4 v h
    dict lappend bank_ys n.vcm $y

    # Port lanes down to their lanes under the CMFB, which run across and out
    # to the left edge, where the nets are pins
    set ends [dict create]
    set half [at half]
    foreach net $dc_nets {
        set yc [at [list crossing $net]]
        foreach side {p n} {
            set x [side_x $side [at [list port $net]]]
            set y1 [lindex [lsort -real [dict get $bank_ys $side.$net]] end]
            rivetcells::vwire m3 $x [expr {$yc - $h}] [expr {$y1 + 0.145}] $w
            rivetcells::junction via3 $x $yc $w $w
        }
        rivetcells::hwire m4 $yc -$half [expr {[at [list port $net]] + $h}] $w
        dict set ends $net [list m4 {*}[rivetcells::r -$half [expr {$yc - $h}] [expr {-$half + 1.0}] [expr {$yc + $h}]]]
    }
    return $ends
}

#------------------------------------------------------------------------------
# Summing nodes and C1 top plates
#------------------------------------------------------------------------------

# Each side, from the array down: the C1 top plate to the bridge between
# the a buses of its two switches, the summing node to the b bus of the
# phase-2 switch and on down to its OTA input bus, crossed as in the
# schematic (sump on inn). A vss shield runs down the axis between the
# sides. Returns the x and the top of each vertical run.
proc integrator::route_centre {} {
    variable switches
    set out [dict create]
    foreach side {p n} sum {sump sumn} plate {t1p t1n} input {inn inp} {
        lassign [dict get $switches $side] outer - inner -

        # bridge between the a buses
        lassign [pin_rect $outer a] ax0 ay0 ax1 ay1
        lassign [pin_rect $inner a] bx0 by0 bx1 by1
        if {abs($ay0 - $by0) > 1e-6 || abs($ay1 - $by1) > 1e-6} {
            error "integrator layout: the a buses of $outer and $inner are not in line ([pin_rect $outer a], [pin_rect $inner a])"
        }
        set xl [expr {min($ax1, $bx1)}]
        set xr [expr {max($ax0, $bx0)}]
        rivetcells::paint m2 [rivetcells::r $xl $ay0 $xr $ay1]
        set xt [rivetcells::snap [expr {($xl + $xr) / 2.0}]]
        set yt [rivetcells::snap [expr {($ay0 + $ay1) / 2.0}]]
        rivetcells::via $xt $yt m2 m3 h v
        dict set out $plate [list $xt $yt]

        # summing node: a landing on the OTA's input bus beside the switch
        lassign [bbox $inner] sx0 sy0 sx1 sy1
        set edge [expr {$side eq "p" ? $sx1 : $sx0}]
        set ox [dict get $integrator::placed xota x]
        lassign [rivetcells::land [pin xota $input] m3 [expr {$ox + [sum_landing $side]}] "OTA $input"] xs ys
        if {($side eq "p" && $xs < $edge + 0.8) || ($side eq "n" && $xs > $edge - 0.8)} {
            error "integrator layout: the $sum landing at $xs is under switch $inner"
        }
        lassign [pin_rect xota inn] ix0 iy0 ix1 iy1
        if {$side eq "n" && $xs < $ix1 + 0.34} {
            error "integrator layout: sumn comes down at $xs, over the end of inn"
        }
        lassign [pin_rect $inner b] bx0 by0 bx1 by1
        set yb [rivetcells::snap [expr {($by0 + $by1) / 2.0}]]
        if {$side eq "p"} {
            rivetcells::paint m2 [rivetcells::r $bx1 $by0 [expr {$xs + 0.145}] $by1]
        } else {
            rivetcells::paint m2 [rivetcells::r [expr {$xs - 0.145}] $by0 $bx0 $by1]
        }
        rivetcells::via $xs $yb m2 m3 h v
        rivetcells::vwire m3 $xs [expr {$ys - 0.145}] [expr {$yb + 0.145}] 0.2
        dict set out $sum [list $xs $yb]
    }

    # shield down the axis, tied to the vss rail under the switches
    set ytop [expr {[at switch_y] - 0.5}]
    set ybot [expr {$ytop - 0.6}]
    lassign [pin_rect xota inn] ix0 iy0 ix1 iy1
    lassign [pin_rect xota inp] px0 py0 px1 py1
    set y0 [expr {max($iy1, $py1) + 0.6}]
    rivetcells::via 0 [expr {($ybot + $ytop) / 2.0}] m1 m3 h v v
    dict set out shield [list 0.0 $y0]
    return $out
}

#------------------------------------------------------------------------------
# Array
#------------------------------------------------------------------------------

# The lowest pin of net on the array
proc integrator::array_pin {net} {
    set best ""
    variable placed
    foreach pin [dict get $placed xcap terms $net] {
        if {$best eq "" || [lindex $pin 2] < [lindex $best 2]} { set best $pin }
    }
    if {$best eq ""} { error "integrator layout: the array has no pin $net" }
    return $best
}

# A TopMetal2 pin on the array's bottom edge brought down to Metal3 below
# the array. The TopMetal1 pad keeps the TopMetal1 space from the array's
# own edge, and TopVia1 sits beside TopVia2 because Magic keeps both on one
# plane. Returns the x and y of the Metal3 pad.
proc integrator::array_drop {net} {
    lassign [array_pin $net] layer x0 y0 x1 y1
    if {$layer ne "m7"} { error "integrator layout: array pin $net is on $layer, not TopMetal2" }
    set x [rivetcells::snap [expr {($x0 + $x1) / 2.0}]]
    lassign [bbox xcap] ax0 ay0 ax1 ay1
    set yv5 [expr {$ay0 - 1.64 - 0.63}]
    set yv6 [expr {$yv5 - 1.6}]
    rivetcells::paint m7 [rivetcells::r $x0 [expr {$yv6 - 0.95}] $x1 $y1]
    rivetcells::paint via6 [rivetcells::r [expr {$x - 0.95}] [expr {$yv6 - 0.95}] [expr {$x + 0.95}] [expr {$yv6 + 0.95}]]
    rivetcells::paint m6 [rivetcells::r [expr {$x - 0.95}] [expr {$yv6 - 0.95}] [expr {$x + 0.95}] [expr {$ay0 - 1.64}]]
    rivetcells::paint via5 [rivetcells::r [expr {$x - 0.31}] [expr {$yv5 - 0.31}] [expr {$x + 0.31}] [expr {$yv5 + 0.31}]]
    rivetcells::via $x $yv5 m3 m5 v v v
    return [list $x $yv5]
}

# A bottom-plate net from its lane over the switches (Metal4 at y, reaching
# toward the axis from x) to its pin on the array: from below when the pin
# is on the bottom edge, else up beside the array's side and across.
proc integrator::plate_to_array {net side x y {edge 0}} {
    variable dc_width
    set w $dc_width
    set h [expr {$w / 2.0}]
    lassign [bbox xcap] ax0 ay0 ax1 ay1
    lassign [array_pin $net] layer px0 py0 px1 py1
    if {$layer ne "m3"} { error "integrator layout: array pin $net is on $layer, not Metal3" }
    if {$edge} {
        set xe [side_x $side [at half]]
        rivetcells::hwire m4 $y [expr {min($x, $xe)}] [expr {max($x, $xe)}] $w
    }
    if {$py0 - $ay0 < 3.0} {
        set xp [rivetcells::snap [expr {($px0 + $px1) / 2.0}]]
        rivetcells::hwire m4 $y [expr {min($x, $xp) - $h}] [expr {max($x, $xp) + $h}] $w
        rivetcells::via $xp $y m3 m4 v h
        rivetcells::vwire m3 $xp [expr {$y - 0.145}] [expr {$py0 + 0.5}] 0.2
        return
    }
    set outer [expr {$side eq "p" ? $px0 - 1.2 : $px1 + 1.2}]
    set ym [rivetcells::snap [expr {($py0 + $py1) / 2.0}]]
    rivetcells::hwire m4 $y [expr {min($x, $outer) - $h}] [expr {max($x, $outer) + $h}] $w
    rivetcells::junction via3 $outer $y $w $w
    rivetcells::vwire m3 $outer [expr {$y - $h}] [expr {$ym + $h}] $w
    if {$side eq "p"} {
        set rect [rivetcells::r [expr {$outer - $h}] [expr {$ym - $h}] [expr {$px0 + 0.1}] [expr {$ym + $h}]]
    } else {
        set rect [rivetcells::r [expr {$px1 - 0.1}] [expr {$ym - $h}] [expr {$outer + $h}] [expr {$ym + $h}]]
    }
    rivetcells::paint m3 $rect
}

# Summing nodes and C1 top plates from the array's pins down to the runs of
# route_centre, and the shield on the axis up to the array
proc integrator::centre_to_array {centre} {
    set labels [dict create]
    foreach net {t1p sump sumn t1n} kind {plate sum sum plate} {
        lassign [array_drop $net] xp yp
        lassign [dict get $centre $net] xt yt
        set yj [at [list jogs $kind]]
        jog_down $xp $yp $xt $yt $yj 0.2
        dict set labels $net [list m3 {*}[rivetcells::r [expr {$xt - 0.1}] [expr {$yt + 0.2}] [expr {$xt + 0.1}] [expr {$yt + 0.6}]]]
    }
    lassign [dict get $centre shield] xs ys
    lassign [bbox xcap] ax0 ay0 ax1 ay1
    rivetcells::vwire m3 $xs $ys [expr {$ay0 - 1.0}] 0.2
    return $labels
}

# The array's vss on its TopMetal1 edge, down on Metal5 over the inner vss
# rails to the rail under the switch row. TopVia1 sits on a TopMetal1 tab
# below the edge, clear of the dummies' Metal5 plates.
proc integrator::array_vss {} {
    lassign [array_pin vss] layer x0 y0 x1 y1
    if {$layer ne "m6"} { error "integrator layout: the array's vss is on $layer, not TopMetal1" }
    lassign [at vss_inner] v0 v1
    set x [rivetcells::snap [expr {($v0 + $v1) / 2.0}]]
    set yv [expr {$y0 - 0.5}]
    set yr [expr {[at switch_y] - 0.8}]
    foreach xs [list -$x $x] {
        if {$xs - 0.82 < $x0 || $xs + 0.82 > $x1} {
            error "integrator layout: the array's vss edge does not reach x = $xs"
        }
        rivetcells::paint m6 [rivetcells::r [expr {$xs - 0.82}] [expr {$yv - 0.63}] [expr {$xs + 0.82}] $y1]
        rivetcells::paint via5 [rivetcells::r [expr {$xs - 0.31}] [expr {$yv - 0.31}] [expr {$xs + 0.31}] [expr {$yv + 0.31}]]
        rivetcells::vwire m5 $xs [expr {$yr - 0.31}] [expr {$yv + 0.31}] 0.62
        rivetcells::via $xs $yr m1 m5 h h h
    }
}

# From a Metal3 pad at x0 y0 down to x1 y1: Metal3, a Metal4 jog at yj
# when the two differ in x, Metal3 again
proc integrator::jog_down {x0 y0 x1 y1 yj width} {
    if {abs($x0 - $x1) < 1e-6} {
        rivetcells::vwire m3 $x0 [expr {$y1 - 0.145}] [expr {$y0 + 0.145}] $width
        return
    }
    rivetcells::vwire m3 $x0 [expr {$yj - 0.145}] [expr {$y0 + 0.145}] $width
    rivetcells::via $x0 $yj m3 m4 v h
    rivetcells::hwire m4 $yj [expr {min($x0, $x1) - 0.145}] [expr {max($x0, $x1) + 0.145}] 0.2
    rivetcells::via $x1 $yj m3 m4 v h
    rivetcells::vwire m3 $x1 [expr {$y1 - 0.145}] [expr {$yj + 0.145}] $width
}

#------------------------------------------------------------------------------
# Supplies
#------------------------------------------------------------------------------

# Metal1 and Metal2 strapped by a via array
proc integrator::rail {rect} {
    rivetcells::paint m1 $rect
    rivetcells::paint m2 $rect
    rivetcells::via_array via1 $rect 0.1
    return $rect
}

proc integrator::route_supplies {} {
    variable banks
    variable switches
    variable rail_width
    set half [at half]
    set out [dict create]

    # Bottom vss rail, top vdd rail and the vdd rails at both edges
    lassign [at vss_bottom] y0 y1
    dict set out vss [list m2 {*}[rail [rivetcells::r -$half $y0 $half $y1]]]
    lassign [at vdd_top] y0 y1
    dict set out vdd [list m2 {*}[rail [rivetcells::r -$half $y0 $half $y1]]]
    lassign [bbox xclk] gx0 gy0 gx1 gy1
    lassign [at vdd_side] x0 x1
    rail [rivetcells::r -$x1 [expr {$gy1 + 0.3}] -$x0 $y1]
    lassign [bbox xcmfb] cx0 cy0 cx1 cy1
    rail [rivetcells::r $x0 $cy0 $x1 $y1]

    # vss rails beside the OTA on its ring, the right one down to the
    # bottom rail, and one under the switch row
    lassign [at vss_inner] v0 v1
    lassign [bbox xota] ox0 oy0 ox1 oy1
    set ytop [expr {[at switch_y] - 0.5}]
    set ybot [expr {$ytop - 0.6}]
    rivetcells::paint m1 [rivetcells::r -$v1 $oy0 -$v0 $ytop]
    rivetcells::paint m1 [rivetcells::r $v0 [lindex [at vss_bottom] 1] $v1 $ytop]
    rivetcells::paint m1 [rivetcells::r -$v1 $ybot $v1 $ytop]

    # OTA vdd strap out to the edge rails
    lassign [pin_rect xota vdd] sx0 sy0 sx1 sy1
    rivetcells::paint m2 [rivetcells::r -$x0 $sy0 [expr {$sx0 + 0.5}] $sy1]
    rivetcells::paint m2 [rivetcells::r [expr {$sx1 - 0.5}] $sy0 $x0 $sy1]

    # CMFB vdd rail to the right edge rail on Metal2 over the vss rail, its
    # vss rail down to the bottom
    lassign [pin_rect xcmfb vdd] rx0 ry0 rx1 ry1
    rivetcells::paint m1 [rivetcells::r [expr {$rx1 - 0.1}] $ry0 [expr {$rx1 + 0.6}] $ry1]
    rivetcells::via_array via1 [rivetcells::r [expr {$rx1 - 0.1}] $ry0 [expr {$rx1 + 0.6}] $ry1]
    rivetcells::paint m2 [rivetcells::r [expr {$rx1 - 0.1}] $ry0 $x0 $ry1]
    lassign [pin_rect xcmfb vss] rx0 ry0 rx1 ry1
    set yb [lindex [at vss_bottom] 1]
    set quarter [expr {($rx1 - $rx0) / 4.0}]
    foreach x [list [expr {$rx0 + 0.5}] [expr {$rx0 + $quarter}] [expr {$rx1 - $quarter}] [expr {$rx1 - 0.5}]] {
        rivetcells::paint m1 [rivetcells::r [expr {$x - 0.5}] $yb [expr {$x + 0.5}] $ry1]
    }

    # Generator: its vdd strap up over its ring and along to the left edge
    # rail, its ring down to the bottom rail
    lassign [pin_rect xclk vdd] dx0 dy0 dx1 dy1
    set yv [expr {$gy1 + 0.6}]
    rivetcells::paint m2 [rivetcells::r $dx0 $dy1 $dx1 [expr {$yv + 0.3}]]
    rivetcells::paint m2 [rivetcells::r -$x0 [expr {$yv - 0.3}] $dx1 [expr {$yv + 0.3}]]
    lassign [pin_rect xclk vss] rx0 ry0 rx1 ry1
    foreach x [list [expr {$rx0 + 1.0}] [expr {($rx0 + $rx1) / 2.0}] [expr {$rx1 - 1.0}]] {
        rivetcells::paint m1 [rivetcells::r [expr {$x - 0.5}] $yb [expr {$x + 0.5}] $ry1]
    }

    # Transmission gates: n-well ring out to the edge rail unless it is on
    # a port lane, substrate ring in to the vss rail beside the OTA
    foreach side {p n} {
        foreach {name nets} [dict get $banks $side] {
            lassign [pin_rect $name vdd] nx0 ny0 nx1 ny1
            set y [expr {($ny0 + $ny1) / 2.0}]
            if {[dict get $nets vdd] eq "vdd"} {
                if {$side eq "p"} {
                    rivetcells::paint m1 [rivetcells::r -$x0 [expr {$y - 0.15}] [expr {$nx0 + 0.16}] [expr {$y + 0.15}]]
                } else {
                    rivetcells::paint m1 [rivetcells::r [expr {$nx1 - 0.16}] [expr {$y - 0.15}] $x0 [expr {$y + 0.15}]]
                }
            }
            lassign [pin_rect $name vss] px0 py0 px1 py1
            set y [expr {($py0 + $py1) / 2.0}]
            if {$side eq "p"} {
                rivetcells::paint m1 [rivetcells::r [expr {$px1 - 0.16}] [expr {$y - 0.15}] -$v0 [expr {$y + 0.15}]]
            } else {
                rivetcells::paint m1 [rivetcells::r $v0 [expr {$y - 0.15}] [expr {$px0 + 0.16}] [expr {$y + 0.15}]]
            }
        }
    }

    # Switches: both sides of the ring down to the rail under the row
    foreach side {p n} {
        foreach {name nets} [dict get $switches $side] {
            lassign [ring_low $name] qx0 qy0 qx1 qy1
            foreach x [list [expr {$qx0 + 0.08}] [expr {$qx1 - 0.08}]] {
                rivetcells::paint m1 [rivetcells::r [expr {$x - 0.08}] $ybot [expr {$x + 0.08}] $qy1]
            }
        }
    }
    return $out
}

# The lower side of a switch ring turned upside down, as its Metal1
# rectangle. The label may sit on any side, so the lower side is found as
# the lowest Metal1 in the column of the ring's left side, and its length
# as the Metal1 along that height.
proc integrator::ring_low {name} {
    lassign [pin_rect $name vss] x0 y0 x1 y1
    lassign [bbox $name] bx0 by0 bx1 by1
    set column [rivetcells::metal_bbox m1 [rivetcells::r $x0 $by0 [expr {$x0 + 0.16}] $by1]]
    if {$column eq ""} { error "integrator layout: no ring side under the label of $name" }
    set low [lindex $column 1]
    if {$low <= [at switch_y] - 0.5} {
        error "integrator layout: the ring of $name reaches below its row"
    }
    set side [rivetcells::metal_bbox m1 [rivetcells::r $bx0 $low $bx1 [expr {$low + 0.16}]]]
    return [rivetcells::r [lindex $side 0] $low [lindex $side 2] [expr {$low + 0.16}]]
}

#------------------------------------------------------------------------------
# Labels
#------------------------------------------------------------------------------

# Ports in the schematic's order at the cell's edge, then the inner nets
# that the benches reach by name
proc integrator::label_all {pins inner} {
    foreach net {vdd vss inp inn outp outn clk phi1 phi2 dacp dacn vcm vcmi vrefp vrefn ibias} {
        if {![dict exists $pins $net]} { error "integrator layout: no pin drawn for $net" }
        rivetcells::label $net "" [dict get $pins $net]
    }
    foreach net {sump sumn t1p t1n c1p c1n ctrl vbcm} {
        if {![dict exists $inner $net]} { error "integrator layout: no label place for $net" }
        rivetcells::label $net "" [dict get $inner $net] 0
    }
}

#------------------------------------------------------------------------------
# Build
#------------------------------------------------------------------------------

proc integrator::draw {} {
    floorplan
    place_cells
    select top cell
    expand
    select clear

    # Routing
    route_clocks
    set gen_ends [route_generator_pins]
    set bank_ys [route_banks]
    set ota_ys [route_ota]
    set supplies [route_supplies]
    set port_ends [route_lanes $bank_ys $ota_ys]
    set centre [route_centre]
    set inner [centre_to_array $centre]
    array_vss

    # Bottom plates to the array, outputs on to the cell's edges
    set pins [dict create]
    foreach side {p n} plate {c1p c1n} out {outp outn} {
        plate_to_array $plate $side [side_x $side [at {inner c1}]] [at {over_switch c1}]
        plate_to_array [string map {outp c2p outn c2n} $out] $side [side_x $side [at {inner out}]] [at {over_switch out}] 1
        set xe [side_x $side [at half]]
        set yo [at {over_switch out}]
        dict set pins $out [list m4 {*}[rivetcells::r $xe [expr {$yo - 0.3}] [expr {$xe - [side_x $side 1.0]}] [expr {$yo + 0.3}]]]
        set xc [side_x $side [at {inner c1}]]
        set yc [lindex [lsort -real [dict get $bank_ys $side.c1]] 0]
        dict set inner $plate [list m3 {*}[rivetcells::r [expr {$xc - 0.3}] $yc [expr {$xc + 0.3}] [expr {$yc + 1.0}]]]
    }

    # Labels
    foreach net {vdd vss} { dict set pins $net [dict get $supplies $net] }
    foreach net {inp inn} { dict set pins $net [dict get $bank_ys port.$net] }
    set pins [dict merge $pins $gen_ends $port_ends]
    dict set pins ibias [dict get $ota_ys ibias]
    dict set inner ctrl [dict get $ota_ys ctrl]
    lassign [pin_rect xcmfb vbcm] bx0 by0 bx1 by1
    dict set inner vbcm [list m4 {*}[rivetcells::r [expr {$bx0 + 1.0}] $by0 [expr {$bx0 + 3.0}] $by1]]
    label_all $pins $inner
    select top cell
    puts "integrator: bounding box [box values]"
}

# Signed-off subcells
magic::addpath [file join $root build mag]

rivetcells::build integrator [file join $root build mag] {
    integrator::draw
}
