drc off
load blorx_lna -silent
box values 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

# TRUNKS
# Every signal net that leaves a block has a vertical Metal4 trunk on the left. Each block brings the net there
# on a Metal3 rail, which takes a via only at its own trunk. The outputs carry the branch current from the NMOS
# to the PMOS row, so their trunks are twice as wide.
set nets {RFP RFN OUTP OUTN CMO CMI ENA ENA_B PD PD_B IB PGATE_P PGATE_N}
set x 1.4
foreach net $nets {
    set trunkwidth($net) [expr {$net in {OUTP OUTN} ? 2.4 : 1.2}]
    set trunk($net) [expr {$x + $trunkwidth($net) / 2.0}]
    set x [expr {$x + $trunkwidth($net) + 1.8}]
}
set left 60.0
set bottom 1e9
set top -1e9
set right 0

# Supply rails run from the guard ring ties on the left to the end of their row, and are recorded so that the
# supply straps drawn last can land on each of them.
set supplyrails {}
proc rail {net y x2 {width 0.8}} {
    global trunk trunkwidth bottom top right left supplyrails
    if {$net in {VDDA VSSA}} {
        rect metal3 [expr {$left - 5}] [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
        lappend supplyrails [list $net $y $x2 $width]
    } else {
        rect metal3 [expr {$trunk($net) - $trunkwidth($net) / 2.0}] [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
        via via3 $trunk($net) $y $trunkwidth($net) $width
    }
    set bottom [expr {min($bottom, $y - 2)}]
    set top [expr {max($top, $y + 2)}]
    set right [expr {max($right, $x2 + 3)}]
}

# BIAS AND CM RESISTORS
# Straight rppd segments, joined at alternate ends, with both chain ends at the bottom.
set y0 0.0
set chains {
    {IB RFP 4} {IB RFN 4} {CMI PGATE_P 4} {CMI PGATE_N 4}
}
set low {IB RFP RFN CMI PGATE_P PGATE_N OUTP OUTN}
set x $left
set count 0
set railsx [expr {$left + 100}]
foreach chain $chains {
    lassign $chain first last segments
    set centers {}
    for {set k 0} {$k < $segments} {incr k} {
        put rb$count rppd $x $y0 w 0.5 l 100 guard 0 bar 0
        lappend centers [expr {$x + 0.45}]
        set x [expr {$x + 2.5}]
        incr count
    }
    set height 100.86
    for {set k 0} {$k < $segments - 1} {incr k} {
        set yt [expr {$k % 2 == 0 ? $y0 + $height - 0.375 : $y0 + 0.005}]
        rect metal2 [expr {[lindex $centers $k] - 0.18}] $yt [expr {[lindex $centers [expr {$k + 1}]] + 0.18}] [expr {$yt + 0.37}]
    }
    set ends [list $first [lindex $centers 0] $last [lindex $centers end]]
    foreach {net xc} $ends {
        stub $xc [expr {$y0 + 0.19}] [expr {$y0 - 1.5 - 1.6 * [lsearch $low $net]}]
    }
    set x [expr {$x + 1.5}]
}
foreach {net bottomnet} {CMO OUTP CMO OUTN} {
    put rc$bottomnet rppd $x $y0 w 0.5 l 77 guard 0 bar 0
    set xc [expr {$x + 0.45}]
    stub $xc [expr {$y0 + 0.19}] [expr {$y0 - 1.5 - 1.6 * [lsearch $low $bottomnet]}]
    stub $xc [expr {$y0 + 77.86 - 0.19}] [expr {$y0 + 100.86 + 1.5}]
    set x [expr {$x + 2.5}]
}
set railsx [expr {$x + 1}]
for {set k 0} {$k < [llength $low]} {incr k} {
    rail [lindex $low $k] [expr {$y0 - 1.5 - 1.6 * $k}] $railsx
}
rail CMO [expr {$y0 + 100.86 + 1.5}] $railsx

# SMALL DEVICES
# Each control net gets a diffusion tie: PD and ENA, which come from outside the VDDA domain, only in the
# NMOS row, since a p+ tie in the n-well would feed VDDA from them while VDDA is off.
set y0 [expr {$top + 22}]
set strapbottom [expr {$y0 - 7}]
set nsmall {
    {menan 0.5 ENA_B ENA VSSA} {mpdn 0.5 PD_B PD VSSA} {mdb 1 IB PD VSSA}
    {mdnp 0.5 RFP PD VSSA} {mdnn 0.5 RFN PD VSSA} {tnpn 8 IB ENA RFP} {tnnn 8 IB ENA RFN}
    {tppn 8 CMI ENA PGATE_P} {tpnn 8 CMI ENA PGATE_N} {tena tie ENA} {tpd tie PD}
}
set ytop [small_row sg13_lv_nmos $left $y0 $nsmall {ENA_B PD_B IB VSSA RFP RFN CMI PGATE_P PGATE_N} {ENA PD} VSSA]

set y0 [expr {$ytop + 16}]
set psmall {
    {menap 1 ENA_B ENA VDDA} {mpdp 1 PD_B PD VDDA} {mdc 1 CMI PD_B VDDA} {mdpp 0.5 PGATE_P PD_B VDDA}
    {mdpn 0.5 PGATE_N PD_B VDDA} {tnpp 8 IB ENA_B RFP} {tnnp 8 IB ENA_B RFN}
    {tppp 8 CMI ENA_B PGATE_P} {tpnp 8 CMI ENA_B PGATE_N} {tppdb tie PD_B} {tpenab tie ENA_B}
}
set ytop [small_row sg13_lv_pmos $left $y0 $psmall {ENA_B PD_B VDDA CMI PGATE_P PGATE_N IB RFP RFN} {ENA PD PD_B ENA_B} VDDA]

# INPUT DEVICES
# Units of side A (RFP) and side B (RFN) in the order ABBAABBA..., a dummy finger on the rail at each end.
# Sources take the even strips and drains the odd ones, over three Metal3 buses that cross the row. The source
# bus is the widest, since the supply straps feed it along the row. Both gate straps of every unit are wired,
# so each finger is fed from both ends. A gate stub lands on a finger's contact tab, since one between two tabs
# is too close to both. The dummy's spare gate contact gets a pad for the Metal2 area rule. Replica fingers
# {name width net}, each diode-connected to its net, stand after the last dummy with their sources on the source
# bus, so that a drop along the supply shifts them with the inputs.
proc input_row {type y0 width length fingers order gates drains rail {replicas {}}} {
    global left
    set pitch [expr {$length + 0.38}]
    set margin [expr {$type eq "sg13_lv_pmos" ? 0.31 : 0.0}]
    set x [expr {$left + 2}]
    set unit 0
    set buses [list [expr {$y0 + 0.29 * $width}] [expr {$y0 + 0.64 * $width}] [expr {$y0 + 0.85 * $width}]]
    set heights [list [expr {0.46 * $width}] [expr {0.18 * $width}] [expr {0.18 * $width}]]
    set gatetop [expr {$y0 + $width + 0.59}]
    set above [expr {$y0 + $width + 0.74 + 1.5}]
    set below [expr {$y0 - 1.5}]
    foreach side "D $order D" {
        if {$side eq "D"} {
            set box [put $type$unit $type $x $y0 w $width l $length nf 1 guard 0]
            set strips 2
        } else {
            set box [put $type$unit $type $x $y0 w $width l $length nf $fingers guard 0 conn_gates 1]
            set strips [expr {$fingers + 1}]
        }
        for {set k 0} {$k < $strips} {incr k} {
            set xs [expr {$x + $margin + 0.15 + $k * $pitch}]
            set bus [expr {$side eq "D" || $k % 2 == 0 ? 0 : ($side eq "A" ? 1 : 2)}]
            via via2 $xs [lindex $buses $bus] 0.2 [lindex $heights $bus]
        }
        set xc [expr {($x + [lindex $box 2]) / 2.0}]
        if {$side eq "D"} {
            stub $xc $gatetop [expr {$above + 3.2}]
            rect metal2 [expr {$xc - 0.1}] [expr {$y0 - 0.6}] [expr {$xc + 0.1}] [expr {$y0 + 0.295}]
        } else {
            set xc [expr {$xc + $pitch / 2.0}]
            set k [expr {$side eq "A" ? 0 : 1}]
            stub $xc $gatetop [expr {$above + 1.6 * $k}]
            stub $xc [expr {$y0 + 0.15}] [expr {$below - 1.6 * $k}]
        }
        set x [expr {[lindex $box 2] + 1.0}]
        incr unit
    }
    set replicanets {}
    foreach replica $replicas {
        lassign $replica name size net
        if {$net ni $replicanets} {
            lappend replicanets $net
        }
        lassign [shorted_device $type $name $x $y0 $size 0] joint end
        set xs [expr {$x + $margin + 0.15}]
        rect metal2 [expr {$xs - 0.1}] [expr {$y0 + 0.62}] [expr {$xs + 0.1}] [expr {$y0 + $size}]
        via via2 $xs [expr {$y0 + 0.5 * $size}] 0.2 [expr {$size - 1.5}]
        stub $joint [expr {$y0 - 0.6}] [expr {$below - 3.2 - 1.6 * [lsearch $replicanets $net]}]
        set x [expr {$end + 1.0}]
    }
    set ring [expr {$below - 3.2 - 1.6 * [llength $replicanets]}]
    set x2 [expr {$x + 1}]
    foreach bus $buses height $heights net [list $rail {*}$drains] {
        rail $net $bus $x2 $height
    }
    rail [lindex $gates 0] $above $x2
    rail [lindex $gates 1] [expr {$above + 1.6}] $x2
    rail $rail [expr {$above + 3.2}] $x2
    rail [lindex $gates 0] $below $x2
    rail [lindex $gates 1] [expr {$below - 1.6}] $x2
    for {set k 0} {$k < [llength $replicanets]} {incr k} {
        rail [lindex $replicanets $k] [expr {$below - 3.2 - 1.6 * $k}] $x2
    }
    set ry2 [expr {$above + 4.8}]
    guard $type [expr {$left - 4}] [expr {$ring}] [expr {$x2 + 2}] $ry2 [expr {$above + 3.2}]
    return [list $ry2 $x2]
}

set y0 [expr {$ytop + 11}]
lassign [input_row sg13_lv_nmos $y0 10.5 0.13 4 {A B B A A B B A A B} {RFP RFN} {OUTN OUTP} VSSA {{mbn0 3.5 IB} {mbn1 3.5 IB} {mbn2 3.5 IB}}] ytop nright
set y0 [expr {$ytop + 9}]
lassign [input_row sg13_lv_pmos $y0 25 0.3 4 {A B B A A B B A A B B A} {PGATE_P PGATE_N} {OUTN OUTP} VDDA] ytop pright

# SUPPLY STRAPS
# Vertical Metal4 straps 4 um wide at a 6 um pitch over both input rows are the block's supply pins, on which
# the top level lands its grid. VSSA and VDDA alternate over the NMOS row and VDDA alone takes the rest of the
# PMOS row. Each strap drops a via onto every rail of its net that it crosses, so the source buses are fed
# along their length.
set strapwidth 4.0
set straps {}
for {set xc [expr {$left + 4}]} {$xc + $strapwidth / 2.0 <= $pright} {set xc [expr {$xc + 6}]} {
    set index [llength $straps]
    lappend straps [list [expr {$index % 2 == 1 && $xc + $strapwidth / 2.0 <= $nright ? "VSSA" : "VDDA"}] $xc]
}
foreach strap $straps {
    lassign $strap net xc
    rect metal4 [expr {$xc - $strapwidth / 2.0}] $strapbottom [expr {$xc + $strapwidth / 2.0}] $ytop
    foreach supply $supplyrails {
        lassign $supply railnet y x2 width
        if {$railnet eq $net && $xc + $strapwidth / 2.0 <= $x2} {
            via via3 $xc $y [expr {$strapwidth - 0.2}] $width
        }
    }
}

# COUPLING AND NEUTRALISATION CAPACITORS
# 30 um units in columns of 7, each column on one pair of nets, RFP and RFN columns in the order ABBAABBAAB, so
# that both sides have their centroid within a tenth of a column of the middle. The bottom plates (Metal5) abut
# along a column and drop to the rails below, and TopMetal1 over the whole column joins the top plates up to the
# rails above. The two 12 um neutralisation units stand alone on the left. The array stands beside the devices,
# with its rails below and above them.
set columns {{OUTP PGATE_P 12 1} {OUTN PGATE_N 12 1}}
foreach side {A B B A A B B A A B} {
    lappend columns [expr {$side eq "A" ? {PGATE_P RFP 30 7} : {PGATE_N RFN 30 7}}]
}
set y0 $bottom
set below {PGATE_P PGATE_N OUTN OUTP}
set above {RFP RFN PGATE_P PGATE_N}
set arraytop [expr {max($y0 + 31.2 * 7, $top)}]
set x [expr {$right + 17}]
set column 0
foreach entry $columns {
    lassign $entry bottomnet topnet size rows
    set ybottom [expr {$y0 - 3 - 2.4 * [lsearch $below $bottomnet]}]
    set yupper [expr {$arraytop + 3 + 2.4 * [lsearch $above $topnet]}]
    set x [expr {[mim_column cap$column $x $y0 $size $rows $ybottom $yupper 1.0] + 2}]
    incr column
}
for {set k 0} {$k < [llength $below]} {incr k} {
    rail [lindex $below $k] [expr {$y0 - 3 - 2.4 * $k}] $x 1.2
}
for {set k 0} {$k < [llength $above]} {incr k} {
    rail [lindex $above $k] [expr {$arraytop + 3 + 2.4 * $k}] $x 1.2
}

# TRUNKS AND LABELS
foreach net $nets {
    set half [expr {$trunkwidth($net) / 2.0}]
    rect metal4 [expr {$trunk($net) - $half}] $bottom [expr {$trunk($net) + $half}] $top
    box values [um [expr {$trunk($net) - $half}]] [um $bottom] [um [expr {$trunk($net) + $half}]] [um [expr {$bottom + 2}]]
    label $net c metal4
}
foreach net {VSSA VDDA} {
    set xc [lindex [lsearch -inline -index 0 $straps $net] 1]
    box values [um [expr {$xc - $strapwidth / 2.0}]] [um $strapbottom] [um [expr {$xc + $strapwidth / 2.0}]] [um [expr {$strapbottom + 2}]]
    label $net c metal4
}
foreach net {RFP RFN OUTP OUTN CMO CMI ENA PD IB VDDA VSSA} {
    findlabel $net
    port make
}

select top cell
gds write blorx_lna
quit -noprompt
