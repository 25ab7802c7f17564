#------------------------------------------------------------------------------
# sizing_gmid.test    gm/ID table lookup tests
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. sizing gmid.tcl]
set tables [file normalize [file join $here .. sizing tables]]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sizing_gmid.[pid]]
file mkdir $scratch

#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

# Rows of a table file as dicts, read without gmid::read
proc file_rows {path} {
    set channel [open $path r]
    set header ""
    set rows [list]
    while {[gets $channel line] >= 0} {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {$header eq ""} {
            set header $fields
            continue
        }
        set row [dict create]
        foreach name $header value $fields {
            dict set row $name $value
        }
        lappend rows $row
    }
    close $channel
    return $rows
}

proc curve_rows {rows l vds} {
    set curve [list]
    foreach row $rows {
        if {[dict get $row l] == $l && [dict get $row vds] == $vds} {
            lappend curve $row
        }
    }
    return [lsort -real -command {apply {{a b} {
        expr {[dict get $a vgs] < [dict get $b vgs] ? -1 : [dict get $a vgs] > [dict get $b vgs]}
    }}} $curve]
}

proc peak_of {curve} {
    set best 0.0
    foreach row $curve {
        set best [expr {max($best, [dict get $row gm_id])}]
    }
    return $best
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc table_text {rows} {
    set text "# test table\n[join $::gmid::columns \t]\n"
    foreach row $rows {
        append text [join $row \t] \n
    }
    return $text
}

# Two lengths, two drain voltages, three rows a curve. id_w scales as 1/L,
# cgg_w as L, vdsat has a 1/L term and cdd_w rises with Vds.
proc synthetic_rows {{peak_short 20.0} {peak_long 20.0}} {
    set rows [list]
    foreach l {0.2 0.8} peak [list $peak_short $peak_long] {
        foreach vds {0.2 0.4} drain {1.0 1.2} {
            set scale [expr {0.2 / $l * $drain}]
            foreach vgs {0.3 0.5 0.7} gm_id [list $peak 10.0 5.0] id {1e-6 4e-6 16e-6} {
                lappend rows [list $l $vds $vgs [expr {$id * $scale}] $gm_id 20.0 1e9 \
                    [expr {$l * 5e-15}] [expr {$l * 4e-15}] 1e-16 [expr {$drain * 2e-16}] \
                    [expr {$vgs - 0.2 + 0.01 / $l}]]
            }
        }
    }
    return $rows
}

proc synthetic {name {peak_short 20.0} {peak_long 20.0}} {
    set path [file join $::scratch $name.tsv]
    write_file $path [table_text [synthetic_rows $peak_short $peak_long]]
    return [gmid::read $path]
}

proc near {a b {relative 1e-9}} {
    expr {abs($a - $b) <= $relative * max(abs($a), abs($b))}
}

proc between {value a b} {
    expr {$value > min($a, $b) && $value < max($a, $b)}
}

set nmos_rows [file_rows [file join $tables nmos_tt.tsv]]
set results {vgs id_w gm_gds ft cgg_w cgs_w cgd_w cdd_w vdsat}

#------------------------------------------------------------------------------
# Grid points
#------------------------------------------------------------------------------

# First row above the peak with gm/ID below 12, at L = 0.5 um, Vds = 0.3 V
proc grid_row {} {
    foreach row [curve_rows $::nmos_rows 0.5 0.3] {
        if {[dict get $row gm_id] < 12.0} {
            return $row
        }
    }
}

test gmid-grid-1 {lookup by gm/ID on a table row returns that row} -body {
    set row [grid_row]
    set point [gmid::lookup nmos tt 0.5 0.3 [dict get $row gm_id]]
    set differ [list]
    foreach name $results {
        if {[dict get $point $name] != [dict get $row $name]} {
            lappend differ $name [dict get $point $name] [dict get $row $name]
        }
    }
    set differ
} -result {}

test gmid-grid-2 {lookup by Vgs on a table row returns that row} -body {
    set row [grid_row]
    set point [gmid::lookup_vgs nmos tt 0.5 0.3 [dict get $row vgs]]
    set differ [list]
    foreach name [concat gm_id $results] {
        if {[dict get $point $name] != [dict get $row $name]} {
            lappend differ $name [dict get $point $name] [dict get $row $name]
        }
    }
    set differ
} -result {}

test gmid-grid-3 {grid of the committed tables} -body {
    gmid::grid pmos ff
} -result {lengths {0.13 0.18 0.25 0.35 0.5 0.75 1.0 1.5 2.0} drains {0.1 0.2 0.3 0.4 0.6 0.9}}

#------------------------------------------------------------------------------
# Interpolation
#------------------------------------------------------------------------------

test gmid-between-1 {L between two grid lengths gives values between them} -body {
    set short [gmid::lookup nmos tt 0.5 0.3 12]
    set long  [gmid::lookup nmos tt 0.75 0.3 12]
    set point [gmid::lookup nmos tt 0.6 0.3 12]
    set outside [list]
    foreach name {vgs id_w gm_gds ft cgg_w} {
        if {![between [dict get $point $name] [dict get $short $name] [dict get $long $name]]} {
            lappend outside $name
        }
    }
    set outside
} -result {}

test gmid-between-2 {Vds between two grid values gives values between them} -body {
    set low  [gmid::lookup pmos ss 1.0 0.3 12]
    set high [gmid::lookup pmos ss 1.0 0.4 12]
    set point [gmid::lookup pmos ss 1.0 0.35 12]
    set outside [list]
    foreach name {vgs id_w gm_gds ft cgg_w} {
        if {![between [dict get $point $name] [dict get $low $name] [dict get $high $name]]} {
            lappend outside $name
        }
    }
    set outside
} -result {}

test gmid-hand-1 {id_w is log-log in L, cgg_w linear, vdsat linear in 1/L} -body {
    set table [synthetic hand]
    set point [gmid::at_vgs $table 0.4 0.2 0.5]
    list [near [dict get $point id_w] 2e-6] [near [dict get $point cgg_w] 2e-15] \
        [near [dict get $point vdsat] 0.325]
} -result {1 1 1}

test gmid-hand-2 {along the curve Vgs is linear in gm/ID and id_w geometric} -body {
    set table [synthetic hand]
    set point [gmid::at_gmid $table 0.2 0.2 15]
    list [near [dict get $point vgs] 0.4] [near [dict get $point id_w] 2e-6] \
        [near [dict get $point vdsat] 0.25]
} -result {1 1 1}

test gmid-hand-3 {Vds weights are linear, id_w mixes in log value} -body {
    set table [synthetic hand]
    set point [gmid::at_vgs $table 0.2 0.3 0.3]
    list [near [dict get $point cdd_w] 2.2e-16] [near [dict get $point id_w] [expr {sqrt(1.2) * 1e-6}]]
} -result {1 1}

test gmid-order-1 {rows in reverse order give the same lookups} -body {
    set forward [synthetic forward]
    set path [file join $scratch reverse.tsv]
    write_file $path [table_text [lreverse [synthetic_rows]]]
    set reverse [gmid::read $path]
    expr {[gmid::at_gmid $forward 0.5 0.3 12] eq [gmid::at_gmid $reverse 0.5 0.3 12]}
} -result 1

#------------------------------------------------------------------------------
# Limits of gm/ID
#------------------------------------------------------------------------------

test gmid-peak-1 {gm/ID just above the table maximum fails} -body {
    set peak [peak_of [curve_rows $nmos_rows 0.5 0.3]]
    gmid::lookup nmos tt 0.5 0.3 [expr {$peak + 0.001}]
} -returnCodes error -match glob -result {*is above the peak*}

test gmid-peak-2 {gm/ID at the table maximum is found} -body {
    set peak [peak_of [curve_rows $nmos_rows 0.5 0.3]]
    expr {[dict get [gmid::lookup nmos tt 0.5 0.3 $peak] gm_id] == $peak}
} -result 1

test gmid-peak-3 {above the lower peak fails when the shorter length peaks lower} -body {
    gmid::at_gmid [synthetic low_short 18.0 22.0] 0.5 0.3 19.0
} -returnCodes error -match glob -result {*is above the peak 18.0 */V at L = 0.2 um*}

test gmid-peak-4 {above the lower peak fails when the longer length peaks lower} -body {
    gmid::at_gmid [synthetic low_long 22.0 18.0] 0.5 0.3 19.0
} -returnCodes error -match glob -result {*is above the peak 18.0 */V at L = 0.8 um*}

test gmid-peak-5 {below the lower peak passes in both orders} -body {
    list [dict exists [gmid::at_gmid [synthetic low_short 18.0 22.0] 0.5 0.3 17.9] id_w] \
         [dict exists [gmid::at_gmid [synthetic low_long 22.0 18.0] 0.5 0.3 17.9] id_w]
} -result {1 1}

test gmid-floor-1 {gm/ID just below the table minimum fails} -body {
    set curve [curve_rows $nmos_rows 0.5 0.3]
    set floor [dict get [lindex $curve end] gm_id]
    gmid::lookup nmos tt 0.5 0.3 [expr {$floor - 0.001}]
} -returnCodes error -match glob -result {*is below the table minimum*}

#------------------------------------------------------------------------------
# Limits of L, Vds and Vgs
#------------------------------------------------------------------------------

test gmid-range-1 {L just below the range fails} -body {
    gmid::lookup nmos tt 0.129 0.3 12
} -returnCodes error -match glob -result {*L = 0.129 um is outside the table range 0.13 .. 2.0 um*}

test gmid-range-2 {L just above the range fails} -body {
    gmid::lookup pmos ff 2.001 0.3 12
} -returnCodes error -match glob -result {*L = 2.001 um is outside*}

test gmid-range-3 {L at both ends of the range is found} -body {
    list [dict exists [gmid::lookup nmos tt 0.13 0.3 12] id_w] \
         [dict exists [gmid::lookup nmos tt 2.0 0.3 12] id_w]
} -result {1 1}

test gmid-range-4 {Vds just below the range fails} -body {
    gmid::lookup nmos ss 0.5 0.099 12
} -returnCodes error -match glob -result {*Vds = 0.099 V is outside*}

test gmid-range-5 {Vds just above the range fails} -body {
    gmid::lookup nmos ss 0.5 0.901 12
} -returnCodes error -match glob -result {*Vds = 0.901 V is outside*}

test gmid-range-6 {Vgs just below the range fails} -body {
    gmid::lookup_vgs pmos tt 0.5 0.3 0.099
} -returnCodes error -match glob -result {*Vgs = 0.099 V is outside*}

test gmid-range-7 {Vgs just above the range fails} -body {
    gmid::lookup_vgs pmos tt 0.5 0.3 1.001
} -returnCodes error -match glob -result {*Vgs = 1.001 V is outside*}

test gmid-range-8 {a non-numeric length fails} -body {
    gmid::lookup nmos tt 0.5u 0.3 12
} -returnCodes error -result {gmid: L '0.5u' is not a finite number}

test gmid-range-9 {an unknown corner fails} -body {
    gmid::lookup nmos nokit 0.5 0.3 12
} -returnCodes error -match glob -result {gmid: unknown corner 'nokit'*}

test gmid-range-10 {an unknown device type fails} -body {
    gmid::lookup nfet tt 0.5 0.3 12
} -returnCodes error -match glob -result {gmid: unknown device type 'nfet'*}

#------------------------------------------------------------------------------
# Missing and garbled tables
#------------------------------------------------------------------------------

test gmid-file-1 {a missing table file fails} -body {
    gmid::read [file join $scratch absent.tsv]
} -returnCodes error -match glob -result {gmid: table file not found: *absent.tsv}

test gmid-file-2 {a table folder without the table fails} -setup {
    gmid::set_directory [file join $scratch empty]
} -body {
    gmid::lookup nmos tt 0.5 0.3 12
} -cleanup {
    gmid::set_directory $tables
} -returnCodes error -match glob -result {gmid: table file not found: *nmos_tt.tsv}

test gmid-file-3 {a non-numeric field fails} -body {
    set rows [synthetic_rows]
    lset rows 4 3 4.0e-6x
    gmid::read [write_file [file join $scratch text.tsv] [table_text $rows]]
} -returnCodes error -match glob -result {*line 7: id_w '4.0e-6x' is not a finite number}

test gmid-file-4 {a NaN field fails} -body {
    set rows [synthetic_rows]
    lset rows 2 6 NaN
    gmid::read [write_file [file join $scratch nan.tsv] [table_text $rows]]
} -returnCodes error -match glob -result {*line 5: ft 'NaN' is not a finite number}

test gmid-file-5 {a missing column fails} -body {
    set text [table_text [lmap row [synthetic_rows] {lreplace $row 10 10}]]
    regsub {\tcdd_w} $text {} text
    gmid::read [write_file [file join $scratch column.tsv] $text]
} -returnCodes error -match glob -result {*missing column cdd_w in header line 2}

test gmid-file-6 {a short row fails} -body {
    set rows [synthetic_rows]
    lset rows 5 [lrange [lindex $rows 5] 0 end-1]
    gmid::read [write_file [file join $scratch short.tsv] [table_text $rows]]
} -returnCodes error -match glob -result {*line 8 has 11 fields, expected 12}

test gmid-file-7 {a missing curve fails} -body {
    set rows [lrange [synthetic_rows] 0 end-3]
    gmid::read [write_file [file join $scratch grid.tsv] [table_text $rows]]
} -returnCodes error -match glob -result {*no rows for L = 0.8 um, Vds = 0.4 V (incomplete grid)}

test gmid-file-8 {gm/ID rising again above its peak fails} -body {
    set rows [synthetic_rows]
    lset rows 2 4 12.0
    gmid::read [write_file [file join $scratch rising.tsv] [table_text $rows]]
} -returnCodes error -match glob -result {*line 5: gm/ID does not fall with Vgs above its peak*}

test gmid-file-9 {a negative current fails} -body {
    set rows [synthetic_rows]
    lset rows 0 3 -1e-6
    gmid::read [write_file [file join $scratch negative.tsv] [table_text $rows]]
} -returnCodes error -match glob -result {*line 3: id_w must be positive*}

test gmid-file-10 {a file without header fails} -body {
    gmid::read [write_file [file join $scratch banner.tsv] "# banner only\n"]
} -returnCodes error -match glob -result {*no header line}

#------------------------------------------------------------------------------
# Table generator
#------------------------------------------------------------------------------

source [file join $here .. sizing make_tables.tcl]

# sweep.out of a smooth made-up device, in the layout the deck writes
proc fake_sweep {folder {edit {}}} {
    file mkdir $folder
    set device @n.xm1.nsg13_lv_nmos
    set header [list v-sweep v(d)]
    foreach name [lrange $::tables::raw 1 end] {
        lappend header "$device\[$name\]"
    }
    set lines [list]
    foreach l $::tables::lengths {
        lappend lines [join $header]
        foreach vds $::tables::drains {
            for {set i 0} {$i < $::tables::gates} {incr i} {
                set vgs [expr {0.1 + 0.01 * $i}]
                set x [expr {($vgs - 0.35) / 0.07}]
                set root [expr {log(1.0 + exp($x))}]
                set ids [expr {2e-5 / $l * $root * $root}]
                set gm [expr {2e-5 / $l * 2.0 * $root / (1.0 + exp(-$x)) / 0.07}]
                lappend lines [join [list $vgs $vds [expr {$l * 1e-6}] $ids $gm \
                    [expr {$ids * 0.05 / $vds}] [expr {$l * 1e-14}] [expr {$l * 7e-15}] 1e-16 \
                    2e-16 3e-15 2e-15 1e-15 [expr {0.05 + 0.4 * ($vgs - 0.1)}]]]
            }
        }
    }
    if {$edit ne ""} {
        set lines [apply [list {lines} $edit] $lines]
    }
    write_file [file join $folder sweep.out] "[join $lines \n]\n"
    write_file [file join $folder sweep.log] "Circuit: fake\n"
    return $folder
}

test gmid-generator-1 {a clean sweep gives a table that reads back and matches it} -body {
    set folder [fake_sweep [file join $scratch clean]]
    tables::check_log $folder
    set curves [list]
    foreach {l vds curve} [tables::parse $folder nmos] {
        lappend curves $l $vds [tables::quantities $l $vds $curve]
    }
    set path [file join $scratch clean.tsv]
    tables::write $path nmos tt mos_tt 27 $curves
    set table [gmid::read $path]
    set source [lindex $curves 2]
    set i 37
    set point [gmid::at_vgs $table 0.13 0.1 [lindex [dict get $source vgs] $i]]
    expr {abs([dict get $point id_w] / [lindex [dict get $source id_w] $i] - 1.0) <= 0.016}
} -result 1

test gmid-generator-2 {a missing sweep output fails} -body {
    file mkdir [file join $scratch nothing]
    tables::parse [file join $scratch nothing] nmos
} -returnCodes error -match glob -result {make_tables: no sweep output *}

test gmid-generator-3 {a missing row fails} -body {
    tables::parse [fake_sweep [file join $scratch missing] {lreplace $lines 5 5}] nmos
} -returnCodes error -match glob -result {*4913 rows, expected 4914}

test gmid-generator-4 {a non-numeric field fails} -body {
    tables::parse [fake_sweep [file join $scratch garbled] {lset lines 5 3 abc; set lines}] nmos
} -returnCodes error -match glob -result {*sweep.out:6: 'abc' is not a finite number}

test gmid-generator-5 {unexpected columns fail} -body {
    tables::parse [fake_sweep [file join $scratch columns] {lset lines 0 end vth; set lines}] nmos
} -returnCodes error -match glob -result {*sweep.out:1: unexpected columns *}

test gmid-generator-6 {a current that stops rising fails} -body {
    set folder [fake_sweep [file join $scratch flat] {lset lines 4 3 1.0; set lines}]
    foreach {l vds curve} [tables::parse $folder nmos] {
        tables::quantities $l $vds $curve
    }
} -returnCodes error -match glob -result {*ids does not rise with Vgs at L = 0.13 um, Vds = 0.1 V*}

test gmid-generator-7 {a row at the wrong length fails} -body {
    tables::parse [fake_sweep [file join $scratch length] {lset lines 3 2 1.4e-7; set lines}] nmos
} -returnCodes error -match glob -result {*is not at L = 0.13 um, Vds = 0.1 V, Vgs = 0.12 V}

test gmid-generator-8 {an error in the ngspice log fails} -body {
    set folder [fake_sweep [file join $scratch log]]
    write_file [file join $folder sweep.log] "Error: Could not find library file cornerMOSlv.lib\n"
    tables::check_log $folder
} -returnCodes error -match glob -result {*Could not find library file*}

#------------------------------------------------------------------------------
# Second simulation
#------------------------------------------------------------------------------

# Operating point of one W = 5 um device at tt, as ids and gm
proc operating_point {type l vds vgs} {
    set root [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set spiceinit [file join $root ihp-sg13g2 libs.tech ngspice .spiceinit]
    set folder [file join $::scratch op_$type]
    file mkdir $folder
    file copy -force $spiceinit [file join $folder .spiceinit]

    set sign [expr {$type eq "pmos" ? -1 : 1}]
    set device @n.xm1.nsg13_lv_$type
    write_file [file join $folder op.sp] [join [list \
        "operating point of sg13_lv_$type" \
        ".lib cornerMOSlv.lib mos_tt" \
        ".temp 27" \
        "XM1 d g 0 0 sg13_lv_$type w=5u l=${l}u ng=1 m=1" \
        "vd d 0 dc [expr {$sign * $vds}]" \
        "vg g 0 dc [expr {$sign * $vgs}]" \
        ".control" \
        "op" \
        "print $device\[ids\] $device\[gm\]" \
        ".endc" \
        ".end" ""] \n]

    set previous [pwd]
    cd $folder
    set status [catch {
        exec env PDK=ihp-sg13g2 PDK_ROOT=$root OMP_NUM_THREADS=1 ngspice -b op.sp 2>@1
    } output]
    cd $previous
    if {$status} {
        error "ngspice failed: $output"
    }

    set values [dict create]
    foreach name {ids gm} {
        set found 0
        foreach line [split $output \n] {
            if {[string first "$device\[$name\] =" $line] >= 0
                    && [regexp {=\s*(\S+)} $line -> value] && [gmid::Finite $value]} {
                dict set values $name $value
                set found 1
            }
        }
        if {!$found} {
            error "no $name in ngspice output: $output"
        }
    }
    return $values
}

foreach type {nmos pmos} {
    test gmid-ngspice-$type "$type lookup at L = 0.6 um against an ngspice operating point" -body {
        set point [gmid::lookup $type tt 0.6 0.3 12]
        set id [expr {[dict get $point id_w] * 5.0}]
        set gm [expr {$id * 12}]
        set simulated [operating_point $type 0.6 0.3 [dict get $point vgs]]
        set id_error [expr {[dict get $simulated ids] / $id - 1.0}]
        set gm_error [expr {[dict get $simulated gm] / $gm - 1.0}]
        list [expr {abs($id_error) <= 0.02}] [expr {abs($gm_error) <= 0.02}] \
            [format "id %+.2f %%, gm %+.2f %%" [expr {100 * $id_error}] [expr {100 * $gm_error}]]
    } -match glob -result {1 1 *}
}

file delete -force $scratch
cleanupTests
