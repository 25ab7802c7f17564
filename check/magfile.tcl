#------------------------------------------------------------------------------
# magfile.tcl    Reading .mag files and rectangle lists
#------------------------------------------------------------------------------

namespace eval check::mag {
    variable sections {checkpaint labels properties end error_p error_s error_ps}
}

#------------------------------------------------------------------------------
# Numbers
#------------------------------------------------------------------------------

proc check::mag::integers {words} {
    foreach word $words {
        if {![string is entier -strict $word]} {return 0}
    }
    return 1
}

# Every rectangle of a check is {name x0 y0 x1 y1} in database units, with
# x0 < x1 and y0 < y1.
proc check::mag::rectangle {words where} {
    if {[llength $words] != 5} {
        error "$where: expected NAME X0 Y0 X1 Y1, read '[join $words]'"
    }
    lassign $words name x0 y0 x1 y1
    if {![integers [list $x0 $y0 $x1 $y1]]} {
        error "$where: coordinates must be whole database units, read '[join $words]'"
    }
    if {$x0 >= $x1 || $y0 >= $y1} {
        error "$where: empty or inverted rectangle '[join $words]'"
    }
    return [list $name [expr {$x0}] [expr {$y0}] [expr {$x1}] [expr {$y1}]]
}

#------------------------------------------------------------------------------
# Rectangle lists
#------------------------------------------------------------------------------

# One rectangle a line, NAME X0 Y0 X1 Y1; blank lines and # comments are
# skipped.
proc check::mag::read_list {path} {
    if {![file isfile $path]} {error "no rectangle file $path"}
    set file [open $path r]
    set text [read $file]
    close $file

    set rects {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend rects [rectangle [regexp -all -inline {\S+} $line] "$path:$number"]
    }
    return $rects
}

#------------------------------------------------------------------------------
# .mag syntax
#------------------------------------------------------------------------------

# Checks one .mag file line by line and returns a dict: tech, cell uses
# (child cell and the optional path field), and the paint section names.
# Anything that Magic would skip or misread is an error here, because a
# layout that is read in part must never pass a check.
proc check::mag::lint {path} {
    variable sections
    if {![file isfile $path]} {error "no layout file $path"}
    set file [open $path r]
    set text [read $file]
    close $file

    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "magic"} {
        error "$path: first line is not 'magic'"
    }

    set info [dict create tech "" uses {} layers {} arrays 0]
    set section ""
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        if {$number == 1} continue
        set where "$path:$number"
        if {$ended} {error "$where: text after '<< end >>'"}
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        set count [llength $words]

        switch -- $key {
            "" {}
            tech {
                if {$count != 2} {error "$where: unreadable line '$line'"}
                dict set info tech [lindex $words 1]
            }
            magscale - timestamp - transform - box - array - rect {
                set need [dict get {magscale 3 timestamp 2 transform 7 box 5 array 7 rect 5} $key]
                if {$count != $need || ![integers [lrange $words 1 end]]} {
                    error "$where: unreadable line '$line'"
                }
                if {$key eq "rect" && $section in {"" labels properties end}} {
                    error "$where: rectangle outside a paint section"
                }
                if {$key eq "array"} {dict incr info arrays}
            }
            << {
                if {$count != 3 || [lindex $words 2] ne ">>"} {
                    error "$where: unreadable line '$line'"
                }
                set section [lindex $words 1]
                if {$section eq "end"} {
                    set ended 1
                } elseif {$section ni $sections} {
                    dict lappend info layers $section
                }
            }
            use {
                if {$count < 3 || $count > 4} {error "$where: unreadable line '$line'"}
                dict lappend info uses [list [lindex $words 1] [lindex $words 3]]
            }
            rlabel - flabel - label - port - string - parameters - version {
                if {$count < 2} {error "$where: unreadable line '$line'"}
            }
            tri {
                error "$where: non-Manhattan shape, which the checks cannot trace"
            }
            default {
                error "$where: unreadable line '$line'"
            }
        }
    }
    if {!$ended} {error "$path: no '<< end >>' line, the file is cut short"}
    if {[dict get $info tech] eq ""} {error "$path: no tech line"}
    return $info
}

# Where Magic finds a child cell: the use line's path field (relative to the
# parent's folder), else the parent's own folder.
proc check::mag::child_path {parent cell field} {
    set folder [file dirname $parent]
    if {$field ne ""} {set folder [file join $folder $field]}
    return [file join $folder $cell.mag]
}

# Lints a cell and every cell below it. Returns the dict of the top cell
# with the list of files read. known is a command prefix that returns 1 for
# a layer name of the tech.
proc check::mag::lint_tree {path tech known} {
    set top ""
    set done [dict create]
    set waiting [list $path]
    while {[llength $waiting] > 0} {
        set waiting [lassign $waiting file]
        set file [file normalize $file]
        if {[dict exists $done $file]} continue
        set info [lint $file]
        dict set done $file 1
        if {$top eq ""} {set top $info}

        if {[dict get $info tech] ne $tech} {
            error "$file: tech [dict get $info tech], the checks run in $tech"
        }
        foreach layer [dict get $info layers] {
            if {![{*}$known $layer]} {error "$file: unknown layer '$layer'"}
        }
        foreach use [dict get $info uses] {
            lassign $use cell field
            set child [child_path $file $cell $field]
            if {![file isfile $child]} {
                error "$file: subcell $cell not found (looked for $child)"
            }
            lappend waiting $child
        }
    }
    dict set top files [dict keys $done]
    return $top
}

#------------------------------------------------------------------------------
# Paint of a saved cell
#------------------------------------------------------------------------------

# The rectangles of every paint section, as {layer x0 y0 x1 y1} in internal
# units. Magic saves a cell whose coordinates are all even in lambda, with no
# magscale line, so the file's scale is undone here: lambda is the {L0 L1}
# pair of "tech lambda", and a coordinate c under "magscale n d" is
# c*L1*n/(L0*d) internal units.
proc check::mag::read_paint {path {lambda {1 1}}} {
    variable sections
    lint $path
    set file [open $path r]
    set text [read $file]
    close $file

    set scale {1 1}
    set rects {}
    set section ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            magscale {set scale [lrange $words 1 2]}
            << {set section [lindex $words 1]}
            rect {
                if {$section in $sections} continue
                set rect [list $section]
                foreach value [lrange $words 1 4] {
                    lappend rect [internal $value $scale $lambda "$path: '$line'"]
                }
                lappend rects $rect
            }
        }
    }
    return $rects
}

# A file coordinate in internal units, under "magscale n d" (scale) and
# "tech lambda" (lambda)
proc check::mag::internal {value scale lambda where} {
    lassign $lambda low high
    set numerator [expr {$high * [lindex $scale 0]}]
    set denominator [expr {$low * [lindex $scale 1]}]
    set product [expr {$value * $numerator}]
    if {$product % $denominator != 0} {error "$where is off the internal grid"}
    return [expr {$product / $denominator}]
}

#------------------------------------------------------------------------------
# Placed instances
#------------------------------------------------------------------------------

# Every instance of a cell as {name cell a b c d e f}, the transform that
# takes child coordinates to the parent's (x' = a x + b y + c,
# y' = d x + e y + f), with c and f in internal units.
proc check::mag::placements {path {lambda {1 1}}} {
    lint $path
    set file [open $path r]
    set text [read $file]
    close $file

    set scale {1 1}
    set placed {}
    set use {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            magscale {set scale [lrange $words 1 2]}
            use {
                if {[llength $use] == 2} {error "$path: instance [lindex $use 0] has no transform"}
                set use [list [lindex $words 2] [lindex $words 1]]
            }
            transform {
                if {[llength $use] != 2} {error "$path:$number: transform outside an instance"}
                lassign [lrange $words 1 end] a b c d e f
                if {!(($b == 0 && $d == 0 && abs($a) == 1 && abs($e) == 1)
                        || ($a == 0 && $e == 0 && abs($b) == 1 && abs($d) == 1))} {
                    error "$path:$number: instance [lindex $use 0] is scaled or not Manhattan"
                }
                set c [internal $c $scale $lambda "$path:$number: '$line'"]
                set f [internal $f $scale $lambda "$path:$number: '$line'"]
                lappend placed [list {*}$use $a $b $c $d $e $f]
                set use {}
            }
            << {
                if {[llength $use] == 2} {error "$path: instance [lindex $use 0] has no transform"}
            }
        }
    }
    return $placed
}

# A {name x0 y0 x1 y1} rectangle moved by a transform {a b c d e f}
proc check::mag::transform {rect transform} {
    lassign $rect name x0 y0 x1 y1
    lassign $transform a b c d e f
    set xs [list [expr {$a * $x0 + $b * $y0 + $c}] [expr {$a * $x1 + $b * $y1 + $c}]]
    set ys [list [expr {$d * $x0 + $e * $y0 + $f}] [expr {$d * $x1 + $e * $y1 + $f}]]
    return [list $name [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}
