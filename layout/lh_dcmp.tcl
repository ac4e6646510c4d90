# lh_dcmp, drawn from the PDK's device generators

# Every device comes from the kit's generator with its own guard ring, sized from the netlist
# and placed in one of four rows. Each row faces a channel. A terminal reaches its net's track
# in that channel on a metal 2 stub (metal 1 to the ring for the row's supply), tracks are
# metal 3, and a net with tracks in more than one channel, or a capacitor or resistor plate,
# is joined on a metal 4 spine. Units are Magic's internal grid of 5 nm.

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir $root/build/layout
cd $root/build/layout
drc off
snap internal
set um 200

# rows from bottom to top: kind, side of the channel, devices in order
# D:W:L:nf is a dummy of that size, with every terminal on the row's supply.
set rows {
    na n up {
        XNOS XIOLn XIOLNn XGENn1 XGENn2 XGENn3 XIENn XGRUNn1 XGRUNn2 XIRUNn XNREF XNROFF D:2:8:1 XN1_1 XN2_1 XN1_2 XN2_2 XN1_3 XN2_3 XN1_4 XN2_4
        XN1_5 XN2_5 XN1_6 XN2_6 D:2:8:1 XNBO XGCUTn1 XGCUTn2 XNRC XNRS XNCUT XNCL XN3_1+XN3_2+XN3_3+XN3_4
        XNCA XICMPn XICMPNn XICMPBn XN4 XNTR XIBLn XIBLBn XNDG XNDGS XNDGF XNDDS
        XNDD XNDOFF XIABn XIABBn XIDR1n XIDR2n XIDR3n XNBD XIBD1n XIBD2n XGBOn1 XGBOn2 XNWD
        XIWD1n XIWD2n
    }
    pa p down {
        XPOS XIOLp XIOLNp XGENp1 XGENp2 XGENp3 XIENp XGRUNp1 XGRUNp2 XIRUNp XPWD1 XPWD2 D:10:5:2 XM1_1 XM2_1 XM2_2 XM1_2 XM1_3 XM2_3 XM2_4 XM1_4
        D:10:5:2 XGCUTp1 XGCUTp2 XPEN XPROFF XP4 XP3_1+XP3_2+XP3_3+XP3_4+XP3_5+XP3_6+XP3_7 XPCBOFF XICMPp
        XICMPNp XICMPBp XPT XIBLp XIBLBp XMD2 XMD1 XMDS XIABp XIABBp XIDR1p XIDR2p XIDR3p
        XPBD XIBD1p XIBD2p XGBOp1 XGBOp2 XPWD3 XPWD4 XPFB1 XPFB2 XIWD1p XIWD2p
    }
    pb p up {
        XIGLp XIGLBp XIHOp XGEVp1 XGEVp2 XIEVp XPID1 XPID2 XPID3 XPID4 XPID5 XPID6 XIIDp1 XIIDp2
        XPIFB1 XPIFB2 XGCLRp1 XGCLRp2 XGWINp1 XGWINp2 XGOFFNDp1 XGOFFNDp2
        XGSHITp1 XGSHITp2 XGSHITp3 XGHITp1 XGHITp2 XGHITp3 XGHITNp1
        XGHITNp2 XGONp1 XGONp2 XGONp3 XGRECp1 XGRECp2 XGSOFFp1 XGSOFFp2 XGSOFFp3 XGOFFp1
        XGOFFp2 XGOFFp3 XGOFFNp1 XGOFFNp2 XGSARMp1 XGSARMp2 XGARMp1 XGARMp2 XGARMp3 XGARMp4
        XGARMNp1 XGARMNp2 XGSDONEp1 XGSDONEp2 XTKPp XKPCa XKPCb XIKPp XGDONEp1 XGDONEp2 XGDONEp3 XGDONEp4
        XGDONEp5 XGDONEp6 XGDONEp7 XGDONENp1 XGDONENp2 XGDONENp3 XGDONENp4 XIDO1p XIDO2p
    }
    nb n down {
        XIGLn XIGLBn XIHOn XGEVn1 XGEVn2 XIEVn XNID XIIDn XGCLRn1 XGCLRn2 XGWINn1 XGWINn2
        XGOFFNDn1 XGOFFNDn2 XGSHITn1 XGSHITn2
        XGSHITn3 XGHITn1 XGHITn2 XGHITn3 XGHITNn1 XGHITNn2 XGONn1 XGONn2 XGONn3 XGRECn1 XGRECn2
        XGSOFFn1 XGSOFFn2 XGSOFFn3 XGOFFn1 XGOFFn2 XGOFFn3 XGOFFNn1 XGOFFNn2 XGSARMn1 XGSARMn2
        XGARMn1 XGARMn2 XGARMn3 XGARMn4 XGARMNn1 XGARMNn2 XGSDONEn1 XGSDONEn2 XTKPn XIKPn
        XGDONEn1 XGDONEn2 XGDONEn3 XGDONEn4 XGDONEn5 XGDONEn6 XGDONEn7 XGDONENn1 XGDONENn2
        XGDONENn3 XGDONENn4 XIDO1n XIDO2n
    }
}
# capacitors along the bottom for the lower rows' nets and along the top for the upper rows',
# each under or over the devices that it loads, with the reference resistor below the lower ones
set caps {
    bottom {XCOS XCT XKN XKP XCBD XCWD}
    top {XCID XCHIT XCHITN XCOFF XCOFFN XCARM XCARMN XCKP XCDONE XCDONEN}
}
set ports {NODE VBATP VBAT VSS G_D G_LS HOLD FIRE DONE ON}

# netlist
set devices [dict create]
set file [open $root/spice/lh_dcmp.spice]
foreach line [split [read $file] \n] {
    if {![string match X* $line]} continue
    set words [regexp -all -inline {\S+} $line]
    set model [lsearch -inline -glob $words sky130_*]
    set at [lsearch $words $model]
    set params [dict create nf 1]
    foreach word [lrange $words [expr {$at + 1}] end] {
        lassign [split $word =] key value
        dict set params [string tolower $key] $value
    }
    dict set devices [lindex $words 0] [list $model [lrange $words 1 [expr {$at - 1}]] $params]
}
close $file
set listed [concat {*}[dict values $caps] XRREF]
foreach {row kind side names} $rows { foreach name $names { lappend listed {*}[split $name +] } }
foreach name [dict keys $devices] {
    if {$name ni $listed} { error "$name is in the netlist but not placed" }
}
foreach name $listed {
    if {![string match D:* $name] && ![dict exists $devices $name]} { error "$name is placed but not in the netlist" }
}

proc box_um {layer x0 y0 x1 y1} {
    box values [expr {round($x0)}] [expr {round($y0)}] [expr {round($x1)}] [expr {round($y1)}]
    paint $layer
}
proc rect {layer x0 y0 x1 y1} {
    box_um $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}
# vias: cut box half-size and metal pad half-size, in grid units
proc via {kind x y} {
    lassign [dict get {1 {26 32 m1 m2 via1} 2 {28 37 m2 m3 via2} 3 {32 41 m3 m4 via3}} $kind] cut pad lower upper layer
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $layer [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}
proc layer_bbox {layer area} {
    box values {*}$area
    select clear
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# one generated cell per device size: its outline, diffusion, row of gate contacts and ring metal
set generated [dict create]
proc make_mos {kind w l nf side dummy} {
    global generated
    set key [list $kind $w $l $nf $side $dummy]
    if {[dict exists $generated $key]} { return [dict get $generated $key] }
    set gates_up [expr {($side eq "up") != $dummy}]
    set ring [expr {$side eq "up" ? "viagb 100" : "viagt 100"}]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__${kind}fet_g5v0d10v5 w $w l $l nf $nf \
        guard 1 topc $gates_up botc [expr {!$gates_up}] {*}$ring]
    load $name
    select top cell
    set outline [box values]
    lassign $outline x0 y0 x1 y1
    set diff [layer_bbox [expr {$kind eq "n" ? "mvndiff" : "mvpdiff"}] $outline]
    lassign $diff dx0 dy0 dx1 dy1
    set gates [layer_bbox m1 [expr {$gates_up ? [list $dx0 [expr {$dy1 + 1}] $dx1 $y1] : [list $dx0 $y0 $dx1 [expr {$dy0 - 1}]]}]]
    set band [expr {$side eq "up" ? [list $x0 $y0 $x1 [expr {$y0 + 120}]] : [list $x0 [expr {$y1 - 120}] $x1 $y1]}]
    lassign [layer_bbox m1 $band] - ty0 - ty1
    lassign [layer_bbox li $band] tx0 - tx1
    set tap [list $tx0 $ty0 $tx1 $ty1]
    set found [dict create name $name outline $outline diff $diff gates $gates tap $tap \
        pitch [expr {round(($l + 0.29) * 200)}] nf $nf]
    dict set generated $key $found
    return $found
}

# placement along x: each row's devices, and the terminals that need a track
set stubs {}
set placed {}
set xstart [expr {4 * $um}]
set row_height [dict create]
foreach {row kind side names} $rows {
    set x $xstart
    set height 0
    set supply [expr {$kind eq "n" ? "VSS" : "VBAT"}]
    foreach name $names {
        if {[string match D:* $name]} {
            lassign [split $name :] - w l nf
            set nodes [list $supply $supply $supply $supply]
            set dummy 1
        } else {
            # a+b+c: parallel devices of one size drawn as the fingers of one device
            set parts [split $name +]
            lassign [dict get $devices [lindex $parts 0]] model nodes params
            set w_total [dict get $params w]
            set l [dict get $params l]
            # fingers of at most 4 um, the input pair's units at 10 um
            set nf [expr {int(ceil($w_total / ($l >= 5 ? 10.0 : 4.0) - 1e-9))}]
            set w [expr {$w_total / $nf}]
            foreach part [lrange $parts 1 end] {
                if {[lrange [dict get $devices $part] 0 1] ne [list $model $nodes] || [lindex [dict get $devices $part] 2] ne $params} {
                    error "$part differs from [lindex $parts 0]"
                }
            }
            set nf [expr {$nf * [llength $parts]}]
            set name [lindex $parts 0]
            set dummy 0
        }
        set cell [make_mos $kind $w $l $nf $side $dummy]
        lassign [dict get $cell outline] x0 y0 x1 y1
        set origin [expr {$x - $x0}]
        lappend placed [list $row $name $cell $origin $nodes $dummy]
        set height [expr {max($height, $y1 - $y0)}]
        lassign $nodes drain gate source
        lassign [dict get $cell diff] dx0
        set pitch [dict get $cell pitch]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $drain : $source}]
            if {$net ne $supply} { lappend stubs [list $row $net [expr {$origin + $dx0 + 29 + $k * $pitch}] $name strip $k] }
        }
        if {$gate ne $supply} {
            lappend stubs [list $row $gate [expr {$origin + $dx0 + 29 + $nf * $pitch + 110}] $name gate 0]
        }
        set x [expr {$x + ($x1 - $x0) + ($kind eq "n" ? 100 : 0)}]
    }
    dict set row_height $row $height
    dict set row_end $row $x
}
set xend [expr {max([dict get $row_end na], [dict get $row_end pa], [dict get $row_end pb], [dict get $row_end nb]) + 4 * $um}]

set span [dict create]
foreach stub $stubs {
    lassign $stub row net x
    dict lappend span $row,$net $x
}

# capacitors along the bottom and the top, and the resistor below the bottom ones
lassign [dict get $devices XRREF] - resistor_nodes resistor_params
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 l [dict get $resistor_params l] viagr 100]
load $resistor
select top cell
set resistor_outline [box values]
set resistor_end [layer_bbox m1 [list -25 [expr {[lindex $resistor_outline 3] - 400}] 25 [lindex $resistor_outline 3]]]

# metal 4 verticals: capacitor plates and resistor ends reach the nearest channel, spines join
# a net's tracks. Every vertical has its own x, 1 um apart.
set verticals {}
set used_x {}
proc free_x {want} {
    global used_x
    set x [expr {round($want / 200.0) * 200}]
    for {set step 0} {1} {incr step} {
        foreach candidate [list [expr {$x + $step * 200}] [expr {$x - $step * 200}]] {
            set clear 1
            foreach other $used_x { if {abs($other - $candidate) < 200} { set clear 0; break } }
            if {$clear} { lappend used_x $candidate; return $candidate }
        }
    }
}
set cap_draw {}
set cap_spans {}
set cap_height [dict create bottom 0 top 0]
foreach {side names} $caps {
    set row [expr {$side eq "bottom" ? "na" : "nb"}]
    set found {}
    set width 0
    foreach name $names {
        lassign [dict get $devices $name] model nodes params
        set cell [magic::gencell_makecell sky130::$model w [dict get $params w] l [dict get $params l]]
        load $cell
        select top cell
        set outline [box values]
        lappend found [list $name $cell $outline [layer_bbox m4 $outline] $nodes]
        set width [expr {$width + [lindex $outline 2] - [lindex $outline 0] + 3 * $um}]
        dict set cap_height $side [expr {max([dict get $cap_height $side], [lindex $outline 3] - [lindex $outline 1])}]
    }
    # each capacitor centred on the mean x of its nets' stubs, in order, 3 um apart
    set wanted {}
    foreach entry $found {
        set xs {}
        foreach net [lindex $entry 4] {
            foreach near [expr {$side eq "bottom" ? {na pa} : {pb nb}}] {
                if {[dict exists $span $near,$net]} { lappend xs {*}[dict get $span $near,$net] }
            }
        }
        lappend wanted [list [expr {[tcl::mathfunc::min {*}$xs] / 2 + [tcl::mathfunc::max {*}$xs] / 2}] $entry]
    }
    set x 0
    set found {}
    foreach pair [lsort -integer -index 0 $wanted] {
        lassign $pair centre entry
        lassign [lindex $entry 2] x0 - x1
        set x [expr {max($x, $centre - ($x1 - $x0) / 2)}]
        lappend found [list $x $entry]
        set x [expr {$x + $x1 - $x0 + 3 * $um}]
    }
    foreach placed_cap $found {
        lassign $placed_cap x entry
        lassign $entry name cell outline plate nodes
        lassign $outline x0 y0 x1 y1
        set origin_x [expr {$x - $x0}]
        lassign $nodes top bottom
        set plate_x [expr {$origin_x + ([lindex $plate 0] + [lindex $plate 2]) / 2}]
        lappend used_x $plate_x
        lappend verticals [list $top $plate_x $row $name plate]
        if {$bottom ne "VSS"} {
            set bottom_x [expr {$origin_x + $x0 - 100}]
            lappend used_x $bottom_x
            lappend verticals [list $bottom $bottom_x $row $name bottom]
        }
        lappend cap_draw [list $side $name $cell $origin_x $outline $plate $bottom]
        if {$side eq "bottom"} { lappend cap_spans [list [expr {$origin_x + $x0}] [expr {$origin_x + $x1}]] }
    }
}
set resistor_reach [expr {[lindex $resistor_end 3] - 30}]
# the resistor's ends rise between the capacitors
set resistor_x [expr {($xend + $xstart) / 2}]
for {set step 0} {1} {incr step} {
    set clear 1
    foreach end [list [expr {$resistor_x - $resistor_reach}] [expr {$resistor_x + $resistor_reach}]] {
        foreach cap $cap_spans { if {$end > [lindex $cap 0] - 200 && $end < [lindex $cap 1] + 400} { set clear 0 } }
    }
    if {$clear} break
    set resistor_x [expr {$resistor_x + ($step % 2 ? 1 : -1) * $step * 100}]
}
foreach net [lrange $resistor_nodes 0 1] end_x [list [expr {$resistor_x - $resistor_reach}] [expr {$resistor_x + $resistor_reach}]] {
    lappend used_x $end_x
    lappend verticals [list $net $end_x na XRREF end]
}

# channels: which nets have stubs in which channel, then one spine for a net in several
set channel_nets [dict create na {} pa {} pb {} nb {}]
foreach vertical $verticals { lassign $vertical net x row; dict lappend span $row,$net $x }
set nets {}
foreach key [dict keys $span] { lappend nets [lindex [split $key ,] 1] }
set nets [lsort -unique $nets]
set spines [dict create]
foreach net $nets {
    set in {}
    set all {}
    foreach row {na pa pb nb} {
        if {[dict exists $span $row,$net]} { lappend in $row; lappend all {*}[dict get $span $row,$net] }
    }
    if {[llength $in] > 1} {
        set mean [expr {([tcl::mathfunc::min {*}$all] + [tcl::mathfunc::max {*}$all]) / 2}]
        set x [free_x $mean]
        dict set spines $net [list $x $in]
        foreach row $in { dict lappend span $row,$net $x }
    }
}

# tracks: left-edge packing of each channel's net spans, 1 um apart along a track. The bias and
# comparator nets come first, each on a track of its own with an empty track on either side, so
# that no switching net runs beside them.
set quiet {nref pref gc ca ca_m cb gd dd rtop tc}
set pitch 200
set track_of [dict create]
set track_count [dict create]
foreach row {na pa pb nb} {
    set intervals {}
    set ends {}
    foreach net $nets {
        if {[dict exists $span $row,$net]} {
            set xs [dict get $span $row,$net]
            set interval [list [expr {[tcl::mathfunc::min {*}$xs] - 60}] [expr {[tcl::mathfunc::max {*}$xs] + 60}] $net]
            if {$net in $quiet} {
                dict set track_of $row,$net [list [expr {[llength $ends] + 1}] {*}[lrange $interval 0 1]]
                lappend ends 1000000000 1000000000
            } else {
                lappend intervals $interval
            }
        }
    }
    if {[llength $ends]} { lappend ends 1000000000 }
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval left right net
        set track -1
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] + 200 <= $left} { set track $i; break }
        }
        if {$track < 0} { set track [llength $ends]; lappend ends 0 }
        lset ends $track $right
        dict set track_of $row,$net [list $track $left $right]
    }
    dict set track_count $row [llength $ends]
}

# heights, bottom to top: resistor, capacitors, VSS, na, its channel, pa's channel, pa, VBAT,
# pb, its channel, nb's channel, nb, VSS, capacitors
set resistor_y [expr {round(1.5 * $um)}]
set y [expr {$resistor_y + 4 * $um}]
set cap_edge(bottom) $y
set y [expr {$y + [dict get $cap_height bottom] + 3 * $um}]
set vss_a [list $y [incr y [expr {round(1.5 * $um)}]]]
set row_edge(na) [incr y [expr {$um / 2 + [dict get $row_height na]}]]
set track_base(na) [incr y $um]
set track_base(pa) [incr y [expr {[dict get $track_count na] * $pitch + $um}]]
set row_edge(pa) [incr y [expr {[dict get $track_count pa] * $pitch + $um}]]
set vbat [list [incr y [expr {[dict get $row_height pa] + $um / 2}]] [incr y [expr {round(1.5 * $um)}]]]
set row_edge(pb) [incr y [expr {$um / 2 + [dict get $row_height pb]}]]
set track_base(pb) [incr y $um]
set track_base(nb) [incr y [expr {[dict get $track_count pb] * $pitch + $um}]]
set row_edge(nb) [incr y [expr {[dict get $track_count nb] * $pitch + $um}]]
set vss_b [list [incr y [expr {[dict get $row_height nb] + $um / 2}]] [incr y [expr {round(1.5 * $um)}]]]
set cap_edge(top) [incr y [expr {3 * $um}]]
set height [expr {$y + [dict get $cap_height top] + $um}]
proc track_y {row net} {
    global track_of track_base pitch
    return [expr {$track_base($row) + 46 + [lindex [dict get $track_of $row,$net] 0] * $pitch}]
}

# devices, with their gate rows, supply straps and the vias of their stubs
foreach file [glob -nocomplain *.mag] { file delete $file }
load lh_dcmp
set terminal_y [dict create]
foreach entry $placed {
    lassign $entry row name cell origin_x nodes dummy
    set side [expr {$row in {na pb} ? "up" : "down"}]
    set supply [expr {$row in {na nb} ? "VSS" : "VBAT"}]
    lassign [dict get $cell outline] x0 y0 x1 y1
    set origin_y [expr {$side eq "up" ? $row_edge($row) - $y1 : $row_edge($row) - $y0}]
    set instance [getcell [dict get $cell name] child 0 0 parent $origin_x $origin_y]
    if {!$dummy} { select cell $instance; identify $name }
    lassign [dict get $cell diff] dx0 dy0 dx1 dy1
    lassign [dict get $cell gates] gx0 gy0 gx1 gy1
    lassign [dict get $cell tap] tx0 ty0 tx1 ty1
    set nf [dict get $cell nf]
    set pitch [dict get $cell pitch]
    lassign $nodes drain gate source
    set strip_x [expr {$origin_x + $dx0 + 29}]
    set gate_x [expr {$strip_x + $nf * $pitch + 110}]
    set gate_y [expr {$origin_y + ($gy0 + $gy1) / 2}]

    # gates: one row across the fingers, to a via past the last strip or to the ring
    if {$dummy} {
        rect m1 [expr {$origin_x + $tx0}] [expr {$origin_y + ($side eq "up" ? $gy1 : $gy0)}] [expr {$origin_x + $tx1}] \
            [expr {$origin_y + ($side eq "up" ? $ty1 : $ty0)}]
    } else {
        rect m1 [expr {$origin_x + $gx0}] [expr {$origin_y + $gy0}] [expr {$gate_x + 32}] [expr {$origin_y + $gy1}]
        via 1 $gate_x $gate_y
        dict set terminal_y $name,gate,0 $gate_y
    }

    # strips: a via near the channel, or metal 1 to the ring when on the supply
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $drain : $source}]
        set x [expr {$strip_x + $k * $pitch}]
        if {$net eq $supply} {
            set far [expr {$side eq "up" ? $ty0 : $ty1}]
            set near [expr {$side eq "up" ? $dy0 : $dy1}]
            rect m1 [expr {$x - 23}] [expr {$origin_y + $far}] [expr {$x + 23}] [expr {$origin_y + $near}]
        } else {
            set y [expr {$origin_y + ($side eq "up" ? $dy1 - 32 : $dy0 + 32)}]
            via 1 $x $y
            dict set terminal_y $name,strip,$k $y
        }
    }

    # ring metal along its whole side, and a strap of at most 1 um to the rail
    rect m1 [expr {$origin_x + $tx0}] [expr {$origin_y + $ty0}] [expr {$origin_x + $tx1}] [expr {$origin_y + $ty1}]
    set middle [expr {$origin_x + ($tx0 + $tx1) / 2}]
    set half [expr {min(100, ($tx1 - $tx0) / 2)}]
    set rail [expr {$row eq "na" ? [lindex $vss_a 1] : $row eq "pa" ? [lindex $vbat 0] : $row eq "pb" ? [lindex $vbat 1] : [lindex $vss_b 0]}]
    rect m1 [expr {$middle - $half}] [expr {$origin_y + ($side eq "up" ? $ty1 : $ty0)}] [expr {$middle + $half}] $rail
}

# stubs and tracks
foreach stub $stubs {
    lassign $stub row net x name kind k
    set y [track_y $row $net]
    rect m2 [expr {$x - 20}] [dict get $terminal_y $name,$kind,$k] [expr {$x + 20}] $y
    via 2 $x $y
}
dict for {key track} $track_of {
    lassign [split $key ,] row net
    lassign $track - left right
    set y [track_y $row $net]
    rect m3 $left [expr {$y - 46}] $right [expr {$y + 46}]
}
dict for {net spine} $spines {
    lassign $spine x in
    set ys {}
    foreach row $in { lappend ys [track_y $row $net]; via 3 $x [track_y $row $net] }
    rect m4 [expr {$x - 40}] [tcl::mathfunc::min {*}$ys] [expr {$x + 40}] [tcl::mathfunc::max {*}$ys]
}

# capacitors: the top plate on its metal 4 vertical, the bottom plate to VSS or its own vertical
set plate_y [dict create]
foreach entry $cap_draw {
    lassign $entry side name cell origin_x outline plate bottom
    lassign $outline x0 y0 x1 y1
    set origin_y [expr {$side eq "bottom" ? $cap_edge(bottom) - $y0 : $cap_edge(top) - $y0}]
    set instance [getcell $cell child 0 0 parent $origin_x $origin_y]
    select cell $instance
    identify $name
    dict set plate_y $name,plate [expr {$origin_y + ([lindex $plate 1] + [lindex $plate 3]) / 2}]
    dict set plate_y $name,bottom [expr {$origin_y + ($y0 + $y1) / 2}]
    if {$bottom eq "VSS"} {
        set rail [expr {$side eq "bottom" ? [lindex $vss_a 0] + 150 : [lindex $vss_b 1] - 150}]
        set edge [expr {$side eq "bottom" ? $origin_y + $y1 - 100 : $origin_y + $y0 + 100}]
        rect m3 [expr {$origin_x + $x0}] $edge [expr {$origin_x + $x0 + 120}] $rail
        via 2 [expr {$origin_x + $x0 + 60}] $rail
        via 1 [expr {$origin_x + $x0 + 60}] $rail
    } else {
        set y [dict get $plate_y $name,bottom]
        rect m3 [expr {$origin_x + $x0 - 200}] [expr {$y - 100}] [expr {$origin_x + $x0 + 40}] [expr {$y + 100}]
    }
}
dict set plate_y XRREF,end $resistor_y
foreach vertical $verticals {
    lassign $vertical net x row name kind
    set y [dict get $plate_y $name,$kind]
    set track [track_y $row $net]
    if {$kind eq "end"} {
        via 1 $x $y
        via 2 $x $y
        rect m3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    }
    if {$kind ne "plate"} { via 3 $x $y }
    rect m4 [expr {$x - 40}] $y [expr {$x + 40}] $track
    via 3 $x $track
}

# reference resistor, turned along x, with its ring on VSS
set instance [getcell $resistor 90 child 0 0 parent $resistor_x $resistor_y]
select cell $instance
identify XRREF
rect m1 [expr {$resistor_x - 100 * $um}] [expr {$resistor_y + 125}] [expr {$resistor_x - 99 * $um}] [lindex $vss_a 0]

# rails, the link between the two VSS rails, and the well between the PMOS rows
rect m1 0 [lindex $vss_a 0] $xend [lindex $vss_a 1]
rect m1 0 [lindex $vss_b 0] $xend [lindex $vss_b 1]
rect m1 [expr {$xstart - $um}] [lindex $vbat 0] $xend [lindex $vbat 1]
rect m1 [expr {$um / 2}] [lindex $vss_a 0] [expr {$um * 3 / 2}] [lindex $vss_b 1]
rect nwell $xstart [expr {$row_edge(pa) + $um}] [expr {max([dict get $row_end pa], [dict get $row_end pb])}] [expr {$row_edge(pb) - $um}]

# ports, labelled on their rail or first track
foreach port $ports {
    if {$port eq "VSS"} {
        box values 0 [lindex $vss_a 0] $um [lindex $vss_a 1]
        label VSS c m1
    } elseif {$port eq "VBAT"} {
        box values $xstart [lindex $vbat 0] [expr {$xstart + $um}] [lindex $vbat 1]
        label VBAT c m1
    } elseif {$port eq "VBATP"} {
        # VBATP has no device in this cell: the switch's source meets it at the level above
        rect m3 [expr {$um * 5 / 2}] [expr {$track_base(na) + 0}] [expr {$um * 7 / 2}] [expr {$track_base(na) + 200}]
        label VBATP c m3
    } else {
        foreach row {na pa pb nb} {
            if {[dict exists $track_of $row,$port]} {
                set y [track_y $row $port]
                set left [lindex [dict get $track_of $row,$port] 1]
                box values $left [expr {$y - 46}] [expr {$left + 200}] [expr {$y + 46}]
                label $port c m3
                break
            }
        }
    }
}
port makeall
select top cell
writeall force
gds write lh_dcmp.gds
puts "lh_dcmp: [expr {$xend / 200.0}] um by [expr {$height / 200.0}] um"
quit -noprompt
