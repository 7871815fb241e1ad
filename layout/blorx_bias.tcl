drc off
load blorx_bias -silent
box values 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

# TRUNKS
# Every signal net that runs between rows has a vertical Metal4 trunk on the left, the ports first. Each row
# brings the net there on a Metal3 rail, which takes a via only at its own trunk. A net local to one row has no
# trunk. The supplies are taken from Metal4 straps over the rows instead.
set nets {PD IB_LNA IB_VGA IB_MIX PDB SU VN VP}
set pitch 1.2
set index 0
foreach net $nets {
    set trunk($net) [expr {0.6 + $pitch * $index}]
    incr index
}
set left [expr {$pitch * [llength $nets] + 3.5}]
set bottom 1e9
set top -1e9
set supplyrails {}
set rails {}

proc rail {net y x2} {
    global trunk bottom top left supplyrails rails
    lappend rails [list $net $y $x2]
    if {$net in {VDDA VSSA}} {
        rect metal3 [expr {$left - 2}] [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        lappend supplyrails [list $net $y $x2]
    } elseif {[info exists trunk($net)]} {
        rect metal3 [expr {$trunk($net) - 0.3}] [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        via via3 $trunk($net) $y 0.6 0.6
    } else {
        rect metal3 $left [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        box values [um $left] [um [expr {$y - 0.3}]] [um [expr {$left + 1}]] [um [expr {$y + 0.3}]]
        label $net c metal3
    }
    set bottom [expr {min($bottom, $y - 1)}]
    set top [expr {max($top, $y + 1)}]
}

# DEVICE ROWS
# Each cell is {name w l fingers gate strips}, w per finger and one net per source or drain strip. The gate
# contacts are at the bottom only, so the strips rise on Metal2 to the rails above and the gate leaves on
# Metal1 below the cell, then falls on Metal2 to the rails below. A dummy (gate D) has its gate joined to its
# first strip on Metal1. A cell {name tie net} is a 1 um device with gate, source and drain on net, whose
# diffusion protects the gates on the rail of net below the row. An rppd chain {segments l first last} stands at the right end, from the bottom of the
# row up into its upper rails, with both ends on those rails. The row sits on floor and returns the top of its
# tap ring.
proc row {type floor cells upper lower tie {chain {}}} {
    global left pitch
    set margin [expr {$type eq "sg13_lv_pmos" ? 0.31 : 0.0}]
    set y0 [expr {$floor + 2.1 + $pitch * [llength $lower]}]
    set x [expr {$left + 0.5}]
    set height 0
    set placed {}
    set ties {}
    foreach cell $cells {
        if {[lindex $cell 1] eq "tie"} {
            lassign $cell name kind net
            lassign [shorted_device $type $name $x $y0 1 1] joint end
            lappend ties [list $joint $net]
            set height [expr {max($height, 1.05)}]
            set x [expr {$end + 1.0}]
            continue
        }
        lassign $cell name width length fingers gate strips
        set box [put $name $type $x $y0 w $width l $length nf $fingers guard 0 topc 0 viagate 0 conn_gates [expr {$fingers > 1}]]
        set height [expr {max($height, [lindex $box 3] - $y0)}]
        lappend placed [list $box $width $fingers $gate $strips]
        set x [expr {[lindex $box 2] + 1.0}]
    }
    set above [expr {$y0 + $height + 1.0}]
    set below [expr {$y0 - 1.5}]
    set ry1 [expr {$below - $pitch * [llength $lower] - 0.6}]

    foreach item $ties {
        lassign $item joint net
        stub $joint [expr {$y0 - 0.6}] [expr {$below - $pitch * [lsearch $lower $net]}]
    }

    foreach item $placed {
        lassign $item box width fingers gate strips
        set x1 [lindex $box 0]
        set step [expr {([lindex $box 2] - $x1 - 2 * $margin - 0.3) / $fingers}]
        set k 0
        foreach net $strips {
            set xs [expr {$x1 + $margin + 0.15 + $k * $step}]
            stub $xs [expr {$y0 + 0.37 + $width / 2.0}] [expr {$above + $pitch * [lsearch $upper $net]}]
            # The contact pad of a narrow device is under the Metal1 minimum area, so it grows upwards,
            # away from the gate contacts.
            if {$width < 0.3} {
                rect metal1 [expr {$xs - 0.15}] [expr {$y0 + 0.39}] [expr {$xs + 0.15}] [expr {$y0 + 0.9}]
            }
            incr k
        }
        set xc [expr {($x1 + [lindex $box 2]) / 2.0}]
        if {$gate eq "D"} {
            rect metal1 [expr {$x1 + $margin}] [expr {$y0 + 0.07}] [expr {$xc + 0.2}] [expr {$y0 + 0.5}]
        } else {
            rect metal1 [expr {$xc - 0.13}] [expr {$y0 - 0.9}] [expr {$xc + 0.13}] [expr {$y0 + 0.2}]
            via via1 $xc [expr {$y0 - 0.6}] 0.26 0.5
            stub $xc [expr {$y0 - 0.6}] [expr {$below - $pitch * [lsearch $lower $gate]}]
        }
    }

    if {$chain ne {}} {
        lassign $chain segments length first last
        set segment [expr {$length + 0.86}]
        set yr [expr {$ry1 + 1.5}]
        set x [expr {$x + 0.5}]
        set centers {}
        for {set k 0} {$k < $segments} {incr k} {
            put rs$k rppd $x $yr w 1 l $length guard 0 bar 0
            lappend centers [expr {$x + 0.5}]
            set x [expr {$x + 2.6}]
        }
        for {set k 0} {$k < $segments - 1} {incr k} {
            set yt [expr {$k % 2 == 0 ? $yr + 0.005 : $yr + $segment - 0.375}]
            rect metal2 [expr {[lindex $centers $k] - 0.43}] $yt [expr {[lindex $centers [expr {$k + 1}]] + 0.43}] [expr {$yt + 0.37}]
        }
        foreach net [list $first $last] xc [list [lindex $centers 0] [lindex $centers end]] {
            set yrail [expr {$above + $pitch * [lsearch $upper $net]}]
            stub $xc [expr {$yr + $segment - 0.19}] $yrail
            # A supply end takes a wider stub and a row of cuts, so that it stays within a fraction of a millivolt
            # of the sources of the row, which set the loop current against it.
            if {$net in {VDDA VSSA}} {
                rect metal2 [expr {$xc - 0.6}] [expr {$yrail - 0.3}] [expr {$xc + 0.6}] [expr {$yr + $segment - 0.19}]
                rect via2 [expr {$xc - 0.55}] [expr {$yrail - 0.25}] [expr {$xc + 0.55}] [expr {$yrail + 0.25}]
            }
        }
        set x [expr {$x - 1.1}]
    }

    set x2 $x
    for {set k 0} {$k < [llength $upper]} {incr k} {
        rail [lindex $upper $k] [expr {$above + $pitch * $k}] $x2
    }
    for {set k 0} {$k < [llength $lower]} {incr k} {
        rail [lindex $lower $k] [expr {$below - $pitch * $k}] $x2
    }
    set ry2 [expr {$above + $pitch * [llength $upper] + 0.2}]
    if {$chain ne {}} {
        set ry2 [expr {max($ry2, $yr + $segment + 1.5)}]
    }
    guard $type [expr {$left - 2}] $ry1 [expr {$x2 + 1.5}] $ry2 [expr {$above + $pitch * [lsearch $upper $tie]}]
    return $ry2
}

# BETA MULTIPLIER NMOS AND RESISTOR
# The four units of XMN2 (NS sources) stand two on each side of XMN1 (VSSA sources), with a dummy at each end.
set pair {
    {dnl 2 1 1 D {VSSA VSSA}} {mn2a 2 1 4 VN {NS VP NS VP NS}} {mn1 2 1 2 VN {VSSA VN VSSA}}
    {mn2b 2 1 4 VN {NS VP NS VP NS}} {dnr 2 1 1 D {VSSA VSSA}}
}
set ytop [row sg13_lv_nmos 0 $pair {VSSA NS VN VP} {VN} VSSA {4 7.8 NS VSSA}]

# START-UP AND CLAMPS
set nsmall {
    {mndi 0.5 0.13 1 PD {PDB VSSA}} {ms5 0.5 0.13 1 PD {SU VSSA}} {ms4 1 1 1 VN {SU VSSA}}
    {ms1 1 0.5 1 SU {VP VN}} {mcn 1 0.13 1 PD {VN VSSA}} {tnpd tie PD}
}
set ytop [row sg13_lv_nmos [expr {$ytop + 0.5}] $nsmall {PDB SU VN VP VSSA} {PD VN SU} VSSA]

set psmall {
    {mpdi 1 0.13 1 PD {PDB VDDA}} {mcp 1 0.13 1 PDB {VP VDDA}}
    {ms2 0.25 6.5 1 PD {SU SP}} {ms3 0.25 6.5 1 VSSA {SP VDDA}}
}
set plower {PD PDB VSSA}
set ytop [row sg13_lv_pmos [expr {$ytop + 2.5}] $psmall {PDB VP SU SP VDDA} $plower VDDA]
foreach item $rails {
    lassign $item net y x2
    if {$net eq "PD"} {
        set prow [list $x2 $y]
    }
}

# PMOS MIRROR
# One 24-finger cell with VDDA on the even strips. Each odd strip is the drain of one unit of two fingers, in
# the order XMO1 XMO1 XMO2 XMO1 XMO3 XMP1 XMP2 XMO3 XMO1 XMO2 XMO1 XMO1, and a dummy stands at each end.
set mirror {
    {dpl 4 1 1 D {VDDA VDDA}}
    {mp 4 1 24 VP {VDDA IB_LNA VDDA IB_LNA VDDA IB_VGA VDDA IB_LNA VDDA IB_MIX VDDA VN VDDA VP VDDA IB_MIX VDDA IB_LNA VDDA IB_VGA VDDA IB_LNA VDDA IB_LNA VDDA}}
    {dpr 4 1 1 D {VDDA VDDA}}
}
set ytop [row sg13_lv_pmos [expr {$ytop + 0.8}] $mirror {VDDA VN VP IB_LNA IB_VGA IB_MIX} {VP} VDDA]

# ANTENNA TIES
# PD reaches nothing but small gates, so each row that it enters reaches a diffusion of its own below Metal4.
# The NMOS row has its tie at its right end. The PMOS row's tie stands right of the row, outside its n-well, in
# a tap ring tied to the row's VSSA rail. It is n+ in the substrate, because a p+ diffusion in the VDDA n-well
# would forward-bias into the well and back-power VDDA whenever PD is driven with VDDA off.
lassign $prow x2 yd
set xtie [expr {$x2 + 3.5}]
set yvss [expr {$yd - $pitch * [lsearch $plower VSSA]}]
lassign [shorted_device sg13_lv_nmos tppd [expr {$xtie + 2}] [expr {$yd + 1}] 1 1] joint end
stub $joint [expr {$yd + 0.4}] $yd
rect metal3 [expr {$x2 - 0.5}] [expr {$yd - 0.3}] [expr {$joint + 0.3}] [expr {$yd + 0.3}]
rect metal3 [expr {$x2 - 0.5}] [expr {$yvss - 0.3}] [expr {$xtie + 1}] [expr {$yvss + 0.3}]
guard sg13_lv_nmos $xtie [expr {$yvss - 1}] [expr {$end + 1.5}] [expr {$yd + 4.2}] $yvss

# TRUNKS AND LABELS
foreach net $nets {
    rect metal4 [expr {$trunk($net) - 0.3}] $bottom [expr {$trunk($net) + 0.3}] $top
    box values [um [expr {$trunk($net) - 0.3}]] [um $bottom] [um [expr {$trunk($net) + 0.3}]] [um [expr {$bottom + 2}]]
    label $net c metal4
}

# SUPPLY STRAPS
# The supply pins are vertical Metal4 straps over the rows, on which the top level lands its vias along their
# whole length. Each supply rail is fed from every strap that crosses it, with a via array at the crossing.
set strapwidth 2.0
set straps {
    VSSA {16.5 22.5 29.0 35.0 41.5}
    VDDA {16.5 22.5 29.0 35.0 41.5}
}
foreach {net columns} $straps {
    set pins($net) {}
    foreach xs $columns {
        set y1 1e9
        set y2 -1e9
        foreach item $supplyrails {
            lassign $item name y x2
            if {$name ne $net || $x2 < $xs + $strapwidth / 2.0 + 0.1} {
                continue
            }
            via via3 $xs $y [expr {$strapwidth - 0.1}] 0.5
            set y1 [expr {min($y1, $y - 1)}]
            set y2 [expr {max($y2, $y + 1)}]
        }
        lappend pins($net) [supply_strap $net $xs $strapwidth $y1 $y2]
    }
}

ports {VDDA VSSA PD IB_LNA IB_VGA IB_MIX} pins

select top cell
gds write blorx_bias
quit -noprompt
