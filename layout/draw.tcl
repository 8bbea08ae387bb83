# ------------------------------------------------------------------
# draw.tcl    device placement and wiring procedures for Magic
# ------------------------------------------------------------------
# Every coordinate is in microns. Devices are placed by their channel
# centre, and pad positions are computed from the generator's rules.

namespace eval draw {
    variable devices [dict create]
    variable parent
    namespace export rect jog hwire vwire mcon via1 via2 device param stripe \
        gate gate_y edge_y left right extend gate_tap gate_bar tap pin
}

proc draw::um {value} {
    return [format %.3fum $value]
}

proc draw::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc draw::hwire {layer y x1 x2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc draw::vwire {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Manhattan path through the points, with square ends so that corners
# are filled
proc draw::jog {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} { break }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# ------------------------------------------------------------------
# Contacts
# ------------------------------------------------------------------
# The metal around a cut is stretched along dir (h or v) to meet the
# one-direction enclosure rules.

proc draw::pad {layer x y half along dir} {
    if {$dir eq "h"} {
        rect $layer [expr {$x - $along}] [expr {$y - $half}] [expr {$x + $along}] [expr {$y + $half}]
    } else {
        rect $layer [expr {$x - $half}] [expr {$y - $along}] [expr {$x + $half}] [expr {$y + $along}]
    }
}

proc draw::mcon {x y {dir v}} {
    pad li     $x $y 0.085 0.085 $dir
    pad metal1 $x $y 0.115 0.145 $dir
    pad mcon   $x $y 0.085 0.085 $dir
}

proc draw::via1 {x y {dir v}} {
    pad metal1 $x $y 0.13  0.16  $dir
    pad metal2 $x $y 0.13  0.16  $dir
    pad via1   $x $y 0.13  0.13  $dir
}

proc draw::via2 {x y {dir v}} {
    pad metal2 $x $y 0.14  0.185 $dir
    pad metal3 $x $y 0.165 0.165 $dir
    pad via2   $x $y 0.14  0.14  $dir
}

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------
# Gate contacts are drawn in li only (viagate 0), and wiring adds mcon
# where a gate is used. A device gets a gate contact at the top, the
# bottom or both, since an unused contact only adds load to its gate.

# The generator centres its cell on the bounding box, not the channel,
# so a device with one gate contact is placed by the centre of its
# diffusion, measured in the generated cell.
proc draw::channel_offset {master} {
    variable parent
    load $master
    select top cell
    box {*}[box values]
    select area ndiff,pdiff
    lassign [select bbox] x1 y1 x2 y2
    select clear
    load $parent
    box 0um 0um 1um 1um
    set scale [lindex [box values] 2]
    return [list [expr {($x1 + $x2) / 2.0 / $scale}] [expr {($y1 + $y2) / 2.0 / $scale}]]
}

# Below a length of 0.26 um the generator staggers the gate contacts
# of a multi-finger device and widens its pitch, which the pad
# positions here do not follow, so such devices are refused.
proc draw::device {name type x y w l {nf 1} {contacts both}} {
    variable devices
    if {$nf > 1 && $l < 0.26} {
        error "$name: a multi-finger device needs a length of at least 0.26 um"
    }
    box 0um 0um 0um 0um
    set params [sky130::sky130_fd_pr__${type}_defaults]
    set topc [expr {$contacts in {both top}}]
    set botc [expr {$contacts in {both bottom}}]
    foreach {key value} [list w $w l $l nf $nf guard 0 topc $topc botc $botc viagate 0] {
        dict set params $key $value
    }
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    set master [instance list celldef $name]
    select cell $name
    delete
    lassign [channel_offset $master] dx dy
    box [um [expr {$x - $dx}]] [um [expr {$y - $dy}]] [um [expr {$x - $dx}]] [um [expr {$y - $dy}]]
    getcell $master child 0 0
    identify $name
    select clear
    dict set devices $name [dict create type $type x $x y $y w $w l $l nf $nf]
}

proc draw::param {name key} {
    variable devices
    return [dict get $devices $name $key]
}

# finger pitch and width of the whole diffusion
proc draw::pitch {name} {
    return [expr {[param $name l] + 0.29}]
}

proc draw::span {name} {
    set l [param $name l]
    return [expr {([param $name nf] - 1) * ($l + 0.29) + $l + 0.58}]
}

# x of source or drain stripe k, counted from the left
proc draw::stripe {name k} {
    return [expr {[param $name x] - [span $name] / 2.0 + 0.145 + $k * [pitch $name]}]
}

# x of gate k, counted from the left
proc draw::gate {name k} {
    set l [param $name l]
    return [expr {[param $name x] - [span $name] / 2.0 + $l / 2.0 + 0.29 + $k * [pitch $name]}]
}

# y of the gate contact above (side 1) or below (side -1)
proc draw::gate_y {name side} {
    set reach [expr {[param $name type] eq "pfet_01v8" ? 0.32 : 0.275}]
    return [expr {[param $name y] + $side * ([param $name w] / 2.0 + $reach)}]
}

# y of the diffusion edge above (1) or below (-1)
proc draw::edge_y {name side} {
    return [expr {[param $name y] + $side * [param $name w] / 2.0}]
}

# one-finger shorthands: left and right pads
proc draw::left {name} { return [stripe $name 0] }
proc draw::right {name} { return [stripe $name [param $name nf]] }

# ------------------------------------------------------------------
# Connections to device pads
# ------------------------------------------------------------------

# metal1 from a source or drain stripe out to y
proc draw::extend {name k y} {
    set x [stripe $name $k]
    set side [expr {$y > [param $name y] ? 1 : -1}]
    vwire metal1 $x [edge_y $name $side] $y 0.23
}

# mcon on a gate contact
proc draw::gate_tap {name k side} {
    mcon [gate $name $k] [gate_y $name $side] h
}

# li bar joining the gate contacts of fingers first to last
proc draw::gate_bar {name first last side} {
    set yg [gate_y $name $side]
    hwire li $yg [gate $name $first] [gate $name $last] 0.17
}

# ------------------------------------------------------------------
# Wells, taps and labels
# ------------------------------------------------------------------

# tap strip of psd (type p, substrate) or nsd (type n, n-well) with
# its metal1 rail of the given width
proc draw::tap {kind x1 x2 y {rail 0.34}} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - $rail / 2.0}] $x2 [expr {$y + $rail / 2.0}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
}

proc draw::pin {text layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::label $text c $layer
}
