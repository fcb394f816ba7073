# Independent route to the device figures of core_card.test, by other means than Scathe's
# card.tcl and templates/device_iv.sp:
#  - the card: the kit's card flattened (continuation lines joined, comments dropped) and the
#    unified-model values appended at the end of each .model line (ngspice takes the last value
#    of a repeated parameter), computed here from the model's own tfin/hfin/eot/epsrox;
#  - the figures: one .dc deck per device and drain bias, currents written with wrdata, the
#    constant-current threshold found here by interpolating log10|Id| between sweep points.
# card_direct::figures kit_card osdi workdir ?translate? -> dict like scathe::device::figures.
namespace eval card_direct {}

proc card_direct::flat_card {src translate} {
    set f [open $src]; set text [read $f]; close $f
    set keep {}
    foreach l [split $text \n] { if {![string match {\**} $l]} { lappend keep $l } }
    set out {}
    foreach l [split [string map [list "\n+" " "] [join $keep \n]] \n] {
        if {$translate && [regexp -nocase {^\.model\s+\S+} $l]} {
            foreach k {tfin hfin eot epsrox geomod} {
                regexp -nocase "\[ \t\]$k\\s*=\\s*(\[^ \t\]+)" $l -> p($k)
            }
            if {$p(geomod) != 1} { error "card_direct handles triple-gate (geomod 1) models only" }
            set w [expr {2.0 * $p(hfin) + $p(tfin)}]
            append l [format " geomod=4 w_ufcm=%.9e ach_ufcm=%.9e cins_ufcm=%.9e" $w \
                [expr {$p(tfin) * $w / 2.0}] [expr {$w * $p(epsrox) * 8.8542e-12 / $p(eot)}]]
        }
        lappend out $l
    }
    return [join $out \n]
}

# |Id| of one device over the gate sweep: list of {vg id}.
proc card_direct::sweep {card osdi dir model vd} {
    set type [expr {[string match p* $model] ? -1 : 1}]
    set name [file join $dir ${model}_[string map {. p} $vd]]
    set deck "* card_direct $model vd $vd\n.include $card\n.temp 25\n"
    append deck "VG g 0 0\nVD d 0 [expr {$type * $vd}]\nND d gx 0 0 $model l=20n nfin=1\nEG gx 0 g 0 $type\n"
    append deck ".control\nset num_threads=1\npre_osdi $osdi\ndc VG 0 0.7 0.001\nwrdata $name.dat abs(i(VD))\n.endc\n.end\n"
    set f [open $name.sp w]; puts $f $deck; close $f
    # -n: no user or local .spiceinit, as the runner (an init file must not move the reference).
    exec ngspice -b -n $name.sp > $name.log 2>@1
    set f [open $name.dat]; set rows [split [string trim [read $f]] \n]; close $f
    return [lmap r $rows { lrange $r 0 1 }]
}

proc card_direct::vt {pts icrit} {
    set lc [expr {log10($icrit)}]
    foreach a [lrange $pts 0 end-1] b [lrange $pts 1 end] {
        lassign $a v1 i1; lassign $b v2 i2
        if {$i1 <= 0 || $i2 <= 0} continue
        set l1 [expr {log10($i1)}]; set l2 [expr {log10($i2)}]
        if {$l1 <= $lc && $l2 > $lc} { return [expr {$v1 + ($lc - $l1) / ($l2 - $l1) * ($v2 - $v1)}] }
    }
    error "no crossing of $icrit A"
}

proc card_direct::figures {kit_card osdi dir {translate 1}} {
    file mkdir $dir
    set card [file join $dir card_[expr {$translate ? "107" : "none"}].pm]
    set f [open $card w]; puts $f [flat_card $kit_card $translate]; close $f
    set out {}
    foreach {model t} {nmos_rvt n pmos_rvt p} {
        set sat [sweep $card $osdi $dir $model 0.7]
        set lin [sweep $card $osdi $dir $model 0.05]
        dict set out idsat_$t [lindex $sat end 1]
        dict set out vtsat_$t [vt $sat 1e-8]
        dict set out vtlin_$t [vt $lin 1e-8]
    }
    return $out
}
