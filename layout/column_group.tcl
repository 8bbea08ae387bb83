# ------------------------------------------------------------------
# column_group.tcl    drawn column group: four columns and one sense amp
# ------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]
namespace import draw::*

set gds_out build/layout/column_group.gds
load column_group
box 0um 0um 0um 0um

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
# The top edge is y = 0 and rows are stacked downwards. Bitlines run
# in metal2, buses and control lines in metal3.

set width       13.2
set column      3.3
set track       0.7
set m3_width    0.34

# ------------------------------------------------------------------
# Precharge
# ------------------------------------------------------------------

set pre_w       0.84
set pre_eq_w    0.42
set pre_l       0.15

set pre_y       -1.2
for {set i 0} {$i < 4} {incr i} {
    set x0 [expr {$i * $column}]
    device pre${i}_l  pfet_01v8 [expr {$x0 + 0.55}] $pre_y $pre_w $pre_l
    device pre${i}_eq pfet_01v8 [expr {$x0 + 1.65}] [expr {$pre_y + ($pre_w - $pre_eq_w) / 2}] $pre_eq_w $pre_l
    device pre${i}_r  pfet_01v8 [expr {$x0 + 2.75}] $pre_y $pre_w $pre_l
}
set preb_y [gate_y pre0_l 1]
set jumper_y [param pre0_eq y]
hwire metal1 $preb_y 0 $width 0.26
for {set i 0} {$i < 4} {incr i} {
    foreach side {l eq r} { gate_tap pre${i}_$side 0 1 }
    hwire metal1 $jumper_y [right pre${i}_l] [left pre${i}_eq]
    hwire metal1 $jumper_y [right pre${i}_eq] [left pre${i}_r]
}

# nwell tap and VDD rail under the precharge
set vdd_top_y [expr {[gate_y pre0_l -1] - 0.165 - 0.2 - 0.205}]
tap n 0.2 [expr {$width - 0.2}] $vdd_top_y
for {set i 0} {$i < 4} {incr i} {
    extend pre${i}_l 0 $vdd_top_y
    extend pre${i}_r 1 $vdd_top_y
}

# ------------------------------------------------------------------
# Column mux
# ------------------------------------------------------------------

set mux_n_w     0.84
set mux_p_w     2.0
set mux_l       0.15

set mux_p_y [expr {$vdd_top_y - 0.6 - 0.32 - $mux_p_w / 2}]
set mux_n_y [expr {$mux_p_y - $mux_p_w / 2 - 0.32 - 0.63 - 0.275 - $mux_n_w / 2}]
for {set i 0} {$i < 4} {incr i} {
    set x0 [expr {$i * $column}]
    device mux${i}_pl pfet_01v8 [expr {$x0 + 0.88}] $mux_p_y $mux_p_w $mux_l
    device mux${i}_pr pfet_01v8 [expr {$x0 + 2.42}] $mux_p_y $mux_p_w $mux_l
    device mux${i}_nl nfet_01v8 [expr {$x0 + 0.88}] $mux_n_y $mux_n_w $mux_l
    device mux${i}_nr nfet_01v8 [expr {$x0 + 2.42}] $mux_n_y $mux_n_w $mux_l
}
set nwell_bottom [expr {$mux_p_y - $mux_p_w / 2 - 0.5}]
rect nwell 0 -0.1 $width $nwell_bottom

# select bars, with a metal2 stub at the column centre
set selb_y [gate_y mux0_pl 1]
set sel_y  [gate_y mux0_nl -1]
for {set i 0} {$i < 4} {incr i} {
    foreach part {pl pr} { gate_tap mux${i}_$part 0 1 }
    foreach part {nl nr} { gate_tap mux${i}_$part 0 -1 }
    hwire metal1 $selb_y [gate mux${i}_pl 0] [gate mux${i}_pr 0] 0.23
    hwire metal1 $sel_y  [gate mux${i}_nl 0] [gate mux${i}_nr 0] 0.23
}

# bitline and data-line pads joined pfet to nfet
for {set i 0} {$i < 4} {incr i} {
    foreach part {l r} {
        foreach k {0 1} {
            vwire metal1 [stripe mux${i}_p$part $k] [edge_y mux${i}_p$part -1] [edge_y mux${i}_n$part 1] 0.23
        }
    }
}

# substrate tap and VSS rail under the mux
set vss_mux_y [expr {$sel_y - 0.165 - 0.2 - 0.205}]
tap p 0.2 [expr {$width - 0.2}] $vss_mux_y

# ------------------------------------------------------------------
# Select lines and data-line bus
# ------------------------------------------------------------------

for {set i 0} {$i < 4} {incr i} {
    set selb_track($i) [expr {$selb_y - 0.55 - $i * $track}]
    set sel_track($i)  [expr {$sel_y - 0.55 - $i * $track}]
    hwire metal3 $selb_track($i) 0 $width $m3_width
    hwire metal3 $sel_track($i) 0 $width $m3_width
}
set bus_top    [expr {$sel_track(3) - $track}]
set dl_y       [expr {$bus_top - $track}]
set dlb_y      [expr {$dl_y - $track}]
set bus_bottom [expr {$dlb_y - $track}]
foreach y [list $bus_top $dl_y $dlb_y $bus_bottom] {
    hwire metal3 $y 0 $width $m3_width
}

for {set i 0} {$i < 4} {incr i} {
    set x0 [expr {$i * $column}]
    set middle [expr {$x0 + 1.65}]
    via1 $middle $selb_y h
    vwire metal2 $middle $selb_y $selb_track($i)
    via2 $middle $selb_track($i)
    via1 $middle $sel_y h
    vwire metal2 $middle $sel_y $sel_track($i)
    via2 $middle $sel_track($i)

    # bitlines in from the top edge
    set bl  [right pre${i}_l]
    set blb [left pre${i}_r]
    set bl  [expr {$x0 + 1.1}]
    set blb [expr {$x0 + 2.2}]
    vwire metal2 $bl  0 $mux_p_y
    vwire metal2 $blb 0 $mux_p_y
    via1 $bl  $jumper_y h
    via1 $blb $jumper_y h
    via1 $bl  $mux_p_y
    via1 $blb $mux_p_y
    pin BL$i  metal2 $bl  -0.15
    pin BLB$i metal2 $blb -0.15

    # data lines down to the bus
    set dl  [left mux${i}_nl]
    set dlb [right mux${i}_nr]
    via1 $dl  $mux_n_y
    via1 $dlb $mux_n_y
    vwire metal2 $dl  $mux_n_y $dl_y
    vwire metal2 $dlb $mux_n_y $dlb_y
    via2 $dl  $dl_y
    via2 $dlb $dlb_y
}

# ------------------------------------------------------------------
# Data-line precharge and write driver
# ------------------------------------------------------------------

set wd_dip_w    0.84
set wd_din_w    0.42
set wd_px_w     0.42
set wd_n_w      2.0
set wd_l        0.15

set band_p_y [expr {$bus_bottom - 1.3}]
device pdl_l  pfet_01v8 4.8  $band_p_y $pre_w $pre_l
device pdl_eq pfet_01v8 6.6  [expr {$band_p_y + ($pre_w - $pre_eq_w) / 2}] $pre_eq_w $pre_l
device pdl_r  pfet_01v8 8.4  $band_p_y $pre_w $pre_l
device wd_pxl pfet_01v8 3.74 $band_p_y $wd_px_w $wd_l
device wd_pxr pfet_01v8 9.46 $band_p_y $wd_px_w $wd_l
device wd_dip pfet_01v8 12.0 $band_p_y $wd_dip_w $wd_l

set band_vdd_y [expr {[gate_y pdl_l -1] - 0.57}]
set band_n_y [expr {$band_vdd_y - 0.205 - 0.2 - 0.165 - 0.275 - $wd_n_w / 2}]
device wd_nld nfet_01v8 3.75 $band_n_y $wd_n_w $wd_l
device wd_nle nfet_01v8 4.78 $band_n_y $wd_n_w $wd_l
device wd_nre nfet_01v8 8.42 $band_n_y $wd_n_w $wd_l
device wd_nrd nfet_01v8 9.45 $band_n_y $wd_n_w $wd_l
device wd_din nfet_01v8 12.0 $band_n_y $wd_din_w $wd_l
set band_vss_y [expr {[gate_y wd_nle -1] - 0.57}]

rect nwell 0 [expr {[gate_y pdl_l 1] + 0.6}] $width [expr {$band_vdd_y - 0.4}]
tap n 0.2 [expr {$width - 0.2}] $band_vdd_y
tap p 0.2 [expr {$width - 0.2}] $band_vss_y

# supply pads
foreach {name k} {pdl_l 0 pdl_r 1 wd_pxl 0 wd_pxr 1 wd_dip 1} { extend $name $k $band_vdd_y }
foreach {name k} {wd_nld 0 wd_nrd 1 wd_din 1} { extend $name $k $band_vss_y }

# data-line precharge, gate from the PREB line at the top
set dl_x  5.0
set dlb_x 8.2
set band_jumper_y [param pdl_eq y]
foreach side {l eq r} { gate_tap pdl_$side 0 1 }
hwire metal1 [gate_y pdl_l 1] [gate pdl_l 0] [gate pdl_r 0] 0.23
hwire metal1 $band_jumper_y [right pdl_l] [left pdl_eq]
hwire metal1 $band_jumper_y [right pdl_eq] [left pdl_r]
via1 6.6 $preb_y h
vwire metal2 6.6 $preb_y [gate_y pdl_eq 1]
via1 6.6 [gate_y pdl_eq 1] h

# data lines from the bus
foreach {x y0} [list $dl_x $dl_y $dlb_x $dlb_y] {
    via2 $x $y0
    vwire metal2 $x $y0 $band_n_y
    via1 $x $band_jumper_y h
    via1 $x $band_n_y
}

# cross-coupled pfets: drains on the column drops, gates on the bus
vwire metal2 [right wd_pxl] $dl_y $band_p_y
via1 [right wd_pxl] $band_p_y
vwire metal2 [left wd_pxr] $dlb_y $band_p_y
via1 [left wd_pxr] $band_p_y
foreach {name x y0} [list wd_pxl 1.9 $dlb_y wd_pxr 11.3 $dl_y] {
    gate_tap $name 0 1
    hwire metal1 [gate_y $name 1] [gate $name 0] $x 0.23
    via1 $x [gate_y $name 1] h
    vwire metal2 $x [gate_y $name 1] $y0
    via2 $x $y0
}

# stacked pulldowns
hwire metal1 $band_n_y [right wd_nld] [left wd_nle]
hwire metal1 $band_n_y [right wd_nre] [left wd_nrd]

# D, DB and WEN tracks
set d_track   $band_n_y
set db_track  [expr {$band_n_y + $track}]
set wen_track $band_vss_y
foreach name {wd_dip wd_din} {
    gate_tap $name 0 1
    hwire metal1 [gate_y $name 1] [gate $name 0] 12.5 0.23
    via1 12.5 [gate_y $name 1] h
}
vwire metal2 12.5 [gate_y wd_dip 1] $d_track
via2 12.5 $d_track
hwire metal3 $d_track 0 12.5 $m3_width
via1 [left wd_dip] $band_p_y
via1 [left wd_din] $band_n_y
vwire metal2 [left wd_dip] $band_p_y $band_n_y
via2 [left wd_dip] $db_track
foreach {name x track} [list wd_nld 4.2 $db_track wd_nrd 9.0 $d_track] {
    gate_tap $name 0 1
    hwire metal1 [gate_y $name 1] [gate $name 0] $x 0.23
    via1 $x [gate_y $name 1] h
    vwire metal2 $x [gate_y $name 1] $track
    via2 $x $track
}
hwire metal3 $db_track 4.2 [left wd_dip] $m3_width
foreach name {wd_nle wd_nre} { gate_tap $name 0 -1 }
hwire metal1 [gate_y wd_nle -1] [gate wd_nle 0] [gate wd_nre 0] 0.23
via1 6.6 [gate_y wd_nle -1] h
vwire metal2 6.6 [gate_y wd_nle -1] $wen_track
via2 6.6 $wen_track
hwire metal3 $wen_track 0 $width $m3_width

# ------------------------------------------------------------------
# Supply straps and ports
# ------------------------------------------------------------------
# VDD runs down the left edge and VSS down the right edge in metal2,
# tied to every tap rail and to the bus shields.

set vdd_x 0.2
set vss_x [expr {$width - 0.2}]
set vdd_rails [list $vdd_top_y $band_vdd_y]
set vss_rails [list $vss_mux_y $band_vss_y]
set bottom_y [expr {[lindex $vss_rails end] - 0.3}]
vwire metal2 $vdd_x -0.1 $bottom_y 0.3
vwire metal2 $vss_x -0.1 $bottom_y 0.3
foreach y $vdd_rails { via1 $vdd_x $y h }
foreach y $vss_rails { via1 $vss_x $y h }
foreach y [list $bus_top $bus_bottom] { via2 $vss_x $y }

pin PREB metal1 0.1 $preb_y
pin VDD metal2 $vdd_x -0.2
pin VSS metal2 $vss_x -0.2
pin DL metal3 0.2 $dl_y
pin DLB metal3 0.2 $dlb_y
pin D metal3 0.2 $d_track
pin WEN metal3 0.2 $wen_track
for {set i 0} {$i < 4} {incr i} {
    pin SEL$i metal3 0.2 $sel_track($i)
    pin SELB$i metal3 0.2 $selb_track($i)
}

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

file mkdir [file dirname $gds_out]
gds write $gds_out
