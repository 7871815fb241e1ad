drc off
load blorx_iso -silent
box values 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

# DEVICES
# One row, the differential short in the middle and the two bias switches mirrored about it. Each device
# takes its strips to Metal3 buses that cross the row: the even strips to the first net and the odd ones
# to the second. The generator's gate straps, top and bottom, are joined along the row on Metal2.
set buses {VB 0.8 AP 1.4 AN 2.0}
set pitch 0.51
set devices {
    {XMP 2 2 VB AP} {XMD 2 10 AP AN} {XMN 2 2 VB AN}
}
set x 0.0
foreach device $devices {
    lassign $device name width fingers even odd
    set box [put $name sg13_lv_nmos $x 0 w $width l 0.13 nf $fingers guard 0 conn_gates 1]
    for {set k 0} {$k <= $fingers} {incr k} {
        set net [expr {$k % 2 == 0 ? $even : $odd}]
        via via2 [expr {$x + 0.15 + $k * $pitch}] [dict get $buses $net] 0.2 0.3
    }
    set top [expr {[lindex $box 3] - 0.15}]
    set right [lindex $box 2]
    set x [expr {$right + 1.0}]
}

# GATES
foreach y [list 0.15 $top] {
    rect metal2 -2.5 [expr {$y - 0.1}] [expr {$right - 0.15}] [expr {$y + 0.1}]
}
rect metal2 -2.5 0.05 -2.1 [expr {$top + 0.1}]

# ANTENNA TIE
# ENA reaches only gates here. A device with gate, source and drain on ENA stands left of the ring, joined to
# the gate straps on Metal2.
lassign [shorted_device sg13_lv_nmos XTIEENA -4.6 1.2 1 1] joint
rect metal2 [expr {$joint - 0.1}] 0.35 -2.1 0.85
set edge -5.4

# BUSES
foreach {net y} $buses {
    rect metal3 $edge [expr {$y - 0.15}] [expr {$right + 0.2}] [expr {$y + 0.15}]
}

# GUARD RING
set ring [list -1.8 -1.3 [expr {$right + 1.3}] [expr {$top + 1.5}]]
ring psc {*}$ring

# SUPPLY STRAPS
# VSSA carries no current here. A Metal4 strap over each bias switch, mirrored about XMD, is the pin on which
# the level above lands. It drops to the lower side of the ring only, below VB and away from AN.
set straps {}
set y [expr {[lindex $ring 1] + 0.5}]
foreach x [list 0.66 [expr {$right - 0.66}]] {
    rect metal4 [expr {$x - 0.6}] [lindex $ring 1] [expr {$x + 0.6}] [lindex $ring 3]
    via {metal2 metal3} $x $y 1.2 1.0
    via {via1 via2 via3} $x $y 1.1 0.9
    lappend straps [expr {$x - 0.6}]
}

# PINS
foreach {net y} $buses {
    box values [um $edge] [um [expr {$y - 0.15}]] [um [expr {$edge + 0.5}]] [um [expr {$y + 0.15}]]
    label $net c metal3
}
box values [um -2.5] [um 0.05] [um -2.1] [um 0.25]
label ENA c metal2
foreach net {AP AN VB ENA} {
    findlabel $net
    port make
}
foreach x $straps {
    box values [um $x] [um [lindex $ring 1]] [um [expr {$x + 1.2}]] [um [expr {[lindex $ring 1] + 1}]]
    label VSSA c metal4
    port make
}

select top cell
gds write blorx_iso
quit -noprompt
