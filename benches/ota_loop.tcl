#------------------------------------------------------------------------------
# ota_loop.tcl    OTA loop gain in the integrating phase
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] benchlib.tcl]

set folder  [benchlib::env SIGNOFF_DIR]
set header  [benchlib::env SIGNOFF_HEADER]
set netlist [benchlib::env SIGNOFF_NETLIST]

# Probe the first-stage common-mode loop between its mirror and the source gates
set edit [benchlib::break_gate_net [benchlib::readfile $netlist] ota vcm1 vcm1_load]
benchlib::writefile [file join $folder ota_probed.spice] [dict get $edit text]

#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

# The phase-2 network per side: C1 and Cp from the summing node to ground, C2
# from the summing node to the opposite output, and the load plus the CMFB
# capacitors from each output to ctrl, which hold the output common mode in
# phase 2 as the SC-CMFB does. The summing nodes and ctrl reach DC only
# through 1 GH inductors from bench servos, which open above a few hertz.
# The servos saturate (tanh) so that Newton steps from a cold start keep the
# inputs near vcmi; an unbounded servo left the op without a solution.
proc deck {header folder vod injection} {
    lassign $injection dv dm cv cm
    return [string map [list @HEADER@ $header @FOLDER@ $folder @VOD@ $vod \
        @DV@ $dv @DM@ $dm @CV@ $cv @CM@ $cm] {* ota loop at vod = @VOD@
.include "@HEADER@"
.include "@FOLDER@/ota_probed.spice"
.param vcmi=0.30 vod=@VOD@ c1=0.91p c2=1.82p cp=0.25p ccmfb=0.3p
vsup  vdd 0 {vdd}
vgnd  vss 0 0
ibias vdd ibias 20u
xdut  vdd vss gp gn outp outn ctrl ibias vcm1 vcm1_load ota

c2p sump outn {c2}
c2n sumn outp {c2}
c1p sump 0 {c1}
c1n sumn 0 {c1}
cpp sump 0 {cp}
cpn sumn 0 {cp}
clp outp 0 {cload}
cln outn 0 {cload}
ccp outp ctrl {ccmfb}
ccn outn ctrl {ccmfb}

* differential probes, antiphase
vprp gp sump dc 0 ac @DV@
vprn gn sumn dc 0 ac -@DV@
iprp 0 sump dc 0 ac @DM@
iprn 0 sumn dc 0 ac -@DM@
* first-stage common-mode probe
vprc vcm1_load vcm1 dc 0 ac @CV@
iprc 0 vcm1 dc 0 ac @CM@

lsp sump servop 1e9
lsn sumn servon 1e9
esp servop 0 vol='vcmi + 0.1*tanh(250*(vod - (v(outp)-v(outn))))'
esn servon 0 vol='vcmi - 0.1*tanh(250*(vod - (v(outp)-v(outn))))'
lct ctrl servoc 1e9
ect servoc 0 vol='0.45 + 0.3*tanh(20*((v(outp)+v(outn))/2 - vdd/2))'

.control
set noaskquit
op
print v(outp)-v(outn) v(outp)+v(outn) i(vsup)
ac dec 40 100 10e9
let vl = v(sump)-v(sumn)
let vr = v(gp)-v(gn)
let dtv = -vl/vr
let cvl = v(vcm1)
let cvr = v(vcm1_load)
let ctv = -cvl/cvr
let ir = -(i(vprp)-i(vprn))
let dti = (2*@DM@ - ir)/ir
let cir = -i(vprc)
let cti = (@CM@ - cir)/cir
wrdata @FOLDER@/ac_@VOD@_@DV@@DM@@CV@@CM@.txt dtv dti ctv cti
.endc
.end
}]
}

#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

# Four injections per point: differential voltage and current, then common
# mode voltage and current. Only the one named is non-zero.
proc return_ratios {header folder vod keys} {
    set ratios {}
    foreach {key injection column} {
        dv {0.5 0 0 0} 1
        dm {0 0.5 0 0} 4
        cv {0 0 1 0}   7
        cm {0 0 0 1}   10
    } {
        if {$key ni $keys} continue
        set name loop_[string map {- m . p} $vod]_$key
        set log [benchlib::ngspice $folder $name [deck $header $folder $vod $injection]]
        set held [benchlib::printed $log "v(outp)-v(outn)"]
        if {abs($held - $vod) > 0.01} { error "servo held the output at $held V, not $vod V" }
        set idd [expr {-[benchlib::printed $log "i(vsup)"]}]
        set file [file join $folder ac_${vod}_[join $injection ""].txt]
        set rows {}
        foreach line [split [benchlib::readfile $file] \n] {
            set words [regexp -all -inline {\S+} $line]
            if {![llength $words]} continue
            if {[llength $words] != 12} { error "$file: line has [llength $words] fields" }
            lappend rows [list [lindex $words 0] [lindex $words $column] [lindex $words [expr {$column + 1}]]]
        }
        dict set ratios $key $rows
    }
    return [list $ratios $idd]
}

proc combine {voltage current} {
    set rows {}
    foreach v $voltage i $current {
        lassign $v freq vr vi
        lassign $i freq_i ir ii
        if {$freq != $freq_i} { error "voltage and current runs differ in frequency" }
        lappend rows [list $freq {*}[benchlib::tian [list $vr $vi] [list $ir $ii]]]
    }
    return $rows
}

set swing {}
foreach vod {-0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5} {
    set keys [expr {$vod == 0 ? {dv dm cv cm} : {dv dm}}]
    lassign [return_ratios $header $folder $vod $keys] ratios idd
    set differential [benchlib::loop_figures [combine [dict get $ratios dv] [dict get $ratios dm]]]
    dict set swing $vod [dict get $differential dc_gain_db]
    if {$vod == 0} {
        set nominal $differential
        set common [benchlib::loop_figures [combine [dict get $ratios cv] [dict get $ratios cm]]]
        set idd_nominal $idd
    }
}

puts "dc_gain_db = [dict get $nominal dc_gain_db]"
if {[dict exists $nominal pm_deg]} { puts "pm_deg = [dict get $nominal pm_deg]" }
puts "ugf_hz = [dict get $nominal ugf_hz]"
puts "sign = [dict get $nominal sign]"
lassign [benchlib::least $swing] swing_at swing_min
puts "swing_gain_min_at_v = $swing_at"
puts "swing_gain_min_db = $swing_min"
puts "cm1_gain_db = [dict get $common dc_gain_db]"
if {[dict exists $common pm_deg]} { puts "cm1_pm_deg = [dict get $common pm_deg]" }
puts "cm1_sign = [dict get $common sign]"
puts "idd_ma = [expr {$idd_nominal*1e3}]"
