#------------------------------------------------------------------------------
# gmid.tcl    gm/ID table lookup
#------------------------------------------------------------------------------
# Lookups interpolate piecewise linearly, but not every quantity in plain
# coordinates. With one grid length left out of the sweeps, plain linear
# interpolation in L from its neighbours put ID/W up to 12 % and ft up to
# 37 % high and Vgs up to 20 mV off, so each quantity uses the length axis and
# value scale listed in gmid::scheme. Along a curve and across Vds the weights
# are linear in Vgs, gm/ID and Vds.

package require Tcl 8.6

namespace eval gmid {
    variable directory [file join [file dirname [file normalize [info script]]] tables]
    variable cache [dict create]

    variable columns  {l vds vgs id_w gm_id gm_gds ft cgg_w cgs_w cgd_w cdd_w vdsat}
    variable positive {l vds vgs id_w gm_id gm_gds ft cgg_w vdsat}

    # quantity  {length axis  value scale}
    variable scheme {
        id_w      {log          log}
        ft        {log          log}
        gm_gds    {inverse      log}
        gm_id     {inverse      linear}
        vgs       {inverse      linear}
        vdsat     {inverse      linear}
        cgg_w     {linear       linear}
        cgs_w     {linear       linear}
        cgd_w     {linear       linear}
        cdd_w     {linear       linear}
    }
    variable results  {gm_id vgs id_w gm_gds ft cgg_w cgs_w cgd_w cdd_w vdsat}

    variable types   {nmos pmos}
    variable corners {tt ss ff}

    # Grid values closer than this (um or V) are taken as equal
    variable snap 1e-9

    namespace export lookup lookup_vgs table read at_gmid at_vgs grid set_directory
}

#------------------------------------------------------------------------------
# Table files
#------------------------------------------------------------------------------

proc gmid::set_directory {path} {
    variable directory
    variable cache
    set directory $path
    set cache [dict create]
}

proc gmid::table {type corner} {
    variable directory
    variable cache
    variable types
    variable corners

    if {$type ni $types} {
        error "gmid: unknown device type '$type' (expected one of: $types)"
    }
    if {$corner ni $corners} {
        error "gmid: unknown corner '$corner' (expected one of: $corners)"
    }
    set key $type,$corner
    if {![dict exists $cache $key]} {
        dict set cache $key [read [file join $directory ${type}_$corner.tsv]]
    }
    return [dict get $cache $key]
}

proc gmid::read {path} {
    variable columns

    if {![file isfile $path]} {
        error "gmid: table file not found: $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # Banner, header, rows
    set header ""
    set rows [list]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {$header eq ""} {
            if {[string index $line 0] eq "#"} {
                continue
            }
            set header [split [string trim $line] \t]
            foreach name $columns {
                if {$name ni $header} {
                    error "gmid: $path: missing column $name in header line $number"
                }
            }
            if {$header ne $columns} {
                error "gmid: $path: header line $number is '[join $header]', expected '$columns'"
            }
            continue
        }
        set fields [split [string trim $line] \t]
        if {[llength $fields] != [llength $columns]} {
            error "gmid: $path: line $number has [llength $fields] fields, expected [llength $columns]"
        }
        foreach name $columns value $fields {
            if {![Finite $value]} {
                error "gmid: $path: line $number: $name '$value' is not a finite number"
            }
        }
        lappend rows [list $number {*}$fields]
    }
    if {$header eq ""} {
        error "gmid: $path: no header line"
    }
    if {[llength $rows] == 0} {
        error "gmid: $path: no data rows"
    }
    return [Build $path $rows]
}

# Group rows into curves of one (L, Vds) and check the grid
proc gmid::Build {path rows} {
    variable columns
    variable positive

    set keys [list]
    foreach row $rows {
        set number [lindex $row 0]
        foreach name $columns value [lrange $row 1 end] {
            set $name [expr {double($value)}]
        }
        foreach name $positive {
            if {[set $name] <= 0.0} {
                error "gmid: $path: line $number: $name must be positive, found [set $name]"
            }
        }
        set key [list $l $vds]
        if {![info exists found($key)]} {
            set found($key) [dict create]
            lappend keys $key
        }
        foreach name $columns {
            dict lappend found($key) $name [set $name]
        }
        dict lappend found($key) line $number
    }

    set lengths [lsort -real -unique [lmap key $keys {lindex $key 0}]]
    set drains  [lsort -real -unique [lmap key $keys {lindex $key 1}]]
    if {[llength $lengths] < 2 || [llength $drains] < 2} {
        error "gmid: $path: needs at least two lengths and two drain voltages"
    }

    set table [dict create path $path lengths $lengths drains $drains]
    foreach l $lengths {
        foreach vds $drains {
            set key [list $l $vds]
            if {![info exists found($key)]} {
                error "gmid: $path: no rows for L = $l um, Vds = $vds V (incomplete grid)"
            }
            dict set table curve $l $vds [Curve $path $l $vds $found($key)]
        }
    }
    return $table
}

# Sort one curve by Vgs and find its gm/ID peak
proc gmid::Curve {path l vds curve} {
    variable columns

    set count [llength [dict get $curve vgs]]
    if {$count < 2} {
        error "gmid: $path: L = $l um, Vds = $vds V has only $count row"
    }
    set order [lsort -real -indices [dict get $curve vgs]]
    foreach name [concat $columns line] {
        set values [dict get $curve $name]
        dict set curve $name [lmap index $order {lindex $values $index}]
    }

    set vgs   [dict get $curve vgs]
    set gm_id [dict get $curve gm_id]
    set lines [dict get $curve line]
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $vgs $i] == [lindex $vgs $i-1]} {
            error "gmid: $path: line [lindex $lines $i]: Vgs [lindex $vgs $i] repeated at L = $l um, Vds = $vds V"
        }
    }

    set peak 0
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $gm_id $i] >= [lindex $gm_id $peak]} {
            set peak $i
        }
    }
    for {set i [expr {$peak + 1}]} {$i < $count} {incr i} {
        if {[lindex $gm_id $i] >= [lindex $gm_id $i-1]} {
            error "gmid: $path: line [lindex $lines $i]: gm/ID does not fall with Vgs above its peak at L = $l um, Vds = $vds V"
        }
    }
    dict set curve peak $peak
    return $curve
}

#------------------------------------------------------------------------------
# Interpolation
#------------------------------------------------------------------------------

proc gmid::Mix {name low high weight} {
    variable scheme
    if {$weight == 0.0} {
        return $low
    }
    if {$weight == 1.0} {
        return $high
    }
    if {[lindex [dict get $scheme $name] 1] eq "log"} {
        return [expr {exp((1.0 - $weight) * log($low) + $weight * log($high))}]
    }
    return [expr {(1.0 - $weight) * $low + $weight * $high}]
}

# Points of one curve at index i and i+1, mixed with weight t
proc gmid::Segment {curve i t} {
    variable results
    set point [dict create]
    foreach name $results {
        set values [dict get $curve $name]
        dict set point $name [Mix $name [lindex $values $i] [lindex $values $i+1] $t]
    }
    return $point
}

# Bracketing grid values and weights of x (linear, log and inverse)
proc gmid::Bracket {path grid x what unit} {
    variable snap
    set first [lindex $grid 0]
    set last  [lindex $grid end]
    if {$x < $first - $snap || $x > $last + $snap} {
        error "gmid: $what = $x $unit is outside the table range $first .. $last $unit ($path)"
    }
    set count [llength $grid]
    for {set i 0} {$i < $count} {incr i} {
        if {abs($x - [lindex $grid $i]) <= $snap} {
            set value [lindex $grid $i]
            return [list $value $value [dict create linear 0.0 log 0.0 inverse 0.0]]
        }
    }
    for {set i 1} {$i < $count} {incr i} {
        set low  [lindex $grid $i-1]
        set high [lindex $grid $i]
        if {$x < $high} {
            return [list $low $high [dict create \
                linear  [expr {($x - $low) / ($high - $low)}] \
                log     [expr {log($x / $low) / log($high / $low)}] \
                inverse [expr {(1.0 / $x - 1.0 / $low) / (1.0 / $high - 1.0 / $low)}]]]
        }
    }
}

# Mix the points of the four surrounding curves over Vds, then over L
proc gmid::Combine {table l vds method argument} {
    variable scheme
    set path [dict get $table path]
    lassign [Bracket $path [dict get $table lengths] $l L um] l0 l1 length_weights
    lassign [Bracket $path [dict get $table drains] $vds Vds V] v0 v1 drain_weights
    set wv [dict get $drain_weights linear]

    foreach length [list $l0 $l1] {
        foreach drain [list $v0 $v1] {
            set curve [dict get $table curve $length $drain]
            set points($length,$drain) [$method $path $curve $length $drain $argument]
        }
    }

    set result [dict create]
    foreach name [dict keys $points($l0,$v0)] {
        set weight [dict get $length_weights [lindex [dict get $scheme $name] 0]]
        set short [Mix $name [dict get $points($l0,$v0) $name] [dict get $points($l0,$v1) $name] $wv]
        set long  [Mix $name [dict get $points($l1,$v0) $name] [dict get $points($l1,$v1) $name] $wv]
        dict set result $name [Mix $name $short $long $weight]
    }
    return $result
}

proc gmid::CurveAtGmid {path curve l vds target} {
    set gm_id [dict get $curve gm_id]
    set peak  [dict get $curve peak]
    set top    [lindex $gm_id $peak]
    set bottom [lindex $gm_id end]
    if {$target > $top} {
        error "gmid: gm/ID = $target /V is above the peak $top /V at L = $l um, Vds = $vds V ($path)"
    }
    if {$target < $bottom} {
        error "gmid: gm/ID = $target /V is below the table minimum $bottom /V at L = $l um, Vds = $vds V ($path)"
    }
    if {$target == $top} {
        return [Segment $curve $peak 0.0]
    }
    set count [llength $gm_id]
    for {set i $peak} {$i < $count - 1} {incr i} {
        set high [lindex $gm_id $i]
        set low  [lindex $gm_id $i+1]
        if {$target <= $high && $target >= $low} {
            set point [Segment $curve $i [expr {($high - $target) / ($high - $low)}]]
            dict set point gm_id $target
            return $point
        }
    }
    error "gmid: gm/ID = $target /V not found at L = $l um, Vds = $vds V ($path)"
}

proc gmid::CurveAtVgs {path curve l vds target} {
    set vgs [dict get $curve vgs]
    set first [lindex $vgs 0]
    set last  [lindex $vgs end]
    if {$target < $first || $target > $last} {
        error "gmid: Vgs = $target V is outside the table range $first .. $last V at L = $l um, Vds = $vds V ($path)"
    }
    set count [llength $vgs]
    for {set i 0} {$i < $count - 1} {incr i} {
        set low  [lindex $vgs $i]
        set high [lindex $vgs $i+1]
        if {$target >= $low && $target <= $high} {
            set point [Segment $curve $i [expr {($target - $low) / ($high - $low)}]]
            dict set point vgs $target
            return $point
        }
    }
}

#------------------------------------------------------------------------------
# Lookups
#------------------------------------------------------------------------------

proc gmid::Finite {value} {
    if {![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return 0
    }
    return [expr {abs(double($value)) < 1e300}]
}

proc gmid::Number {what value} {
    if {![Finite $value]} {
        error "gmid: $what '$value' is not a finite number"
    }
    return [expr {double($value)}]
}

proc gmid::at_gmid {table l vds gm_id} {
    set l     [Number L $l]
    set vds   [Number Vds $vds]
    set gm_id [Number gm/ID $gm_id]
    return [Combine $table $l $vds CurveAtGmid $gm_id]
}

proc gmid::at_vgs {table l vds vgs} {
    set l   [Number L $l]
    set vds [Number Vds $vds]
    set vgs [Number Vgs $vgs]
    return [Combine $table $l $vds CurveAtVgs $vgs]
}

proc gmid::lookup {type corner l vds gm_id} {
    return [at_gmid [table $type $corner] $l $vds $gm_id]
}

proc gmid::lookup_vgs {type corner l vds vgs} {
    return [at_vgs [table $type $corner] $l $vds $vgs]
}

proc gmid::grid {type corner} {
    set table [table $type $corner]
    return [dict create lengths [dict get $table lengths] drains [dict get $table drains]]
}

package provide gmid 1.0
