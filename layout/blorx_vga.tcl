drc off
load blorx_vga -silent
box values 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

# TRUNKS
# Every net that joins two groups has a vertical Metal4 trunk on the left, and each group brings it there on
# Metal3, with a via only at its own trunk. The order keeps the two sides of each signal pair apart.
set nets {
    VSSA INP VDDA INN G1 GP PD GN G0 OUTP OCM OUTN IB SP VCM SN N1 N2 G1B G0B PB BG PDB VR
}
set ports {INP INN GP GN VCM OUTP OUTN OCM G1 G0 PD IB}
set supplies {VDDA VSSA}
set index 0
foreach net $nets {
    set trunk($net) [expr {1.2 + 2.4 * $index}]
    set span($net) {}
    incr index
}
set left [expr {2.4 * $index + 4.0}]
set bottom 1e9
set top -1e9
set landings {}
set pending {}
set straps {}
set wires {}

proc rail {net y x2 {width 0.8}} {
    global trunk span bottom top supplies landings wires
    rect metal3 [expr {$trunk($net) - 0.6}] [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
    via via3 $trunk($net) $y 1.2 $width
    lappend span($net) $y
    lappend wires [list $net [expr {$trunk($net) + 0.6}] [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]]
    set bottom [expr {min($bottom, $y - 2)}]
    set top [expr {max($top, $y + 2)}]
    if {$net in $supplies} {
        lappend landings [list $net [expr {$trunk($net) + 0.6}] [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]]
    }
}

# A via array 0.05 um inside the box, so that both metals enclose its cuts by that much on two sides.
proc cuts {layer x1 y1 x2 y2} {
    rect $layer [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# SUPPLY STRAPS AND SIGNAL RUNS
# Vertical Metal4 of net from x1 y1 to x2 y2, with a via3 array on each shape {net x1 y1 x2 y2} of its own net
# that it crosses.
proc landed {net x1 y1 x2 y2 shapes} {
    rect metal4 $x1 $y1 $x2 $y2
    foreach item $shapes {
        lassign $item name a b c d
        set left [expr {max($x1, $a)}]
        set right [expr {min($x2, $c)}]
        if {$name eq $net && $b >= $y1 && $d <= $y2 && $right - $left >= 0.6} {
            cuts via3 $left [expr {$b - 0.05}] $right [expr {$d + 0.05}]
        }
    }
}

# A strap is a supply pin, on which the level above lands its Via4 along the whole length.
proc strap {net x1 y1 x2 y2} {
    global landings straps
    landed $net $x1 $y1 $x2 $y2 $landings
    lappend straps [list $net $x1 $y1 $x2 $y2]
}

# A run joins the rails and buses of one signal net, so that a net carrying DC passes between stacked rows
# without going round by its trunk.
proc run {net x1 y1 x2 y2} {
    global wires
    landed $net $x1 $y1 $x2 $y2 $wires
}

# Runs of the width given, from x1 to x2, taking the nets in turn, each spanning its own range {net y1 y2} and
# kept 0.4 um clear of every pending strap whose span it shares.
proc runs {x1 x2 width nets ranges} {
    global pending
    set x $x1
    set k 0
    while {$x + $width <= $x2} {
        set net [lindex $nets [expr {$k % [llength $nets]}]]
        lassign [dict get $ranges $net] ya yb
        set clear 1
        foreach item $pending {
            lassign $item name a b c d
            if {$x < $c + 0.4 && $x + $width > $a - 0.4 && $ya < $d && $yb > $b} {
                set clear 0
                set x [expr {$c + 0.4}]
                break
            }
        }
        if {$clear} {
            run $net $x $ya [expr {$x + $width}] $yb
            set x [expr {$x + $width + 0.6}]
            incr k
        }
    }
}

# A tap ring on x1 y1 x2 y2, tied on the left to the rail of its net at y. PMOS groups get an n-well.
proc guard_span {type x1 y1 x2 y2 y} {
    global bottom top
    guard $type $x1 $y1 $x2 $y2 $y
    set bottom [expr {min($bottom, $y1 - 1)}]
    set top [expr {max($top, $y2 + 1)}]
}

# A tap strip across a ring, between two rows of an array, so that no device is more than 20 um from a tap.
proc tapbar {type x1 x2 y} {
    set tap [expr {$type eq "sg13_lv_pmos" ? "nsc" : "psc"}]
    rect [expr {$type eq "sg13_lv_pmos" ? "nsd" : "psd"}] $x1 $y $x2 [expr {$y + 1}]
    rect metal1 $x1 $y $x2 [expr {$y + 1}]
    rect $tap [expr {$x1 + 0.25}] [expr {$y + 0.25}] [expr {$x2 - 0.25}] [expr {$y + 0.75}]
}

# DEVICE ROW
# Units of one finger width side by side, each {name fingers even odd gate length}. The even strips take the
# first net and the odd strips the second, over Metal3 buses that cross the row and end at their last strip.
# Supply buses are wider, and a net that stays in the row gets a bus between its first and last strip. Each unit's gate strap is taken up to its rail above, and down to its rail below
# where the gate is listed there. The gate straps stay on Metal1: at L of 0.75u and more the generator ends
# the strips' Metal2 0.15 um from its Metal2 strap. A dummy's spare gate strap gets a pad for the Metal1 area
# rule. Returns the row's extent, the position of every bus and upper rail, and the box of every unit.
proc device_row {type x0 y0 width units buses above below {signal 0.6}} {
    global trunk
    set margin [expr {$type eq "sg13_lv_pmos" ? 0.31 : 0.0}]
    set pitch [expr {($width - 0.06) / [llength $buses]}]
    set k 0
    foreach net $buses {
        set at($net) [expr {$y0 + 0.4 + ($k + 0.5) * $pitch}]
        set size($net) [expr {$net in {VDDA VSSA} ? min(1.0, $pitch - 0.35) : min($signal, $pitch - 0.35)}]
        set reach($net) $x0
        incr k
    }
    set upper [expr {$y0 + $width + 0.74 + 1.5}]
    set lower [expr {$y0 - 1.5}]
    set x $x0
    set boxes {}
    foreach unit $units {
        lassign $unit name fingers even odd gate length
        set step [expr {$length + 0.38}]
        set box [put $name $type $x $y0 w $width l $length nf $fingers guard 0 conn_gates 1 viagate 0]
        lappend boxes $box
        for {set k 0} {$k <= $fingers} {incr k} {
            set net [expr {$k % 2 == 0 ? $even : $odd}]
            set xs [expr {$x + $margin + 0.15 + $k * $step}]
            via via2 $xs $at($net) 0.2 $size($net)
            if {![info exists first($net)]} {
                set first($net) [expr {$xs - 0.5}]
            }
            set reach($net) [expr {$xs + 0.5}]
        }
        set xc [expr {$x + $margin + 0.15 + ($fingers / 2 + 0.5) * $step}]
        rect metal1 [expr {$xc - 0.13}] [expr {$y0 + $width + 0.5}] [expr {$xc + 0.13}] [expr {$y0 + $width + 1.6}]
        via via1 $xc [expr {$y0 + $width + 1.3}] 0.26 0.5
        stub $xc [expr {$y0 + $width + 1.3}] [expr {$upper + 1.6 * [lsearch $above $gate]}]
        if {$gate in $below} {
            rect metal1 [expr {$xc - 0.13}] [expr {$y0 - 0.9}] [expr {$xc + 0.13}] [expr {$y0 + 0.2}]
            via via1 $xc [expr {$y0 - 0.6}] 0.26 0.5
            stub $xc [expr {$y0 - 0.6}] [expr {$lower - 1.6 * [lsearch $below $gate]}]
        } elseif {$fingers == 1} {
            rect metal1 [expr {$xc - 0.13}] [expr {$y0 - 0.4}] [expr {$xc + 0.13}] [expr {$y0 + 0.2}]
        }
        set x [expr {[lindex $box 2] + 1.0}]
    }
    set x2 [expr {$x + 1}]
    set rails {}
    foreach net $buses {
        if {[info exists trunk($net)]} {
            rail $net $at($net) $reach($net) $size($net)
        } else {
            rect metal3 $first($net) [expr {$at($net) - $size($net) / 2.0}] $reach($net) [expr {$at($net) + $size($net) / 2.0}]
            label $net c metal3
        }
        lappend rails $net $at($net)
    }
    for {set k 0} {$k < [llength $above]} {incr k} {
        rail [lindex $above $k] [expr {$upper + 1.6 * $k}] $x2
        lappend rails [lindex $above $k] [expr {$upper + 1.6 * $k}]
    }
    for {set k 0} {$k < [llength $below]} {incr k} {
        rail [lindex $below $k] [expr {$lower - 1.6 * $k}] $x2
    }
    set y1 [expr {[llength $below] ? $lower - 1.6 * [llength $below] + 0.4 : $y0 - 1.0}]
    set y2 [expr {$upper + 1.6 * ([llength $above] - 1) + 0.4}]
    return [list $y1 $y2 $x2 $rails $boxes]
}

# SMALL DEVICES
# The stub of a tie can fall off the grid to 0.195 um, too narrow for Metal2 and its via2, so each tie stub is
# drawn again 0.3 um wide on the grid.
proc ties {type y0 devices lower} {
    global left
    set offset [expr {$type eq "sg13_lv_pmos" ? 0.84 : 0.53}]
    set k 0
    foreach device $devices {
        if {[lindex $device 1] eq "tie"} {
            set x [expr {round(($left + 2 + 3.0 * $k + $offset) * 200.0) / 200.0}]
            set y [expr {$y0 - 1.5 - 1.6 * [lsearch $lower [lindex $device 2]]}]
            rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y0 - 0.6}]
            via via2 $x $y 0.3 0.6
        }
        incr k
    }
}

proc small_span {type x0 y0 devices upper lower} {
    lassign [small_devices $type $x0 $y0 $devices $upper $lower] x2 above below
    return [list [expr {$below - 1.6 * ([llength $lower] - 1) - 0.4}] [expr {$above + 1.6 * ([llength $upper] - 1) + 0.4}] $x2]
}

# RESISTORS
# Straight segments side by side, each chain {name type width length segments first last} joined at
# alternate ends on Metal2. Returns the chain ends as {net x y side}, the pad centres at the bottom or top.
proc resistors {x0 y0 chains} {
    set x $x0
    set ends {}
    foreach chain $chains {
        lassign $chain name type width length segments first last
        set pad [expr {$type eq "rppd" ? 0.19 : 0.15}]
        set tall [expr {$type eq "rppd" ? 0.37 : 0.29}]
        set centers {}
        for {set k 0} {$k < $segments} {incr k} {
            set box [put $name$k $type $x $y0 w $width l $length guard 0 bar 0]
            lappend centers [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
            set h [expr {[lindex $box 3] - $y0}]
            set x [expr {$x + $width + 2.0}]
        }
        set half [expr {$width / 2.0 - 0.07}]
        for {set k 0} {$k < $segments - 1} {incr k} {
            set yj [expr {$k % 2 == 0 ? $y0 + $h - $tall - 0.005 : $y0 + 0.005}]
            rect metal2 [expr {[lindex $centers $k] - $half}] $yj [expr {[lindex $centers [expr {$k + 1}]] + $half}] [expr {$yj + $tall}]
        }
        lappend ends [list $first [lindex $centers 0] [expr {$y0 + $pad}] bottom]
        if {$segments % 2 == 0} {
            lappend ends [list $last [lindex $centers end] [expr {$y0 + $pad}] bottom]
        } else {
            lappend ends [list $last [lindex $centers end] [expr {$y0 + $h - $pad}] top]
        }
        set x [expr {$x + 1.0}]
    }
    return [list $x $ends]
}

# Rails at y0, y0 + step, ... for the nets listed, each reaching the last terminal of its net, with a stub
# from every terminal {net x y side} of the given side. A stub wider than the default takes a via2 array.
proc band {y0 step nets ends side {width 0.2}} {
    set placed {}
    foreach item $ends {
        lassign $item net x y where
        set k [lsearch $nets $net]
        if {$where ne $side || $k < 0} {
            continue
        }
        set yr [expr {$y0 + $step * $k}]
        if {$width > 0.2} {
            rect metal2 [expr {$x - $width / 2.0}] $y [expr {$x + $width / 2.0}] [expr {$yr + 0.4}]
            cuts via2 [expr {$x - $width / 2.0}] [expr {$yr - 0.4}] [expr {$x + $width / 2.0}] [expr {$yr + 0.4}]
        } else {
            stub $x $y $yr
        }
        set far($net) [expr {max([expr {[info exists far($net)] ? $far($net) : 0}], $x + 0.5)}]
    }
    for {set k 0} {$k < [llength $nets]} {incr k} {
        set net [lindex $nets $k]
        if {[info exists far($net)]} {
            rail $net [expr {$y0 + $step * $k}] $far($net)
        }
    }
}

# COUPLING CAPACITORS
# Equal units in columns, each column on one pair of nets, in the order A B B A so that both capacitors have
# their centroid in the middle. The bottom plates (Metal5) abut along a column and drop to the gate rails
# below, and TopMetal1 over the whole column joins the top plates up to the input rails above.
proc mim_columns {x0 y0 size rows columns lower upper} {
    set x $x0
    set column 0
    foreach entry $columns {
        lassign $entry topnet bottomnet
        set x [expr {[mim_column cap$column $x $y0 $size $rows [dict get $lower $bottomnet] [dict get $upper $topnet] 0.8] + 2}]
        incr column
    }
    return $x
}

# OUTPUT AND DEGENERATION RESISTORS
# The degeneration string (rsil) and the output loads and sense resistors (rppd) stand left of the NMOS and
# PMOS arrays, whose rails pass over the resistor bodies. Their own rails run below and above the whole group.
# The outputs take the outer rails of the lower band, which are widened and reach on under the NMOS array.
set lowband {OUTP OCM SP N2 OUTN}
set highband {N1 SN}
set ybase 0.0
set y0 [expr {$ybase + 1.6 * [llength $lowband] + 4}]
set chains {
    {rd1 rsil 1 42.5 1 SP N1} {rd2 rsil 1 97 1 N2 N1} {rd3 rsil 1 74.48 3 N2 SN}
    {rsp rppd 0.5 98.23 2 OUTP OCM} {rsn rppd 0.5 98.23 2 OUTN OCM}
    {rlp rppd 2 17.8 1 OUTP VSSA} {rln rppd 2 17.8 1 OUTN VSSA}
}
lassign [resistors $left [expr {$y0 + 2}] $chains] xarray ends
set xarray [expr {$xarray + 6}]

# BLEED SINKS AND BIAS MIRROR
# XM16 in two halves around the IB diode, with its drain switch beside them, in the bottom row. Above it the
# bleed units of 8 fingers, four to a row: A is XM13 (OUTP), B is XM14 (OUTN), R the bleed reference XM24. The
# rows alternate A and B, and the two reference units sit at the ends of the middle row. The two outputs
# never take adjacent buses.
set names {A {XM13 OUTP} B {XM14 OUTN} R {XM24 BG}}
set rows {{A B A B} {B A B A} {A B A B} {B A B A} {R A B R} {A B A B} {B A B A} {A B A B} {B A B A}}
set ynmos $y0
set units {
    {XM16A 2 VSSA PBC IB 4} {XM15 2 VSSA IB IB 4} {XM16B 2 VSSA PBC IB 4} {XM28 6 PBC PB PDB 0.13}
}
lassign [device_row sg13_lv_nmos [expr {$xarray + 4}] $y0 7 $units {VSSA IB PBC PB} {IB PDB} {}] y1 y2 x2 rails
set tie [dict get $rails VSSA]
set y0 [expr {$y2 + 3}]
set bars [list [expr {$y2 + 1}]]
set k 0
set firstrow {}
foreach pattern $rows {
    set units {}
    foreach letter $pattern {
        lassign [dict get $names $letter] name drain
        lappend units [list ${name}_[incr k] 8 VSSA $drain BG 4]
    }
    set buses [expr {"R" in $pattern ? {BG OUTP VSSA OUTN} : {OUTP VSSA OUTN}}]
    lassign [device_row sg13_lv_nmos [expr {$xarray + 4}] $y0 7 $units $buses {BG} {}] y1 y2 x3 rails boxes
    if {$firstrow eq {}} {
        set firstrow $rails
    }
    set x2 [expr {max($x2, $x3)}]
    set y0 [expr {$y2 + 3}]
    lappend bars [expr {$y2 + 1}]
}
guard_span sg13_lv_nmos $xarray [expr {$ynmos - 2.5}] [expr {$x2 + 2}] [expr {$y2 + 1.5}] $tie
set xnmos $x2
foreach y [lrange $bars 0 end-1] {
    tapbar sg13_lv_nmos $xarray [expr {$x2 + 2}] $y
}
set ytop [expr {$y2 + 1.5}]

# VSSA straps on the outer strips and in the gaps between the bleed units, over every row.
set centers [list [expr {[lindex $boxes 0 0] + 0.15}]]
foreach box [lrange $boxes 0 end-1] next [lrange $boxes 1 end] {
    lappend centers [expr {([lindex $box 2] + [lindex $next 0]) / 2.0}]
}
lappend centers [expr {[lindex $boxes end 2] - 0.15}]
foreach x $centers {
    lappend pending [list VSSA [expr {$x - 1.2}] [expr {$ynmos - 2.5}] [expr {$x + 1.2}] $ytop]
}

# LOAD RETURNS
# The loads return their current to the VSSA bus of the first bleed row, which is widened over them up to
# its neighbours, rather than to a rail above the group. The head of each load takes a via1 array on a Metal1
# extension beyond the resistor, and a strap over both loads lands on the widened bus.
set ylow [expr {[dict get $firstrow OUTP] + 0.3 + 0.24}]
set yhigh [expr {[dict get $firstrow OUTN] - 0.3 - 0.24}]
set loads {}
foreach item $ends {
    lassign $item net x y
    if {$net eq "VSSA"} {
        rect metal1 [expr {$x - 0.98}] [expr {$y - 0.3}] [expr {$x + 0.98}] [expr {$y + 2.2}]
        cuts via1 [expr {$x - 0.98}] [expr {$y + 0.2}] [expr {$x + 0.98}] [expr {$y + 2.2}]
        rect metal2 [expr {$x - 0.93}] $ylow [expr {$x + 0.93}] [expr {$y + 2.2}]
        cuts via2 [expr {$x - 0.93}] $ylow [expr {$x + 0.93}] $yhigh
        lappend loads $x
        set yload $y
    }
}
set xload1 [expr {[tcl::mathfunc::min {*}$loads] - 0.93}]
set xload2 [expr {[tcl::mathfunc::max {*}$loads] + 0.93}]
rect metal3 $xload1 $ylow $xload2 $yhigh
lappend landings [list VSSA $xload1 $ylow $xload2 $yhigh]
lappend pending [list VSSA [expr {$xload1 - 0.3}] [expr {$ynmos - 1}] [expr {$xload2 + 0.3}] [expr {$yload + 2.7}]]

# TAILS AND THEIR REFERENCES
# Units of 16 fingers, seven to a row: A is XM3 (SP), B is XM4 (SN), D the PB diode XM17, V the VCM source
# XM18 and R the bleed reference XM23. A and B alternate and swap from row to row, the references sit in
# the middle column, and a dummy finger on VDDA closes each row.
set y0 [expr {$ytop + 6}]
set names {A {XM3 SP} B {XM4 SN} D {XM17 PB} V {XM18 VCM} R {XM23 BG}}
set rows {{A B A D B A B} {B A B V A B A} {A B A V B A B} {B A B R A B A}}
set ypmos $y0
set bars {}
foreach pattern $rows {
    set units [list [list XMT[incr k] 1 VDDA VDDA VDDA 0.75]]
    foreach letter $pattern {
        lassign [dict get $names $letter] name drain
        lappend units [list ${name}_[incr k] 16 VDDA $drain PB 0.75]
    }
    lappend units [list XMT[incr k] 1 VDDA VDDA VDDA 0.75]
    set extra [lindex [dict get $names [lindex $pattern 3]] 1]
    lassign [device_row sg13_lv_pmos [expr {$xarray + 4}] $y0 6 $units [list SP VDDA $extra SN] {PB VDDA} {} 1.0] y1 y2 x2 rails boxes
    set y0 [expr {$y2 + 3}]
    lappend bars [expr {$y2 + 1}]
}
guard_span sg13_lv_pmos $xarray [expr {$ypmos - 2.5}] [expr {$x2 + 2}] [expr {$y2 + 1.5}] [expr {$y2 - 0.4}]
foreach y [lrange $bars 0 end-1] {
    tapbar sg13_lv_pmos $xarray [expr {$x2 + 2}] $y
}
set ytop [expr {$y2 + 1.5}]

# VDDA straps in the gaps between the units, where the source strips of both neighbours meet.
foreach box [lrange $boxes 0 end-1] next [lrange $boxes 1 end] {
    set x [expr {([lindex $box 2] + [lindex $next 0]) / 2.0}]
    lappend pending [list VDDA [expr {$x - 1.2}] [expr {$ypmos - 2.5}] [expr {$x + 1.2}] $ytop]
}

# DEGENERATION SWITCHES
# XM5 and XM6 in units of 20 fingers in the order ABBAABBA, so that the signal current crosses NS between
# neighbours and SP and SN are fed along the whole row, with the step switches at the ends.
set y0 [expr {$ytop + 8}]
set units {
    {XM7 16 SN N1 G1B 0.13}
    {XM5_1 20 SP NS G1B 0.13} {XM6_1 20 SN NS G0B 0.13} {XM6_2 20 SN NS G0B 0.13} {XM5_2 20 SP NS G1B 0.13}
    {XM5_3 20 SP NS G1B 0.13} {XM6_3 20 SN NS G0B 0.13} {XM6_4 20 SN NS G0B 0.13} {XM5_4 20 SP NS G1B 0.13}
    {XM8 12 SN N2 G0B 0.13}
}
lassign [device_row sg13_lv_pmos [expr {$xarray + 4}] $y0 5 $units {N1 SP NS SN N2} {G1B VDDA G0B} {}] y1 y2 x2 rails
guard_span sg13_lv_pmos $xarray [expr {$y1 - 1.5}] [expr {$x2 + 2}] [expr {$y2 + 1.5}] [dict get $rails VDDA]
set ytop [expr {$y2 + 1.5}]

# The loads take their outputs down on Metal2 plates, below a Metal1 extension of the head with a via1 array.
set loadends {}
foreach x $loads {
    foreach item $ends {
        lassign $item net xe ye where
        if {$where eq "bottom" && abs($xe - $x) < 0.01} {
            set yr [expr {$ybase + 1.6 * [lsearch $lowband $net]}]
            rect metal1 [expr {$x - 0.98}] [expr {$ye - 2.2}] [expr {$x + 0.98}] [expr {$ye + 0.3}]
            cuts via1 [expr {$x - 0.98}] [expr {$ye - 2.2}] [expr {$x + 0.98}] [expr {$ye - 0.2}]
            rect metal2 [expr {$x - 0.93}] [expr {$yr - 0.4}] [expr {$x + 0.93}] [expr {$ye + 0.3}]
            cuts via2 [expr {$x - 0.93}] [expr {$yr - 0.4}] [expr {$x + 0.93}] [expr {$yr + 0.4}]
            lappend loadends $item
        }
    }
}
band $ybase 1.6 $lowband $ends bottom
rail OUTP [expr {$ybase - 0.4}] $xnmos 1.6
rail OUTN [expr {$ybase + 1.6 * [lsearch $lowband OUTN] + 0.4}] $xnmos 1.6
band [expr {$ytop + 3}] 1.6 $highband [lsearch -all -inline -not -index 0 $ends VSSA] top 1.0
set ytop [expr {$ytop + 3 + 1.6 * [llength $highband]}]

# INPUT PAIR
# Units of 6 fingers of side A (XM1) and side B (XM2) in the order ABBA, a dummy finger on VDDA at each end.
# Its gate rails are also the rails of the coupling capacitors and gate resistors above it.
set y0 [expr {$ytop + 6}]
set units [list {XMD1 1 VDDA VDDA VDDA 0.18}]
set k 0
foreach side {A B B A A B B A A B B A A B B A A B B A} {
    if {$side eq "A"} {
        lappend units [list XM1_$k 6 SP OUTN GP 0.18]
    } else {
        lappend units [list XM2_$k 6 SN OUTP GN 0.18]
    }
    incr k
}
lappend units {XMD2 1 VDDA VDDA VDDA 0.18}
set gates {VDDA GP VCM GN}
lassign [device_row sg13_lv_pmos [expr {$xarray + 22}] $y0 5 $units {SP OUTN VDDA OUTP SN} $gates {}] y1 y2 x2 rails
guard_span sg13_lv_pmos [expr {$xarray + 18}] [expr {$y0 - 2.5}] [expr {$x2 + 2}] [expr {[dict get $rails VDDA] + 1.4}] [dict get $rails VDDA]
set gaterails $rails
set xpair1 [expr {$xarray + 22}]
set xpair2 $x2
set ytop [expr {$y2 + 1.5}]

# SMALL DEVICES
# Left of the capacitors, the power-down and decode devices of both types. G1, G0 and PD reach only gates in
# this block, over long Metal3 rails and Metal4 trunks, so each row starts with a tie on each of them.
set y0 [expr {$ytop + 8}]
set nsmall {
    {XTIEG1 tie G1} {XTIEG0 tie G0} {XTIEPD tie PD} {XM9 1 G1B G1 VSSA} {XM11 1 G0B G0 VSSA} {XM19 1 PDB PD VSSA} {XM21 2 IB PD VSSA}
    {XM25 2 BG PD VSSA} {XM26 10 VR PDB VSSA}
}
set controls {G1 G0 PD PDB}
lassign [small_span sg13_lv_nmos [expr {$left + 2}] $y0 $nsmall {VR G1B G0B PDB IB BG VSSA} $controls] y1 y2 x2
guard_span sg13_lv_nmos [expr {$left - 2}] [expr {$y1 - 1.5}] [expr {$x2 + 2}] [expr {$y2 + 1.5}] [expr {$y2 - 0.4}]
ties sg13_lv_nmos $y0 $nsmall $controls

# XM26 carries the VCM current. Its source strip is widened on Metal2 and covered by a Metal3 plate over the
# whole finger, on which a VSSA strap over the row lands.
set xs [expr {$left + 2 + 3.0 * [lsearch -index 0 $nsmall XM26] + 0.66}]
set ys1 [expr {$y0 + 0.4}]
set ys2 [expr {$y0 + 10.34}]
rect metal2 [expr {$xs - 0.1}] $ys1 [expr {$xs + 1.3}] $ys2
cuts via2 [expr {$xs - 0.1}] $ys1 [expr {$xs + 1.3}] $ys2
rect metal3 [expr {$xs - 0.1}] $ys1 [expr {$xs + 3.2}] $ys2
lappend landings [list VSSA [expr {$xs - 0.1}] $ys1 [expr {$xs + 3.2}] $ys2]
lappend pending [list VSSA [expr {$xs + 0.5}] [expr {$y1 - 1.5}] [expr {$xs + 3.2}] [expr {$y2 + 1.5}]]

# VCM LOAD
# XR10 stands right of the row, its head on the VR rail next to the drain of XM26 and its foot on the VCM gate
# rail, so that the VCM current flows in none of the bias wiring that the pair gates see. Each head takes a
# Metal1 extension with a via1 array and a Metal2 plate to its rail, and the drain of XM26 a plate to VR.
set above [expr {$y2 - 0.4 - 1.6 * 6}]
set xd [expr {$xs - 0.51}]
rect metal2 [expr {$xd - 1.1}] $ys1 [expr {$xd + 0.1}] [expr {$above + 0.4}]
cuts via2 [expr {$xd - 1.1}] [expr {$above - 0.4}] [expr {$xd + 0.1}] [expr {$above + 0.4}]
set box [put XR10 rppd [expr {$x2 + 5}] $y0 w 1 l 7.5 guard 0 bar 0]
set xr [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
set yhead [expr {[lindex $box 3] - 0.19}]
set yfoot [expr {$y0 + 0.19}]
rect metal1 [expr {$xr - 0.43}] [expr {$yhead - 0.3}] [expr {$xr + 0.43}] [expr {$yhead + 1.5}]
cuts via1 [expr {$xr - 0.43}] [expr {$yhead + 0.2}] [expr {$xr + 0.43}] [expr {$yhead + 1.5}]
rect metal2 [expr {$xr - 0.43}] [expr {$yhead - 0.3}] [expr {$xr + 0.43}] [expr {$above + 0.4}]
cuts via2 [expr {$xr - 0.43}] [expr {$above - 0.4}] [expr {$xr + 0.43}] [expr {$above + 0.4}]
rect metal3 $x2 [expr {$above - 0.4}] [expr {$xr + 0.43}] [expr {$above + 0.4}]
set yvcm [dict get $gaterails VCM]
rect metal1 [expr {$xr - 0.43}] [expr {$yfoot - 1.5}] [expr {$xr + 0.43}] [expr {$yfoot + 0.3}]
cuts via1 [expr {$xr - 0.43}] [expr {$yfoot - 1.5}] [expr {$xr + 0.43}] [expr {$yfoot - 0.2}]
rect metal2 [expr {$xr - 0.43}] [expr {$yvcm - 0.4}] [expr {$xr + 0.43}] [expr {$yfoot + 0.3}]
cuts via2 [expr {$xr - 0.43}] [expr {$yvcm - 0.4}] [expr {$xr + 0.43}] [expr {$yvcm + 0.4}]

set y0 [expr {$y2 + 13}]
set psmall {
    {XM10 2 G1B G1 VDDA} {XM12 2 G0B G0 VDDA} {XM20 2 PDB PD VDDA} {XM22 2 PB PDB VDDA} {XM27 1 VCM PDB VDDA}
}
lassign [small_span sg13_lv_pmos [expr {$left + 2}] $y0 $psmall {G1B G0B PDB PB VCM VDDA} $controls] y1 y2 x2
guard_span sg13_lv_pmos [expr {$left - 2}] [expr {$y1 - 1.5}] [expr {$x2 + 2}] [expr {$y2 + 1.5}] [expr {$y2 - 0.4}]
ties sg13_lv_pmos $y0 $psmall $controls
lappend pending [list VDDA [expr {$x2 - 3}] [expr {$y1 - 1.5}] [expr {$x2 - 0.3}] [expr {$y2 + 1.5}]]
set ysmall [expr {$y2 + 1.5}]

# GATE RESISTORS AND COUPLING CAPACITORS
# Each 120 kohm gate resistor is four straight rppd segments, with both ends on the gate rails below, one on
# each side of the capacitor columns. The input rails run above the small devices, with VDDA between them.
set y0 [expr {$ytop + 3}]
set yinput [expr {max($y0 + 65, $ysmall + 3)}]
set inputs [list INP $yinput VDDA [expr {$yinput + 1.6}] INN [expr {$yinput + 3.2}]]
lassign [resistors [expr {$xarray + 12}] $y0 {{rgp rppd 0.5 58.3 4 GP VCM}}] x ends
set x [mim_columns [expr {$x + 3}] $y0 28.98 2 {{INP GP} {INN GN} {INN GN} {INP GP}} $gaterails $inputs]
lassign [resistors [expr {$x + 1}] $y0 {{rgn rppd 0.5 58.3 4 GN VCM}}] xend more
foreach item [concat $ends $more] {
    lassign $item net xe ye
    stub $xe $ye [dict get $gaterails $net]
}
foreach net {GP VCM GN} {
    rail $net [dict get $gaterails $net] [expr {$xend + 1}]
}
foreach {net y} $inputs {
    rail $net $y [expr {$x - 15}] [expr {$net eq "VDDA" ? 0.8 : 1.2}]
}

# OUTPUT AND SOURCE RUNS
# Metal4 runs over the stacked rows take SP and SN from the tails through the switches to the pair, and OUTP
# and OUTN from the pair down through the bleed rows to the widened output rails under the NMOS array, on
# which the loads land.
set ranges [list SP [list [expr {$ypmos - 1}] [expr {[dict get $gaterails SP] + 0.45}]] \
    SN [list [expr {$ypmos - 1}] [expr {[dict get $gaterails SN] + 0.45}]] \
    OUTP [list [expr {$ybase - 1.3}] [expr {[dict get $gaterails OUTP] + 0.45}]] \
    OUTN [list [expr {$ybase - 1.3}] [expr {[dict get $gaterails OUTN] + 0.45}]]]
runs $xpair1 $xpair2 1.6 {SP OUTP SN OUTN} $ranges

# Straps last, once every rail they may land on is drawn.
foreach item $pending {
    strap {*}$item
}

# TRUNKS AND LABELS
# A trunk spans its own rails. Ports reach on to the nearer edge of the block and are labelled there. The
# supply trunks only join the rails that carry no current (rings, dummies, decode), and the straps are the
# supply pins.
foreach net $nets {
    set low [tcl::mathfunc::min {*}$span($net)]
    set high [tcl::mathfunc::max {*}$span($net)]
    set y1 [expr {$low - 1}]
    set y2 [expr {$high + 1}]
    if {$net in $ports} {
        if {$top - $high < $low - $bottom} {
            set y2 $top
            set y1 [expr {min($y1, $top - 2)}]
            set ylabel [expr {$top - 2}]
        } else {
            set y1 $bottom
            set y2 [expr {max($y2, $bottom + 2)}]
            set ylabel $bottom
        }
    } else {
        set ylabel $y1
    }
    rect metal4 [expr {$trunk($net) - 0.6}] $y1 [expr {$trunk($net) + 0.6}] $y2
    if {$net ni $supplies} {
        box values [um [expr {$trunk($net) - 0.6}]] [um $ylabel] [um [expr {$trunk($net) + 0.6}]] [um [expr {$ylabel + 2}]]
        label $net c metal4
    }
}
foreach net $ports {
    findlabel $net
    port make
}
foreach net $supplies {
    foreach item $straps {
        lassign $item name x1 y1 x2 y2
        if {$name eq $net} {
            box values [um $x1] [um $y1] [um $x2] [um [expr {$y1 + 2}]]
            label $net c metal4
            port make
        }
    }
}

select top cell
gds write blorx_vga
quit -noprompt
