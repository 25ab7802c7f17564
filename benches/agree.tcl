#------------------------------------------------------------------------------
# agree.tcl    Fit against loop gain and extracted capacitances
#------------------------------------------------------------------------------

set benches [file dirname [file normalize [info script]]]
source [file join $benches loop.tcl]
source [file join $benches fit.tcl]
source [file join $benches agreelib.tcl]
unset benches

namespace eval agree {
    # the fit runs here with settling complete
    variable divide    10

    # Frequency of the charge transfers. On the extracted integrator at tt,
    # a_ext of each side lies within 5e-6 of the ratio summed from the
    # extracted capacitances between its C1 and C2 nets at every frequency
    # from 10 Hz to 10 kHz, and 0.012 % above it at 1 MHz: the outputs are
    # held, so the OTA's first-stage outputs follow them through the
    # Miller capacitors and reach the summing nodes through the input
    # devices. In the clocked integrator those nodes move by the output
    # over the second-stage gain.
    variable frequency 1e4

    # The fit starts after this many cycles of zero input. From the servoed
    # operating point the SC-CMFB moves the output common mode by some
    # 10 mV over about ten cycles, and a fit that starts in that move takes
    # part of the decaying differential drift into p.
    variable settle    40

    # Input draws: the fit bench's own (seed 1, whose ratios are the rows
    # gain_error_agreement and pole_error_agreement) and one more
    variable seeds     {1 2}
}

#------------------------------------------------------------------------------
# Capacitances
#------------------------------------------------------------------------------

# Clocks frozen in phase 2 with code +1, so that C1P hangs between vrefp and
# the summing node sump and C1N between vrefn and sumn. The outputs are held
# by AC sources and the OTA gates stay on the summing nodes, so that the two
# differential transfers give C1/(C1 + C2 + Cp) from the references and
# C2/(C1 + C2 + Cp) from the outputs (sump sees C2P from outp). Driving both
# sides in antiphase takes every cross coupling in as the differential signal
# sees it.
proc agree::deck {header netlist cell nodes folder drive} {
    variable frequency
    set ac [dict create vrefp 0 vrefn 0 outp 0 outn 0]
    foreach {source value} $drive { dict set ac $source $value }
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @CELL@ $cell @NODES@ $nodes \
        @FOLDER@ $folder @F@ $frequency @RP@ [dict get $ac vrefp] @RN@ [dict get $ac vrefn] \
        @OP@ [dict get $ac outp] @ON@ [dict get $ac outn]] {* integrator charge transfer, phase 2, code +1
.include "@HEADER@"
.include "@NETLIST@"
.param vcm={vdd/2} vcmi=0.25 vref=0.25
vsup  vdd   0 {vdd}
vgnd  vss   0 0
ibias vdd   ibias 20u
vvcm  vcm   0 {vcm}
vvcmi vcmi  0 {vcmi}
vrefp vrefp 0 dc {vcm+vref} ac @RP@
vrefn vrefn 0 dc {vcm-vref} ac @RN@
vinp  inp   0 {vcm}
vinn  inn   0 {vcm}
vclk  clk   0 0
vdacp dacp  0 {vdd}
vdacn dacn  0 0
xdut  @NODES@ @CELL@
cq1   phi1  0 50f
cq2   phi2  0 50f

* outputs held, the loop open at the input gates
voutp outp  0 dc {vcm} ac @OP@
voutn outn  0 dc {vcm} ac @ON@
vprp  sump_gate sump 0
vprn  sumn_gate sumn 0
vprc  ctrl_gate ctrl 0
lsp   sump servop 1e9
lsn   sumn servon 1e9
vsp   servop 0 {vcmi}
vsn   servon 0 {vcmi}
lct   ctrl servoc 1e9
ect   servoc 0 vol='v(vbcm)'
.nodeset v(sump)={vcmi} v(sumn)={vcmi}

.control
set noaskquit
set numdgt=10
ac lin 1 @F@ @F@
let tp = real(v(sump))
let tn = -real(v(sumn))
print tp tn
.endc
.end
}]
}

# Charge-transfer ratio a_ext = C1/C2 and feedback factor beta per side
proc agree::capacitance {header netlist cell folder} {
    lassign [loop::prepare $netlist $cell $folder charge vbcm] probed nodes

    set transfer [dict create]
    foreach {name drive} {reference {vrefp 1 vrefn {1 180}} output {outp 1 outn {1 180}}} {
        set log [benchlib::ngspice $folder charge_$name [deck $header $probed $cell $nodes $folder $drive]]
        dict set transfer $name p [benchlib::printed $log tp]
        dict set transfer $name n [benchlib::printed $log tn]
    }

    set out [dict create]
    foreach side {p n} {
        set reference [dict get $transfer reference $side]
        set output [dict get $transfer output $side]
        if {$output <= 0 || $reference <= 0} {
            error "side $side: transfers $reference (reference) and $output (output) are not both positive"
        }
        dict set out $side [dict create a_ext [expr {$reference/$output}] beta $output]
    }
    return $out
}

#------------------------------------------------------------------------------
# Agreement
#------------------------------------------------------------------------------

proc agree::measure {header netlist cell folder fclk vdd} {
    variable seeds

    # loop gain over the swing, phase 2
    lassign [loop::prepare $netlist $cell $folder] probed nodes
    set table {}
    set starts [dict create]
    foreach vod [loop::sweep_order $loop::swing] {
        set result [loop::run $header $probed $cell $nodes $folder 2 $vod [loop::nearest $starts $vod]]
        dict set starts $vod [dict get $result nodeset]
        set rows [benchlib::tian_rows [dict get $result dv] [dict get $result dm]]
        if {$vod == 0} {
            set gain [dict get [benchlib::loop_figures $rows] dc_gain_db]
        } else {
            set gain [loop::gain_db $rows]
        }
        lappend table [list $vod $gain]
    }
    set table [lsort -real -index 0 $table]

    set charge [capacitance $header $netlist $cell $folder]
    # The differential fit sees the mean of the two sides
    set a_ext [expr {([dict get $charge p a_ext] + [dict get $charge n a_ext])/2.0}]
    set beta [expr {([dict get $charge p beta] + [dict get $charge n beta])/2.0}]
    set out [dict create \
        a_ext $a_ext a_ext_p [dict get $charge p a_ext] a_ext_n [dict get $charge n a_ext] \
        beta $beta wiring_error_pct [expr {100.0*($a_ext/0.5 - 1.0)}]]

    foreach seed $seeds {
        set fit [settled_fit $header $netlist $cell $folder $fclk $vdd $seed]
        set loop_gain [agreelib::t_eff $table [dict get $fit samples]]
        set prediction [agreelib::predict $loop_gain $a_ext 1.0 [expr {1.0/$beta - 1.0 - $a_ext}]]
        set figures [dict merge [agreelib::ratios $fit $prediction] [dict create \
            a_fit [dict get $fit a] b_fit [dict get $fit b] p_fit [dict get $fit p] \
            t_eff_db [expr {20.0*log10($loop_gain)}] \
            pole_error_pred_pct [expr {100.0*[dict get $prediction pole_error]}] \
            gain_error_pred_pct [expr {100.0*[dict get $prediction gain_error]}] \
            pole_error_fit_pct [dict get $fit pole_error_pct] \
            gain_error_ext_pct [expr {100.0*(([dict get $fit a] + [dict get $fit b])/$a_ext - 1.0)}] \
            out_cm_offset_mv [dict get $fit out_cm_fitted_mv] residual_uv [dict get $fit residual_uv]]]
        set suffix [expr {$seed == 1 ? "" : "_seed$seed"}]
        dict for {key value} $figures { dict set out $key$suffix $value }
    }
    return $out
}

# The fit bench's run with the fit starting after settle cycles of zero
# input, at fclk/divide, with the tighter time-step control and the input
# of the given draw
proc agree::settled_fit {header netlist cell folder fclk vdd seed} {
    variable divide
    variable settle
    set saved [list $fit::tolerance $fit::warmup $fit::seed]
    set fit::tolerance {reltol=1e-4 trtol=7}
    set fit::warmup $settle
    set fit::seed $seed
    set status [catch {fit::run $header $netlist $cell $folder $divide 0 $fclk $vdd} result options]
    lassign $saved fit::tolerance fit::warmup fit::seed
    return -options $options $result
}

#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "agree.tcl"} {
    set cell [expr {$argc ? [lindex $argv 0] : "integrator"}]
    set figures [agree::measure [benchlib::env SIGNOFF_HEADER] [benchlib::env SIGNOFF_NETLIST] $cell \
        [benchlib::env SIGNOFF_DIR] [benchlib::env SIGNOFF_FCLK] [benchlib::env SIGNOFF_VDD]]
    dict for {key value} $figures { puts "$key = $value" }
}
