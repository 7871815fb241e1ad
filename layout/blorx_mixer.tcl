drc off
load blorx_mixer -silent
box values 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

# RAILS
# Each row brings its nets to the left on Metal3 rails. The rails are painted at the end, once every net that
# appears at more than one height has a vertical Metal4 trunk there, which a rail meets with a via. The supply
# rails meet the Metal4 straps over the rows instead.
set ports {INP INN IB PD ENA CMI IFP IFN CMO VSSA LOP LON VDDA}
set left 37.0  ;# room for the bank of trunks, checked below
set serial 0
set rails {}
set pair {LA LB}

proc rail {net y x2 {width 0.8}} {
    global rails
    lappend rails [list $net $y $x2 $width]
}

# The rail of net between heights y1 and y2, as {y x2}.
proc rail_of {net y1 y2} {
    global rails
    foreach item $rails {
        lassign $item name y x2
        if {$name eq $net && $y > $y1 && $y < $y2} {
            return [list $y $x2]
        }
    }
    error "no rail of $net between $y1 and $y2"
}

# The source stubs of the named devices of a row of small devices, widened to the right and taken onto the rail of
# supply by a via array, because a plain stub's 0.2 um of Metal2 and single via2 cut add about 40 ohm.
proc feed {type y0 devices names supply} {
    global left
    set margin [expr {$type eq "sg13_lv_pmos" ? 0.31 : 0.0}]
    set yrail [lindex [rail_of $supply $y0 [expr {$y0 + 30}]] 0]
    set k 0
    foreach device $devices {
        if {[lindex $device 0] in $names} {
            set xs [expr {$left + 2 + 3.0 * $k + $margin + 0.66}]
            rect metal2 [expr {$xs - 0.1}] [expr {$y0 + 0.62}] [expr {$xs + 0.7}] [expr {$yrail + 0.4}]
            rect via2 [expr {$xs - 0.05}] [expr {$yrail - 0.35}] [expr {$xs + 0.65}] [expr {$yrail + 0.35}]
        }
        incr k
    }
}

# BIAS, CM SENSE AND REFERENCE RESISTORS, COUPLING AND IF CAPACITORS
# Straight rppd bars, each with its bottom end on a rail below and its top end on a rail above. The MIM units
# stand in columns of four beside them, each column on one pair of nets. The bottom plates (Metal5) abut along a
# column and drop to the rails below, and TopMetal1 over the whole column joins the top plates up to the rails above.
set below {IB VB RT REF SA VSSA GP GN VSSA IFP IFN}
set above {SB CMS REF VB VSSA GP GN VSSA INP INN VSSA IFP}
set resistors {
    {IB VB 14.4} {VB GP 95} {VB GN 95} {IFP CMS 115} {IFN CMS 115} {RT REF 64.5} {REF VSSA 89.5} {SA SB 13.5}
}
set columns {{GP INP 25.72} {IFN IFP 28.98} {GN INN 25.72}}
set bandtop 0
foreach column $columns {
    set bandtop [expr {max($bandtop, 4 * ([lindex $column 2] + 1.2))}]
}
set x [expr {$left + 2}]
foreach resistor $resistors {
    lassign $resistor bottomnet topnet length
    put r[incr serial] rppd $x 0 w 0.5 l $length guard 0 bar 0
    set xc [expr {$x + 0.25}]
    stub $xc 0.19 [expr {-3 - 2.4 * [lsearch $below $bottomnet]}]
    stub $xc [expr {$length + 0.67}] [expr {$bandtop + 3 + 2.4 * [lsearch $above $topnet]}]
    set x [expr {$x + 2.5}]
}
set x [expr {$x + 3}]
set mimx $x
foreach column $columns {
    lassign $column bottomnet topnet size
    set cell [expr {$size + 1.2}]
    for {set row 0} {$row < 4} {incr row} {
        put c[incr serial] cap_cmim $x [expr {$cell * $row}] w $size l $size
    }
    set xc [expr {$x + $cell / 2.0}]
    set ybottom [expr {-3 - 2.4 * [lsearch $below $bottomnet]}]
    rect metal5 [expr {$xc - 2}] [expr {$ybottom - 0.6}] [expr {$xc + 2}] 0
    via {via3 via4} $xc $ybottom 1.0 1.0
    set yupper [expr {$bandtop + 3 + 2.4 * [lsearch $above $topnet]}]
    rect metal6 [expr {$x + 0.8}] 0.8 [expr {$x + $cell - 0.8}] [expr {4 * $cell - 0.8}]
    rect metal6 [expr {$xc - 3}] 2 [expr {$xc + 3}] [expr {$yupper + 2}]
    rect metal5 [expr {$xc - 1.5}] [expr {$yupper - 1.5}] [expr {$xc + 1.5}] [expr {$yupper + 1.5}]
    via {via3 via4} $xc $yupper 1.0 1.0
    via via5 $xc $yupper 2.0 2.0
    set x [expr {$x + $cell + 2}]
}
for {set k 0} {$k < [llength $below]} {incr k} {
    rail [lindex $below $k] [expr {-3 - 2.4 * $k}] $x 1.2
}
for {set k 0} {$k < [llength $above]} {incr k} {
    rail [lindex $above $k] [expr {$bandtop + 3 + 2.4 * $k}] $x 1.2
}
set ytop [expr {$bandtop + 3 + 2.4 * [llength $above]}]
set bandrails $ytop

# MATCHED ROWS
# Units side by side, each {fingers gate drain source}, sources on the even strips and drains on the odd ones.
# The nets in buses run over the active area on Metal3. The down net leaves its strips on Metal2 stubs to a rail
# below, which the generator leaves free by contacting the gates at the top only. The gate strap is kept on
# Metal1, because the generator's Metal2 strap comes 0.15 um from the drain strips of 2 um fingers at L = 0.5 um,
# and each unit's strap changes layer above a finger on its way up to the gate rail. Where the down net is the
# supply of the row's devices, a Metal2 bar under the row joins the stubs and is stitched to its rail by vias
# along the whole row, because a single via2 cut on each stub would add 27 ohm to every source.
proc unit_row {type y0 width length units buses down gates} {
    global left serial
    set pmos [expr {$type eq "sg13_lv_pmos"}]
    set margin [expr {$pmos ? 0.31 : 0.0}]
    set active [expr {$y0 + ($pmos ? 0.31 : 0.18)}]
    set strap [expr {$active + $width + 0.22}]
    set pitch [expr {$length + 0.38}]
    set count [llength $buses]
    set busheight [expr {min(0.8, 0.5 * $width / $count)}]
    set ybus {}
    for {set k 0} {$k < $count} {incr k} {
        lappend ybus [expr {$active + $width * ($k + 0.5) / $count}]
    }
    set rise [expr {$strap + 1.6}]
    set drop [expr {$y0 - 1.5}]
    set x [expr {$left + 2}]
    foreach unit $units {
        lassign $unit fingers gate drain source
        set box [put m[incr serial] $type $x $y0 w $width l $length nf $fingers guard 0 conn_gates 1 topc 1 botc 0 viagate 0]
        for {set k 0} {$k <= $fingers} {incr k} {
            set xs [expr {$x + $margin + 0.15 + $k * $pitch}]
            set net [expr {$k % 2 == 0 ? $source : $drain}]
            if {$net eq $down} {
                stub $xs [expr {$active + 0.3}] $drop
            } else {
                via via2 $xs [lindex $ybus [lsearch $buses $net]] 0.2 $busheight
            }
        }
        set xg [expr {$x + $margin + 0.15 + ($fingers / 2 + 0.5) * $pitch}]
        rect metal1 [expr {$xg - 0.15}] [expr {$strap - 0.08}] [expr {$xg + 0.15}] [expr {$strap + 0.5}]
        via via1 $xg [expr {$strap + 0.25}] 0.26 0.4
        stub $xg [expr {$strap + 0.05}] [expr {$rise + 1.6 * [lsearch $gates $gate]}]
        set x [expr {[lindex $box 2] + 1.0}]
    }
    set x2 [expr {$x + 1}]
    foreach net $buses y $ybus {
        rail $net $y $x2 $busheight
    }
    set fed 0
    foreach unit $units {
        lassign $unit fingers gate drain source
        set fed [expr {$fed || ($gate ne $down && $source eq $down)}]
    }
    if {$fed} {
        rect metal2 [expr {$left - 4}] [expr {$drop - 0.6}] $x2 [expr {$drop + 0.6}]
        rect via2 [expr {$left - 3.95}] [expr {$drop - 0.55}] [expr {$x2 - 0.05}] [expr {$drop + 0.55}]
        rail $down $drop $x2 1.2
    } else {
        rail $down $drop $x2
    }
    for {set k 0} {$k < [llength $gates]} {incr k} {
        rail [lindex $gates $k] [expr {$rise + 1.6 * $k}] $x2
    }
    set ry2 [expr {$rise + 1.6 * [llength $gates]}]
    guard $type [expr {$left - 4}] [expr {$drop - 1.6}] [expr {$x2 + 2}] $ry2 $drop
    return $ry2
}

# Transconductors: units of 8 fingers in the order ABBA..., the second row mirrored, dummies on VSSA at the ends.
set a {8 GP DA VSSA}
set b {8 GN DB VSSA}
set dummy {1 VSSA VSSA VSSA}
set y0 [expr {$ytop + 4}]
set ytop [unit_row sg13_lv_nmos $y0 2 0.5 [list $dummy $a $b $b $a $a $b $b $a $a $b $dummy] {DA DB} VSSA {GP GN VSSA}]
set y0 [expr {$ytop + 4.5}]
set ytop [unit_row sg13_lv_nmos $y0 2 0.5 [list $dummy $b $a $a $b $b $a $a $b $b $a $dummy] {DB DA} VSSA {GN GP VSSA}]

# Switching quad: two 6.5 um fingers a switch in the order S1 S2 S3 S4 S4 S3 S2 S1.
set s1 {1 LA IFP DA}
set s2 {1 LB IFN DA}
set s3 {1 LB IFP DB}
set s4 {1 LA IFN DB}
set y0 [expr {$ytop + 4.5}]
set ytop [unit_row sg13_lv_nmos $y0 6.5 0.13 [list $dummy $s1 $s2 $s3 $s4 $s4 $s3 $s2 $s1 $dummy] {DA IFP IFN DB} VSSA {LA LB VSSA}]

# CMFB tails around the IB diode (A B M B A), and the CMFB pair as A B B A.
set y0 [expr {$ytop + 4.5}]
set ytop [unit_row sg13_lv_nmos $y0 2 0.5 [list $dummy {4 VB SA VSSA} {4 VB SB VSSA} {4 VB VB VSSA} {4 VB SB VSSA} {4 VB SA VSSA} $dummy] {SA VB SB} VSSA {VB VSSA}]
set y0 [expr {$ytop + 4.5}]
set ytop [unit_row sg13_lv_nmos $y0 10 0.5 [list $dummy {2 CMS CA SA} {2 REF CMO SB} {2 REF CMO SB} {2 CMS CA SA} $dummy] {CA SA SB CMO} VSSA {CMS REF VSSA}]

# SMALL DEVICES
# The LA and LB stacks are the same devices in the same order, with their rails side by side. The devices that
# carry a bias or the LO buffers' current get wide source stubs to their supply rail.
set nsmall {
    {mpdbn 0.5 PDB PD VSSA} {mboff 4 VB PD VSSA} {enbn 0.5 ENAB ENA VSSA}
    {lanl 3 LA LON LAS} {lane 3 LAS ENAB VSSA} {land 0.5 LA PD VSSA}
    {lbnl 3 LB LOP LBS} {lbne 3 LBS ENAB VSSA} {lbnd 0.5 LB PD VSSA}
    {tnlop tie LOP} {tnlon tie LON} {tnena tie ENA} {tnpd tie PD}
}
set y0 [expr {$ytop + 12.5}]
set ytop [small_row sg13_lv_nmos $left $y0 $nsmall {PDB VB ENAB LA LB LAS LBS VSSA} {PD ENA LON LOP ENAB} VSSA]
set nring $ytop
feed sg13_lv_nmos $y0 $nsmall {lane lbne} VSSA

set psmall {
    {mpdbp 1 PDB PD VDDA} {mloff 1 CMI PDB VDDA} {msoff 1 CMS PDB VDDA} {mron 2 RT PD VDDA} {mcon 4 CA PD VDDA}
    {mdoff 1 CMO PDB VDDA} {enbp 1 ENAB ENA VDDA}
    {lapt 4 LAT PD VDDA} {lapb 4 LA LON LAT} {lape 1 LA ENAB LAT}
    {lbpt 4 LBT PD VDDA} {lbpb 4 LB LOP LBT} {lbpe 1 LB ENAB LBT}
}
set y0 [expr {$ytop + 15.5}]
set plower {PD PDB ENA LON LOP ENAB}
set ytop [small_row sg13_lv_pmos $left $y0 $psmall {PDB CMI CMS RT CA CMO ENAB LA LB LAT LBT VDDA} $plower VDDA]
set prow $y0
feed sg13_lv_pmos $y0 $psmall {mron mcon lapt lbpt} VDDA

# PMOS LOADS AND CMFB DIODE
# Units of 6 fingers, IFP (A) and IFN (B) around half of the diode (M) in each row, the second row reversed,
# so that every group has its centroid at the middle of the pair of rows. Dummies on VDDA at the ends.
set a {6 CMI IFP VDDA}
set b {6 CMI IFN VDDA}
set m {3 CMO CMO VDDA}
set dummy {1 VDDA VDDA VDDA}
set y0 [expr {$ytop + 5}]
set ytop [unit_row sg13_lv_pmos $y0 10 0.4 [list $dummy $a $b $b $a $a $m $b $b $a $a $b $dummy] {IFP CMO IFN} VDDA {CMI CMO VDDA}]
set y0 [expr {$ytop + 3.5}]
set ytop [unit_row sg13_lv_pmos $y0 10 0.4 [list $dummy $b $a $a $b $b $m $a $a $b $b $a $dummy] {IFN CMO IFP} VDDA {CMI CMO VDDA}]

# TRUNKS AND LABELS
# Port trunks run down to the bottom edge, where they are labelled. LOP and LON run between the supplies, far
# from the inputs, because LO coupled into INP or INN mixes down to an IF offset. The other trunks share columns
# where their heights leave room, so that the bank of trunks stays narrow. LA and LB run to the quad as a pair on
# the right of the short rows, where nothing else runs, and their rails are offset so that both have one length.
set bottom 1e9
foreach item $rails {
    lassign $item net y
    set bottom [expr {min($bottom, $y - 2)}]
    if {![info exists low($net)]} {
        set low($net) $y
        set high($net) $y
    }
    set low($net) [expr {min($low($net), $y)}]
    set high($net) [expr {max($high($net), $y)}]
}
set trunks {}
foreach net $ports {
    set low($net) $bottom
    lappend trunks $net
}
foreach net [lsort -command {apply {{a b} {global low; expr {$low($a) < $low($b) ? -1 : 1}}}} [array names low]] {
    if {[lsearch $ports $net] < 0 && [lsearch $pair $net] < 0 && $low($net) < $high($net)} {
        lappend trunks $net
    }
}
set tops {}
foreach net $trunks {
    set column 0
    while {$column < [llength $tops] && [lindex $tops $column] > $low($net) - 3} {
        incr column
    }
    if {$column == [llength $tops]} {
        lappend tops 0
    }
    lset tops $column $high($net)
    set trunk($net) [expr {1.0 + 1.6 * $column}]
}
if {1.6 * [llength $tops] + 4 > $left} {
    error "[llength $tops] trunk columns do not fit left of x = $left"
}
set pairx 0
foreach item $rails {
    lassign $item net y x2
    if {$y > $low(LA) - 2 && $y < $high(LB) + 2} {
        set pairx [expr {max($pairx, $x2 + 5)}]
    }
}
foreach item $rails {
    lassign $item net y x2 width
    set side [lsearch $pair $net]
    if {$side >= 0} {
        set xt [expr {$pairx + 1.6 * $side}]
        via via3 $xt $y 1.0 $width
        rect metal3 [expr {$left - 1 + 1.6 * $side}] [expr {$y - $width / 2.0}] [expr {$xt + 0.5}] [expr {$y + $width / 2.0}]
        continue
    }
    if {($net eq "VSSA" && $y > $bandrails) || ($net eq "VDDA" && $y < $high(VDDA))} {
        rect metal3 [expr {$left - 4}] [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
        continue
    }
    if {[info exists trunk($net)]} {
        set x1 [expr {$trunk($net) - 0.5}]
        via via3 $trunk($net) $y 1.0 $width
    } else {
        set x1 [expr {$left - 1}]
    }
    rect metal3 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
    if {![info exists trunk($net)]} {
        label $net c metal3
    }
}
foreach net $pair {
    set trunk($net) [expr {$pairx + 1.6 * [lsearch $pair $net]}]
    lappend trunks $net
}
foreach net $trunks {
    set y1 [expr {$low($net) - 1}]
    rect metal4 [expr {$trunk($net) - 0.5}] $y1 [expr {$trunk($net) + 0.5}] [expr {$high($net) + 1}]
    if {$net ni {VSSA VDDA}} {
        box values [um [expr {$trunk($net) - 0.5}]] [um $y1] [um [expr {$trunk($net) + 0.5}]] [um [expr {$y1 + 2}]]
        label $net c metal4
    }
}

# ANTENNA TIES
# PD, ENA, LOP and LON reach nothing but small gates in the block, so each of their rails in each logic row
# reaches a diffusion of its own below Metal4. The NMOS row has its ties at its right end. The PMOS row's ties
# stand outside its n-well, in a tap ring of their own right of the row, which is tied on Metal1 to the NMOS
# row's ring. They are n+ in the substrate, because a p+ diffusion in the VDDA n-well would forward-bias into
# the well and back-power VDDA whenever a pin is driven with VDDA off.
set xtie [expr {$left + 44}]
set ytie [expr {$nring + 1.5}]
set railend [expr {$left + 2 + 3.0 * [llength $psmall] - 1}]
set x [expr {$xtie + 2}]
foreach net {LOP LON ENA PD} {
    shorted_device sg13_lv_nmos tp[string tolower $net] $x $ytie 1 1
    set xd [expr {$x + 0.66}]
    set yrail [expr {$prow - 1.5 - 1.6 * [lsearch $plower $net]}]
    stub $xd [expr {$ytie + 0.62}] $yrail
    rect metal3 [expr {$railend - 0.5}] [expr {$yrail - 0.4}] [expr {$xd + 0.3}] [expr {$yrail + 0.4}]
    set x [expr {$x + 3.0}]
}
ring psc $xtie [expr {$nring - 1}] [expr {$x + 0.5}] [expr {$ytie + 3.2}]
rect metal1 [expr {$left + 41.5}] [expr {$nring - 1}] [expr {$xtie + 0.5}] $nring

# SUPPLY STRAPS
# The supply pins are vertical Metal4 straps over the rows, on which the top level lands its vias along their
# whole length. Each supply rail is fed from every strap that crosses it, with a via array at the crossing. The
# straps left of the MIM array also reach the VSSA rails above the resistor band, and through them the old supply
# trunks, which stay as shields beside the LO trunks and carry no current. The VDDA trunk is tied at the top rail.
set strapwidth 2.0
set straps {
    VSSA {41.5 53.5 65.5 77.5 89.5 101.5 113.5 125.5}
    VDDA {41.5 53.5 65.5 77.5 89.5 101.5 113.5}
}
foreach {net columns} $straps {
    set pins($net) {}
    foreach xs $columns {
        set y1 1e9
        set y2 -1e9
        foreach item $rails {
            lassign $item name y x2 width
            if {$name ne $net || $x2 < $xs + $strapwidth / 2.0 + 0.1 || $y < 0 || ($y < $bandrails && $xs > $mimx)} {
                continue
            }
            via via3 $xs $y [expr {$strapwidth - 0.1}] [expr {$width - 0.1}]
            set y1 [expr {min($y1, $y - 1)}]
            set y2 [expr {max($y2, $y + 1)}]
        }
        lappend pins($net) [supply_strap $net $xs $strapwidth $y1 $y2]
    }
}

ports $ports pins

select top cell
gds write blorx_mixer
quit -noprompt
