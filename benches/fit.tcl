#------------------------------------------------------------------------------
# fit.tcl    Clocked integrator fit of a, b, p and c
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] benchlib.tcl]
source [file join [file dirname [info script]] fitlib.tcl]
source [file join [file dirname [info script]] loop.tcl]

namespace eval fit {
    # cycles of zero input before the first fitted sample, samples, input
    # draw; the bench rules below are read at the end of cycle check
    variable warmup    2
    variable check     2
    variable samples   17
    variable seed      1
    variable amplitude 0.3
    variable vref      0.5
    variable a0        0.5

    # Bench rules. The top-plate switches pull the summing-node common mode
    # 5 mV to 10 mV below vcmi within the first cycles, so its rule is 10 mV;
    # a start with ctrl far off (design review case C3) is some 300 mV out.
    variable vout_limit   0.5
    variable drift_limit  0.010
    variable sum_limit    0.010

    variable vcmi 0.25
    variable inner {sump sumn ctrl vbcm}

    # Time-step control. Against the kit's reltol 1e-4 and trtol 7, this
    # moved a + b by 4e-6 and p by 6e-6 on the extracted integrator at tt,
    # about 1 % of the rows' limits, in 40 % of the iterations. The agreement
    # bench, which compares errors of about 1e-4, runs at the tighter one.
    variable tolerance {reltol=5e-4 trtol=40}
}

#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

# PWL of a held sequence, value k set at cycle warmup + k + shift (in
# periods from the start of that cycle's phase 1)
proc fit::pwl {values scale offset shift} {
    variable warmup
    set points [list 0 "{$offset}"]
    set previous 0.0
    set k 0
    foreach value $values {
        set edge [expr {$warmup + $k + $shift}]
        lappend points "{$edge/fbench-10p}" "{$offset+$scale*($previous)}" "{$edge/fbench}" "{$offset+$scale*($value)}"
        set previous $value
        incr k
    }
    return "pwl([join $points])"
}

# The kit's standard-cell netlist, for the clock and code buffers
proc fit::stdcells {} {
    set path [file join [benchlib::env PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file isfile $path]} { error "kit standard-cell netlist not found: $path" }
    return $path
}

# The block is driven as in the modulator: references, vcm and vcmi through
# 100 ohm, each input leg through 100 ohm with 20 fF, clk from 100 ps edges
# through sg13g2_buf_4 and the codes through sg13g2_buf_1. The buffers have
# a supply of their own, which the supply current leaves out.
#
# The operating point is found with the summing nodes and ctrl fed at DC
# through 1 GH inductors from servos, so that the integrator starts with the
# differential output at zero and C2 without charge. The ctrl servo holds the
# output common mode at target, with its offset close to the ctrl it will
# find, because a servo that read ctrl itself never converged. The clocked
# run then starts from that point with every node given as .ic, and without
# the servos, whose inductors stalled the time step late in the run.
#   start    "" for an operating point, else node voltages for the run
#   servo    {offset target} of the ctrl servo, target an expression
#   guess    node voltages for .nodeset, or ""
proc fit::deck {header netlist cell nodes folder divide u d start {servo {0.45 vcm}} {guess ""}} {
    variable warmup
    variable samples
    variable vref
    variable vcmi
    set stop [expr {$warmup + $samples - 1 + 0.02}]
    set dacp [expr {[llength $d] ? [code_pwl $d 1] : "0"}]
    set dacn [expr {[llength $d] ? [code_pwl $d -1] : "0"}]
    if {$start eq ""} {
        lassign $servo offset target
        set servos "lsp   sump servop 1e9
lsn   sumn servon 1e9
esp   servop 0 vol='vcmi + 2*(v(outp)-v(outn))'
esn   servon 0 vol='vcmi - 2*(v(outp)-v(outn))'
lct   ctrl servoc 1e9
ect   servoc 0 vol='$offset + 2*((v(outp)+v(outn))/2 - ($target))'
.nodeset v(outp)={vcm} v(outn)={vcm} v(sump)={vcmi} v(sumn)={vcmi}\n"
        dict for {name value} $guess { append servos ".nodeset v($name)=$value\n" }
        set analysis "op\nlet out_cm = (v(outp)+v(outn))/2\nprint out_cm\nprint all"
        set tran ""
    } else {
        set servos ""
        dict for {name value} $start { append servos ".ic v($name)=$value\n" }
        set analysis "run\nlet vd = v(outp)-v(outn)\nlet out_cm = (v(outp)+v(outn))/2
let sum_cm = (v(sump)+v(sumn))/2\nlet vin = v(inp_s)-v(inn_s)\nlet idd = -i(vsup)
wrdata $folder/fit_wave.txt vd out_cm sum_cm vin idd"
        set tran ".tran {0.001/fbench} {$stop/fbench} 0 {0.005/fbench}"
    }
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @CELL@ $cell @NODES@ $nodes \
        @CELLS@ [stdcells] @DIVIDE@ $divide @VREF@ [expr {$vref/2.0}] @VCMI@ $vcmi @SERVOS@ $servos \
        @ANALYSIS@ $analysis @TRAN@ $tran @TOLERANCE@ $fit::tolerance \
        @INP@ [pwl $u 0.5 vcm -0.25] @INN@ [pwl $u -0.5 vcm -0.25] @DACP@ $dacp @DACN@ $dacn] {* integrator fit at fclk/@DIVIDE@
.include "@HEADER@"
.include "@NETLIST@"
.include "@CELLS@"
.param fbench={fclk/@DIVIDE@} vcm={vdd/2} vcmi=@VCMI@ vref=@VREF@
vsup  vdd     0 {vdd}
vgnd  vss     0 0
vdrv  vdrv    0 {vdd}
ibias vdd     ibias 20u
vvcm  vcm_s   0 {vcm}
rvcm  vcm_s   vcm   100
vvcmi vcmi_s  0 {vcmi}
rvcmi vcmi_s  vcmi  100
vrefp vrefp_s 0 {vcm+vref}
rrefp vrefp_s vrefp 100
vrefn vrefn_s 0 {vcm-vref}
rrefn vrefn_s vrefn 100
vclk  clk_s   0 pulse({vdd} 0 {0.5/fbench} 100p 100p {0.5/fbench-100p} {1/fbench})
xclk  clk     clk_s  vdrv vss sg13g2_buf_4
vinp  inp_s   0 @INP@
rinp  inp_s   inp   100
cinp  inp     0     20f
vinn  inn_s   0 @INN@
rinn  inn_s   inn   100
cinn  inn     0     20f
vdacp dacp_s  0 @DACP@
xdacp dacp    dacp_s vdrv vss sg13g2_buf_1
vdacn dacn_s  0 @DACN@
xdacn dacn    dacn_s vdrv vss sg13g2_buf_1
xdut  @NODES@ @CELL@
clp   outp  0 {cload}
cln   outn  0 {cload}
cq1   phi1  0 50f
cq2   phi2  0 50f
@SERVOS@
.options @TOLERANCE@
@TRAN@
.control
set noaskquit
@ANALYSIS@
.endc
.end
}]
}

# The first operating-point deck under another header
proc fit::deck_at {netlist cell nodes folder divide u d header} {
    return [deck $header $netlist $cell $nodes $folder $divide $u $d "" {0.45 vcm}]
}

# Codes on dacp (side 1) and dacn (side -1): +1 sets dacp, -1 sets dacn.
# The input is set in the phase 2 before the phase 1 that samples it, but a
# code is set in mid phase 1 of its own cycle, so that it is held through
# the phase 2 that transfers it with that input.
proc fit::code_pwl {codes side} {
    set bits {}
    foreach code $codes {
        lappend bits [expr {$code == $side ? 1 : 0}]
    }
    return [pwl $bits vdd 0 0.25]
}

#------------------------------------------------------------------------------
# Waveform
#------------------------------------------------------------------------------

# Rows {time vd out_cm sum_cm vin idd} of the wrdata file, which repeats the
# time column before every vector
proc fit::read_wave {path} {
    if {![file exists $path]} { error "no waveform at $path" }
    set rows {}
    foreach line [split [benchlib::readfile $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {[llength $words] != 10} { error "$path: a line holds [llength $words] values, not 10" }
        foreach value $words {
            if {![benchlib::is_number $value]} { error "$path: not a number: $value" }
        }
        set row [list [lindex $words 0]]
        foreach {time value} $words { lappend row $value }
        lappend rows $row
    }
    if {[llength $rows] < 2} { error "$path holds no waveform" }
    return $rows
}

# Column of a waveform at time t, interpolated linearly
proc fit::at {rows column t} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$t < [lindex $rows $low 0] || $t > [lindex $rows $high 0]} {
        error "time $t lies outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high)/2}]
        if {[lindex $rows $middle 0] <= $t} { set low $middle } else { set high $middle }
    }
    lassign [lindex $rows $low] t0
    lassign [lindex $rows $high] t1
    set y0 [lindex $rows $low $column]
    set y1 [lindex $rows $high $column]
    if {$t1 == $t0} { return $y0 }
    return [expr {$y0 + ($y1 - $y0)*($t - $t0)/($t1 - $t0)}]
}

# Mean of a column over a time span (trapezoids)
proc fit::mean {rows column from to} {
    if {$to <= $from} { error "empty span $from to $to" }
    set area 0.0
    set previous ""
    foreach row $rows {
        set t [lindex $row 0]
        set y [lindex $row $column]
        if {$previous ne ""} {
            lassign $previous tp yp
            set a [expr {max($tp, $from)}]
            set b [expr {min($t, $to)}]
            if {$b > $a} {
                set ya [expr {$yp + ($y - $yp)*($a - $tp)/($t - $tp)}]
                set yb [expr {$yp + ($y - $yp)*($b - $tp)/($t - $tp)}]
                set area [expr {$area + 0.5*($ya + $yb)*($b - $a)}]
            }
        }
        set previous [list $t $y]
    }
    if {$from < [lindex $rows 0 0] || $to > [lindex $rows end 0]} { error "span $from to $to leaves the waveform" }
    return [expr {$area/($to - $from)}]
}

# Samples at the end of each phase 2 (the rise of clk, before the clock
# generator opens the phase-2 switches), the inputs as set up for the
# phase 1 that follows, and the common modes for the bench rules at the end
# of cycle check, which lies at or before the first sample
proc fit::sample {rows period} {
    variable warmup
    variable samples
    variable check
    if {$check > $warmup} { error "the bench rules at cycle $check come after the first sample at cycle $warmup" }
    set v {}
    set u {}
    for {set k 0} {$k < $samples} {incr k} {
        lappend v [at $rows 1 [expr {($warmup + $k)*$period - 0.002*$period}]]
        lappend u [at $rows 4 [expr {($warmup + $k - 0.1)*$period}]]
    }
    set first [expr {$check*$period - 0.002*$period}]
    set fitted [expr {$warmup*$period - 0.002*$period}]
    return [dict create v $v u $u \
        out_cm_start [at $rows 2 0] out_cm [at $rows 2 $first] sum_cm [at $rows 3 $first] \
        out_cm_fitted [at $rows 2 $fitted] \
        idd [mean $rows 5 [expr {$warmup*$period}] [expr {($warmup + $samples - 1)*$period}]]]
}

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

# Bench rules, then the fit. A rule that fails ends the bench with an error.
proc fit::figures {sampled d vdd} {
    variable check
    variable vout_limit
    variable drift_limit
    variable sum_limit
    variable vcmi
    variable a0
    variable vref

    set largest 0.0
    foreach value [dict get $sampled v] {
        set largest [expr {max($largest, abs($value))}]
    }
    if {$largest > $vout_limit} { error "a sample reached $largest V, beyond $vout_limit V" }
    set drift [expr {[dict get $sampled out_cm] - [dict get $sampled out_cm_start]}]
    if {abs($drift) > $drift_limit} {
        error "the output common mode moved by [expr {$drift*1e3}] mV in the first $check cycles"
    }
    set sum_offset [expr {[dict get $sampled sum_cm] - $vcmi}]
    if {abs($sum_offset) > $sum_limit} {
        error "the summing-node common mode is [expr {$sum_offset*1e3}] mV from vcmi at the end of cycle $check"
    }

    set fit [fitlib::fit [dict get $sampled v] [dict get $sampled u] $d]
    set out [dict create \
        a [dict get $fit a] b [dict get $fit b] p [dict get $fit p] c [dict get $fit c] \
        residual_uv [expr {[dict get $fit residual_rms]*1e6}] condition [dict get $fit condition] \
        vout_max_v $largest out_cm_drift_mv [expr {$drift*1e3}] \
        out_cm_offset_mv [expr {([dict get $sampled out_cm] - $vdd/2.0)*1e3}] \
        out_cm_fitted_mv [expr {([dict get $sampled out_cm_fitted] - $vdd/2.0)*1e3}] \
        sum_cm_offset_mv [expr {$sum_offset*1e3}] idd_ma [expr {[dict get $sampled idd]*1e3}]]
    if {[llength $d]} {
        dict set out g [dict get $fit g]
        set figures [fitlib::figures $fit $a0 $vref]
        set ratio [dict get $figures feedback_ratio]
        dict set out feedback_ratio $ratio
        dict set out feedback_error_pct [expr {100.0*abs($ratio - 1.0)}]
    } else {
        set figures [fitlib::figures $fit $a0]
    }
    foreach key {gain_error_pct gain_error_signed_pct pole_error_pct} {
        dict set out $key [dict get $figures $key]
    }
    return $out
}

#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------

# The copy of the netlist with the inner nets that the servos hold brought
# out as ports, written beside the runs, and the nodes of its instance
proc fit::prepare {netlist cell folder} {
    variable inner
    set text [benchlib::expose_nets [benchlib::readfile $netlist] $cell $inner]
    set path [file join $folder ${cell}_exposed.spice]
    benchlib::writefile $path $text
    set wiring [dict create]
    foreach pin [concat $loop::pins $inner] { dict set wiring $pin $pin }
    return [list $path [join [benchlib::instance_nodes $text $cell $wiring]]]
}

# Operating points shared by the runs of one bench and corner. The file is
# written whole and renamed into place, so that a run never reads half of
# one; a garbled file fails.
proc fit::op_cache {folder} {
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "run"}]
    return [file join [file dirname $folder] op_start_[string map {/ _ " " _} $corner].txt]
}

proc fit::read_op {path} {
    if {![file exists $path]} { return "" }
    set voltages [dict create]
    foreach line [split [benchlib::readfile $path] \n] {
        if {$line eq ""} continue
        if {[llength $line] != 2 || ![benchlib::is_number [lindex $line 1]]} {
            error "$path: not a node and a voltage: $line"
        }
        dict set voltages {*}$line
    }
    if {![dict size $voltages]} { error "$path holds no node voltage" }
    return $voltages
}

proc fit::write_op {path voltages} {
    if {[file exists $path]} return
    set lines {}
    dict for {name value} $voltages { lappend lines [list $name $value] }
    set partial $path.[pid]
    benchlib::writefile $partial [join $lines \n]
    file rename -force $partial $path
}

# One clocked run at fclk/divide; codes select the feedback-gain run
proc fit::run {header netlist cell folder divide codes fclk vdd} {
    variable inner
    variable seed
    variable samples
    variable amplitude
    variable vref
    variable a0

    lassign [prepare $netlist $cell $folder] exposed nodes

    set sequence [fitlib::sequence $seed $samples $amplitude $codes $vref $a0]
    set u [dict get $sequence u]
    set d [dict get $sequence d]
    set name fit_[expr {$codes ? "codes" : "input"}]_$divide[expr {$seed == 1 ? "" : "_seed$seed"}]

    # The first operating point starts from the one that an earlier run of
    # the same corner left beside this run's folder, because source stepping
    # from nothing takes a quarter of a run, and else from a warm start
    # below 0 C. The second holds the common mode where the SC-CMFB settles
    # without injection, out_cm - ctrl = vcm - vbcm.
    set cache [op_cache $folder]
    set guess [read_op $cache]
    if {$guess eq ""} {
        set log [benchlib::warm_start $header $folder $name \
            [list fit::deck_at $exposed $cell $nodes $folder $divide $u $d]]
        if {$log ne ""} { set guess [dict remove [benchlib::node_voltages $log out_cm] out_cm] }
    }
    set log [benchlib::ngspice $folder ${name}_op1 \
        [deck $header $exposed $cell $nodes $folder $divide $u $d "" {0.45 vcm} $guess]]
    set first [dict remove [benchlib::node_voltages $log out_cm] out_cm]
    write_op $cache $first
    set ctrl [dict get $first ctrl]
    set target "vcm + $ctrl - [dict get $first vbcm]"
    set log [benchlib::ngspice $folder ${name}_op2 \
        [deck $header $exposed $cell $nodes $folder $divide $u $d "" [list $ctrl $target] $first]]
    set start [dict remove [benchlib::node_voltages $log out_cm] out_cm]
    benchlib::ngspice $folder $name [deck $header $exposed $cell $nodes $folder $divide $u $d $start]
    set rows [read_wave [file join $folder fit_wave.txt]]
    set sampled [sample $rows [expr {$divide/double($fclk)}]]

    # The bench's own input must come back from the waveform
    foreach want $u got [dict get $sampled u] {
        if {abs($want - $got) > 1e-6} { error "input sampled as $got V where the sequence holds $want V" }
    }
    set out [figures $sampled $d $vdd]
    dict set out samples [dict get $sampled v]
    return $out
}

#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "fit.tcl"} {
    set cell integrator
    set divide 1
    set codes 0
    foreach {option value} $argv {
        switch -- $option {
            -cell   { set cell $value }
            -divide { set divide $value }
            -codes  { set codes $value }
            default { error "usage: fit.tcl ?-cell NAME? ?-divide N? ?-codes 0|1?" }
        }
    }
    set figures [fit::run [benchlib::env SIGNOFF_HEADER] [benchlib::env SIGNOFF_NETLIST] $cell \
        [benchlib::env SIGNOFF_DIR] $divide $codes [benchlib::env SIGNOFF_FCLK] [benchlib::env SIGNOFF_VDD]]
    dict for {key value} [dict remove $figures samples] { puts "$key = $value" }
}
