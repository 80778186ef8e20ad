# teaflash layout helpers

# open a cell for drawing, and return to it after each probe
set edit_cell ""
proc edit {name} {
    global edit_cell
    set edit_cell $name
    load $name
}

proc s {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [s $x1]um [s $y1]um [s $x2]um [s $y2]um
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.23}] [expr {$x + 0.14}] [expr {$y + 0.23}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [s [expr {min($x1, $x2)}]]um [s [expr {min($y1, $y2)}]]um [s [expr {max($x1, $x2)}]]um [s [expr {max($y1, $y2)}]]um
    label $name c $layer
    port make
}

# Place each kit device with its origin at (x, y). The generator puts the lower-left corner of the
# cell's box at the cursor, so the box of every new parameter set is read once from a probe copy.
array set cellbox {}
set count 0
proc place {gen params x y} {
    global cellbox count edit_cell
    set key "$gen $params"
    if {![info exists cellbox($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$gen probe {*}$params
        set def [instance list celldef probe]
        load $def
        select top cell
        set cellbox($key) [box values]
        load $edit_cell
        select cell probe
        delete
    }
    lassign $cellbox($key) llx lly
    set px [s [expr {$x + $llx / 200.0}]]
    set py [s [expr {$y + $lly / 200.0}]]
    box ${px}um ${py}um ${px}um ${py}um
    incr count
    magic::gencell sky130::$gen d$count {*}$params
}

# source and drain strip i of a device centred at x
proc strip {x l nf i} {
    return [expr {$x + ($i - $nf / 2.0) * ($l + 0.29)}]
}

# Draw a transistor whose body ends at y_top, with one metal1 bar joining its gate contacts.
proc mos {gen w l nf x y_top} {
    place $gen [list w $w l $l nf $nf guard 0 topc 1 botc 0] $x [expr {$y_top - $w / 2.0}]
    set g [expr {($nf - 1) / 2.0 * ($l + 0.29)}]
    set h [expr {max($l / 2.0, 0.18)}]
    rect metal1 [expr {$x - $g - $h}] [expr {$y_top + 0.205}] [expr {$x + $g + $h}] [expr {$y_top + 0.39}]
}

# run the gate bar up to a track and drop a via on it
proc gate {x y_top y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y_top + 0.205}] [expr {$x + 0.13}] $y
    via1 $x $y
}

# tie every terminal of a dummy together and down to the tap below it
proc dummy {gen w l nf x y_top y_tap} {
    mos $gen $w $l $nf $x $y_top
    set x0 [strip $x $l $nf 0]
    set x1 [strip $x $l $nf $nf]
    rect metal1 [expr {$x0 - 0.115}] [expr {$y_top - 0.3}] [expr {$x1 + 0.115}] [expr {$y_top + 0.39}]
    down $x0 [expr {$y_top - $w}] $y_tap
}

# extend a source strip down to a tap strip
proc down {x y_bottom y_tap} {
    rect metal1 [expr {$x - 0.115}] $y_tap [expr {$x + 0.115}] [expr {$y_bottom + 0.2}]
}

proc tap {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
    rect li [expr {$x1 + 0.05}] [expr {$y - 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.15}]
    rect mcon [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y - 0.18}] [expr {$x2 - 0.05}] [expr {$y + 0.18}]
    hwire metal2 $y [expr {$x1 + 0.2}] [expr {$x2 - 0.2}]
    for {set x [expr {$x1 + 0.6}]} {$x < $x2 - 0.4} {set x [expr {$x + 2.8}]} {
        via1 $x $y
    }
}

proc ptap {x1 x2 y} { tap psd psc $x1 $x2 $y }

proc ntap {x1 x2 y} { tap nsd nsc $x1 $x2 $y }
