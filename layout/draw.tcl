# DRAWING HELPERS, SOURCED BY EVERY BLOCK SCRIPT
proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layers x y width height} {
    foreach layer $layers {
        rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    }
}

# Places a generator cell with its lower left corner at x y and returns its box.
proc put {name generator x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$generator $name {*}$args
    select clear
    return [box values]
}

# A tap ring 1 um wide on the box x1 y1 x2 y2, with its contacts along the middle.
proc ring {type x1 y1 x2 y2} {
    set diffusion [expr {$type eq "nsc" ? "nsd" : "psd"}]
    foreach {layer inset} [list $diffusion 0 metal1 0 $type 0.25] {
        set a [expr {$x1 + $inset}]
        set b [expr {$y1 + $inset}]
        set c [expr {$x2 - $inset}]
        set d [expr {$y2 - $inset}]
        set w [expr {1 - 2 * $inset}]
        rect $layer $a $b $c [expr {$b + $w}]
        rect $layer $a [expr {$d - $w}] $c $d
        rect $layer $a $b [expr {$a + $w}] $d
        rect $layer [expr {$c - $w}] $b $c $d
    }
}

# Metal2 from a device terminal to a rail, with its via.
proc stub {x y1 y2} {
    rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    via via2 $x $y2 0.2 0.6
}

# One-finger devices {name width drain gate source} in a row at a 3 um pitch from x, each with its gate contact
# at the bottom only. Source and drain rise to the rails of upper and the gate falls to the rails of lower, 1.6 um
# apart, drawn by the calling script's own rail proc. The generator's Metal2 on a narrow device's gate contact
# comes too close to its drain strips, so the gate is taken down on Metal1 and changes layer below the device.
# An entry {name tie net} places a 1 um device with its gate, source and drain all on net, whose diffusion
# protects the gates on the rail of net below the row from Metal3 up. Its junctions are those of any
# transistor, where the kit's antenna diode model stalls the transient on a fast edge.
# Returns the right end of the rails and the first rail above and below the row.
proc small_devices {type x y0 devices upper lower} {
    set margin [expr {$type eq "sg13_lv_pmos" ? 0.31 : 0.0}]
    set height 0
    set placed {}
    set ties {}
    foreach device $devices {
        if {[lindex $device 1] eq "tie"} {
            lassign $device name kind net
            lappend ties [list [lindex [shorted_device $type $name $x $y0 1 1] 0] $net]
            set x [expr {$x + 3.0}]
            continue
        }
        lassign $device name width drain gate source
        set box [put $name $type $x $y0 w $width l 0.13 nf 1 guard 0 topc 0 viagate 0]
        set height [expr {max($height, [lindex $box 3] - $y0)}]
        lappend placed [list $x [expr {[lindex $box 2] - [lindex $box 0]}] $drain $gate $source]
        set x [expr {$x + 3.0}]
    }
    set x2 [expr {$x - 1.0}]
    set above [expr {$y0 + $height + 1.5}]
    set below [expr {$y0 - 1.5}]
    foreach tie $ties {
        lassign $tie xc net
        stub $xc [expr {$y0 - 0.6}] [expr {$below - 1.6 * [lsearch $lower $net]}]
    }
    foreach item $placed {
        lassign $item x width drain gate source
        stub [expr {$x + $margin + 0.15}] [expr {$y0 + 0.62}] [expr {$above + 1.6 * [lsearch $upper $drain]}]
        stub [expr {$x + $margin + 0.66}] [expr {$y0 + 0.62}] [expr {$above + 1.6 * [lsearch $upper $source]}]
        set xc [expr {$x + $width / 2.0}]
        rect metal1 [expr {$xc - 0.13}] [expr {$y0 - 0.9}] [expr {$xc + 0.13}] [expr {$y0 + 0.2}]
        via via1 $xc [expr {$y0 - 0.6}] 0.26 0.5
        stub $xc [expr {$y0 - 0.6}] [expr {$below - 1.6 * [lsearch $lower $gate]}]
    }
    for {set k 0} {$k < [llength $upper]} {incr k} {
        rail [lindex $upper $k] [expr {$above + 1.6 * $k}] $x2
    }
    for {set k 0} {$k < [llength $lower]} {incr k} {
        rail [lindex $lower $k] [expr {$below - 1.6 * $k}] $x2
    }
    return [list $x2 $above $below]
}

# A one-finger device at x y0 with its gate contact at the bottom, joined to its drain (the right strip) and,
# if source is set, to its source as well, on Metal2 below the device. Returns the x of that joint, on the
# 0.01 um grid so that a stub from it keeps its width, and the right end of the device.
proc shorted_device {type name x y0 width source} {
    set margin [expr {$type eq "sg13_lv_pmos" ? 0.31 : 0.0}]
    set box [put $name $type $x $y0 w $width l 0.13 nf 1 guard 0 topc 0 viagate 0]
    set xc [expr {($x + [lindex $box 2]) / 2.0}]
    set xs [expr {$x + $margin + 0.15}]
    set xd [expr {$xs + 0.51}]
    rect metal1 [expr {$xc - 0.13}] [expr {$y0 - 0.9}] [expr {$xc + 0.13}] [expr {$y0 + 0.2}]
    via via1 $xc [expr {$y0 - 0.6}] 0.26 0.5
    rect metal2 [expr {$xd - 0.1}] [expr {$y0 - 0.85}] [expr {$xd + 0.1}] [expr {$y0 + 0.62}]
    set joint [expr {$source ? $xs : $xc}]
    if {$source} {
        rect metal2 [expr {$xs - 0.1}] [expr {$y0 - 0.85}] [expr {$xs + 0.1}] [expr {$y0 + 0.62}]
    }
    rect metal2 [expr {$joint - 0.1}] [expr {$y0 - 0.85}] [expr {$xd + 0.1}] [expr {$y0 - 0.35}]
    return [list [expr {round(($xc + $xd) * 50.0) / 100.0}] [lindex $box 2]]
}

# A tap ring on the box x1 y1 x2 y2, in an n-well for PMOS, tied to the supply rail at tierail on its left side.
proc guard {type x1 y1 x2 y2 tierail} {
    if {$type eq "sg13_lv_pmos"} {
        rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
        ring nsc $x1 $y1 $x2 $y2
    } else {
        ring psc $x1 $y1 $x2 $y2
    }
    rect metal1 $x1 [expr {$tierail - 0.4}] [expr {$x1 + 1}] [expr {$tierail + 0.4}]
    via {via1 via2} [expr {$x1 + 0.5}] $tierail 0.6 0.6
}

# A column of MIM units of one size at x, y0. The bottom plates (Metal5) abut along the column and drop to the
# rail at ybottom, and TopMetal1 over the whole column joins the top plates up to the rail at yupper. Returns
# the right end of the column.
proc mim_column {name x y0 size rows ybottom yupper via} {
    set cell [expr {$size + 1.2}]
    for {set row 0} {$row < $rows} {incr row} {
        put ${name}_$row cap_cmim $x [expr {$y0 + $cell * $row}] w $size l $size
    }
    set xc [expr {$x + $cell / 2.0}]
    rect metal5 [expr {$xc - 2}] [expr {$ybottom - 0.6}] [expr {$xc + 2}] $y0
    via {via3 via4} $xc $ybottom 1.0 $via
    rect metal6 [expr {$x + 0.8}] [expr {$y0 + 0.8}] [expr {$x + $cell - 0.8}] [expr {$y0 + $cell * $rows - 0.8}]
    rect metal6 [expr {$xc - 3}] [expr {$y0 + 2}] [expr {$xc + 3}] [expr {$yupper + 2}]
    rect metal5 [expr {$xc - 1.5}] [expr {$yupper - 1.5}] [expr {$xc + 1.5}] [expr {$yupper + 1.5}]
    via {via3 via4} $xc $yupper 1.0 $via
    via via5 $xc $yupper 2.0 2.0
    return [expr {$x + $cell}]
}

# A row of small devices from left + 2 on y0, in a guard ring from left - 4 tied to the rail of upper named tie.
# Returns the top of the ring.
proc small_row {type left y0 devices upper lower tie} {
    lassign [small_devices $type [expr {$left + 2}] $y0 $devices $upper $lower] x2 above below
    set ry1 [expr {$below - 1.6 * [llength $lower] - 1}]
    set ry2 [expr {$above + 1.6 * [llength $upper] + 0.2}]
    guard $type [expr {$left - 4}] $ry1 [expr {$x2 + 2}] $ry2 [expr {$above + 1.6 * [lsearch $upper $tie]}]
    return $ry2
}

# A vertical Metal4 supply strap of net at xs from y1 to y2, labelled at its foot. Returns the label's box.
proc supply_strap {net xs width y1 y2} {
    rect metal4 [expr {$xs - $width / 2.0}] $y1 [expr {$xs + $width / 2.0}] $y2
    box values [um [expr {$xs - $width / 2.0}]] [um $y1] [um [expr {$xs + $width / 2.0}]] [um [expr {$y1 + 2}]]
    label $net c metal4
    return [box values]
}

# Each net made a port: at every strap label listed for it in the array named by pinsname, else at its label.
proc ports {nets pinsname} {
    upvar $pinsname pins
    foreach net $nets {
        if {[info exists pins($net)]} {
            foreach pin $pins($net) {
                box values {*}$pin
                port make
            }
        } else {
            findlabel $net
            port make
        }
    }
}
