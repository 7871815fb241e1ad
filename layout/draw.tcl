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
