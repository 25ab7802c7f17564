#------------------------------------------------------------------------------
# ota_op.tcl    OTA operating point and saturation margins
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] benchlib.tcl]

set folder  [benchlib::env SIGNOFF_DIR]
set header  [benchlib::env SIGNOFF_HEADER]
set netlist [benchlib::env SIGNOFF_NETLIST]

set text    [benchlib::readfile $netlist]
set devices [benchlib::mosfets [dict get [benchlib::subckt $text ota] body]]
if {![llength $devices]} { error "the OTA netlist holds no MOS device" }

# Dummies have drain, gate and source on one net and are not biased
set probes {}
foreach device $devices {
    if {[dict get $device d] eq [dict get $device s] && [dict get $device d] eq [dict get $device g]} continue
    set kind [expr {[string match -nocase *nmos [dict get $device model]] ? "nsg13_lv_nmos" : "nsg13_lv_pmos"}]
    lappend probes [dict get $device name] "@n.xdut.[string tolower [dict get $device name]].$kind"
}

proc deck {header netlist vod probes} {
    set prints {}
    foreach {name path} $probes {
        append prints "print abs(${path}\[vds\])-${path}\[vdss\]\n"
    }
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @VOD@ $vod @PRINTS@ $prints] {* ota operating point at vod = @VOD@
.include "@HEADER@"
.include "@NETLIST@"
.param vcmi=0.25 vod=@VOD@
vsup  vdd 0 {vdd}
vgnd  vss 0 0
ibias vdd ibias 20u
xdut  vdd vss sump sumn outp outn ctrl ibias ota
clp outp 0 {cload}
cln outn 0 {cload}
lsp sump servop 1e9
lsn sumn servon 1e9
esp servop 0 vol='vcmi + 0.1*tanh(250*(vod - (v(outp)-v(outn))))'
esn servon 0 vol='vcmi - 0.1*tanh(250*(vod - (v(outp)-v(outn))))'
lct ctrl servoc 1e9
ect servoc 0 vol='0.45 + 0.3*tanh(20*((v(outp)+v(outn))/2 - vdd/2))'
.control
set noaskquit
op
print v(outp)-v(outn) i(vsup)
@PRINTS@.endc
.end
}]
}

set margins {}
foreach vod {-0.5 0 0.5} {
    set name op_[string map {- m . p} $vod]
    set log [benchlib::ngspice $folder $name [deck $header $netlist $vod $probes]]
    set held [benchlib::printed $log "v(outp)-v(outn)"]
    if {abs($held - $vod) > 0.01} { error "servo held the output at $held V, not $vod V" }
    if {$vod == 0} { set idd [expr {-[benchlib::printed $log "i(vsup)"]}] }
    foreach {device path} $probes {
        set margin [benchlib::printed $log "abs(${path}\[vds\])-${path}\[vdss\]"]
        puts "margin_${device}_[string map {- m . p} $vod]_mv = [expr {$margin*1e3}]"
        dict set margins "$device at $vod V" $margin
    }
}

lassign [benchlib::least $margins] worst least
puts "worst device: $worst"
puts "margin_min_mv = [expr {$least*1e3}]"
puts "idd_ma = [expr {$idd*1e3}]"
