# ------------------------------------------------------------------
# column_group.tcl    drawn column group: four columns and one sense amp
# ------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]
namespace import draw::*

set gds_out build/layout/column_group.gds
load column_group
set draw::parent column_group
box 0um 0um 0um 0um

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
# Rows are stacked down from y = 0 at the top edge, and the finished
# cell is moved up to sit on the origin. Bitlines run in metal2, buses
# and control lines in metal3.

set width       13.2
set column      3.3
set track       0.7
set m3_width    0.34
set rail_gap    0.57    ;# gate contact centre to tap rail centre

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
set vdd_top_y [expr {[gate_y pre0_l -1] - $rail_gap}]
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
set vss_mux_y [expr {$sel_y - $rail_gap}]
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
    set bl  [right mux${i}_pl]
    set blb [left mux${i}_pr]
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

set band_vdd_y [expr {[gate_y pdl_l -1] - $rail_gap}]
set band_n_y [expr {$band_vdd_y - $rail_gap - 0.275 - $wd_n_w / 2}]
device wd_nld nfet_01v8 3.75 $band_n_y $wd_n_w $wd_l
device wd_nle nfet_01v8 4.78 $band_n_y $wd_n_w $wd_l
device wd_nre nfet_01v8 8.42 $band_n_y $wd_n_w $wd_l
device wd_nrd nfet_01v8 9.45 $band_n_y $wd_n_w $wd_l
device wd_din nfet_01v8 12.0 $band_n_y $wd_din_w $wd_l
set band_vss_y [expr {[gate_y wd_nle -1] - $rail_gap}]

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
via2 $dl_x $dl_y
via2 $dlb_x $dlb_y
foreach x [list $dl_x $dlb_x] y0 [list $dl_y $dlb_y] {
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
foreach {name x target} [list wd_nld 4.2 $db_track wd_nrd 9.0 $d_track] {
    gate_tap $name 0 1
    hwire metal1 [gate_y $name 1] [gate $name 0] $x 0.23
    via1 $x [gate_y $name 1] h
    vwire metal2 $x [gate_y $name 1] $target
    via2 $x $target
}
hwire metal3 $db_track 4.2 [left wd_dip] $m3_width
foreach name {wd_nle wd_nre} { gate_tap $name 0 -1 }
hwire metal1 [gate_y wd_nle -1] [gate wd_nle 0] [gate wd_nre 0] 0.23
via1 6.6 [gate_y wd_nle -1] h
vwire metal2 6.6 [gate_y wd_nle -1] $wen_track
via2 6.6 $wen_track
hwire metal3 $wen_track 0 $width $m3_width

# ------------------------------------------------------------------
# Sense amplifier
# ------------------------------------------------------------------
# The input pair is one diffusion of ten fingers, AABBBBAA with a
# dummy at each end on the tail. Each latch pair is four units in the
# order set, reset, reset, set between dummies, and an n unit and the
# p unit below it form one inverter of the latch.

set sa_tail_w   2.0
set sa_tail_l   0.15
set sa_in_w     4.0
set sa_in_l     0.5
set sa_ln_w     2.0
set sa_lp_w     2.0
set sa_latch_l  0.3
set sa_reset_w  0.84
set sa_reset_l  0.15

set centre [expr {$width / 2}]
set unit_pitch 1.5

# tail
set tail_y [expr {$band_vss_y - $rail_gap - 0.275 - $sa_tail_w / 2}]
device sa_tail nfet_01v8 $centre $tail_y $sa_tail_w $sa_tail_l 1 bottom
extend sa_tail 1 $band_vss_y
set sae_top_y [gate_y sa_tail -1]
set sae_top_x [expr {$centre + 0.3}]
jog li 0.17 [gate sa_tail 0] $sae_top_y $sae_top_x $sae_top_y
mcon $sae_top_x $sae_top_y h
via1 $sae_top_x $sae_top_y h
via2 $sae_top_x $sae_top_y

# input pair
set in_y [expr {$sae_top_y - 0.145 - 0.14 - 0.6 - 0.775}]
device sa_in nfet_01v8 $centre $in_y [expr {$sa_in_w / 4}] $sa_in_l 10
set com_y [expr {[gate_y sa_in 1] + 0.45}]
hwire metal1 $com_y [stripe sa_in 0] [stripe sa_in 10] 0.3
vwire metal1 [left sa_tail] [edge_y sa_tail -1] $com_y 0.23
foreach k {0 1 3 5 7 9 10} { extend sa_in $k $com_y }
foreach {k first second} {0 0 1 9 9 10} {
    gate_tap sa_in $k 1
    rect metal1 [expr {[stripe sa_in $first] - 0.115}] [expr {[gate_y sa_in 1] - 0.115}] \
        [expr {[stripe sa_in $second] + 0.115}] $com_y
}
gate_bar sa_in 3 6 1
foreach k {4 6} {
    set inn_x [stripe sa_in $k]
    mcon $inn_x [gate_y sa_in 1] h
    via1 $inn_x [gate_y sa_in 1] h
    vwire metal2 $inn_x [expr {[gate_y sa_in -1] - 0.35}] $dlb_y
    via2 $inn_x $dlb_y
}

set inp_y [expr {[gate_y sa_in -1] - 0.35}]
foreach {first second outer} {1 2 1 8 7 9} {
    gate_bar sa_in $first $second -1
    set x [stripe sa_in $outer]
    jog li 0.17 [gate sa_in $first] [gate_y sa_in -1] [gate sa_in $first] $inp_y $x $inp_y
    mcon $x $inp_y h
    via1 $x $inp_y h
    vwire metal2 $x $inp_y $dl_y
    via2 $x $dl_y
}

# drain joins: diffn in metal1, diffp in metal2
set diffn_y $inp_y
set diffp_y [expr {$diffn_y - 0.6}]
set ln_y    [expr {$diffp_y - 1.4}]
set jog_y   [expr {$ln_y + 0.9}]
hwire metal1 $diffn_y [stripe sa_in 4] [stripe sa_in 6] 0.26
hwire metal2 $diffp_y [stripe sa_in 2] [stripe sa_in 8] 0.26
foreach k {2 8} { via1 [stripe sa_in $k] $diffp_y }

# Latch units, n above p, with the rows 1.2 um apart so that the drain
# joins and gate links stay short. setb and resetb cross at the two
# gate contact levels.
set lp_y [expr {$ln_y - $sa_ln_w / 4 - 1.2 - $sa_lp_w / 4}]
set units {}
foreach {name offset side} {set1 -1.5 1 reset1 -0.5 1 reset2 0.5 -1 set2 1.5 -1} {
    set x [expr {$centre + $offset * $unit_pitch}]
    device sa_n$name nfet_01v8 $x $ln_y [expr {$sa_ln_w / 2}] $sa_latch_l 1 bottom
    device sa_p$name pfet_01v8 $x $lp_y [expr {$sa_lp_w / 2}] $sa_latch_l 1 top
    set source($name) [expr {$side > 0 ? [left sa_n$name] : [right sa_n$name]}]
    set drain($name)  [expr {$side > 0 ? [right sa_n$name] : [left sa_n$name]}]
    set tap($name)    [expr {$x - $side * 0.3}]
    vwire li $x [gate_y sa_n$name -1] [gate_y sa_p$name 1] 0.17
    vwire metal1 $drain($name) [edge_y sa_n$name -1] [edge_y sa_p$name 1] 0.23
    lappend units $name
}
set dummy_x [list [expr {$centre - 2.5 * $unit_pitch + 0.3}] [expr {$centre + 2.5 * $unit_pitch - 0.3}]]
foreach x $dummy_x side {l r} {
    device sa_ndummy$side nfet_01v8 $x $ln_y [expr {$sa_ln_w / 2}] $sa_latch_l 1 bottom
    device sa_pdummy$side pfet_01v8 $x $lp_y [expr {$sa_lp_w / 2}] $sa_latch_l 1 bottom
}

# sources from the input drains
foreach {name k} {set1 2 reset1 4 reset2 6 set2 8} {
    set x [stripe sa_in $k]
    jog metal1 0.23 $x [edge_y sa_in -1] $x $jog_y $source($name) $jog_y \
        $source($name) [edge_y sa_n$name 1]
}

# cross-coupling: setb in metal2, resetb in metal3
set setb_y   [gate_y sa_nset1 -1]
set resetb_y [gate_y sa_pset1 1]
foreach {name line} {set1 resetb_y set2 resetb_y reset1 setb_y reset2 setb_y} {
    set y [set $line]
    hwire li $y $tap($name) [param sa_n$name x] 0.17
    mcon $tap($name) $y h
    via1 $tap($name) $y h
    if {$line eq "resetb_y"} { via2 $tap($name) $y }
}
foreach name {set1 set2} { via1 $drain($name) $setb_y h }
foreach name {reset1 reset2} {
    via1 $drain($name) $resetb_y h
    via2 $drain($name) $resetb_y
}
hwire metal2 $setb_y $drain(set1) $drain(set2) 0.26

# Reset pfets beside the latch dummies, gates on SAE. The setb and
# resetb resets take the inner places, because the load on those two
# nodes sets the regeneration time. The diffp and diffn resets sit
# outside them.
set reset_x {0.9 1.9 11.3 12.3}
foreach name {rdiffp rsetb rresetb rdiffn} x $reset_x {
    device sa_$name pfet_01v8 $x $lp_y $sa_reset_w $sa_reset_l 1 top
}
set sa_vdd_y [expr {[gate_y sa_pset1 -1] - $rail_gap}]
rect nwell 0 [expr {[edge_y sa_nset1 -1] - 0.5}] $width [expr {$sa_vdd_y - 0.4}]
tap n 0.2 [expr {$width - 0.2}] $sa_vdd_y
foreach {name k} {rdiffp 1 rsetb 0 rresetb 1 rdiffn 0} { extend sa_$name $k $sa_vdd_y }
foreach name $units {
    extend sa_p$name [expr {$drain($name) > [param sa_p$name x] ? 0 : 1}] $sa_vdd_y
}
set sae_x {1.4 11.8}
foreach {first second} {rdiffp rsetb rresetb rdiffn} x $sae_x {
    gate_tap sa_$first 0 1
    gate_tap sa_$second 0 1
    hwire metal1 [gate_y sa_$first 1] [gate sa_$first 0] [gate sa_$second 0] 0.23
    via1 $x [gate_y sa_$first 1] h
}

# dummies: n on VSS, p on VDD
foreach side {l r} outer {0 1} {
    foreach kind {n p} {
        set name sa_${kind}dummy$side
        set y [gate_y $name -1]
        gate_tap $name 0 -1
        foreach k {0 1} { extend $name $k $y }
        hwire metal1 $y [left $name] [right $name] 0.23
    }
    set name sa_pdummy$side
    rect metal1 [expr {[left $name] - 0.115}] $sa_vdd_y [expr {[right $name] + 0.115}] [gate_y $name -1]
    set x [stripe sa_ndummy$side $outer]
    via1 $x [param sa_ndummy$side y]
    vwire metal2 $x [param sa_ndummy$side y] $band_vss_y
    via1 $x $band_vss_y h
}

# setb and resetb out to their reset pfets
set setb_x   [right sa_rsetb]
set resetb_x [left sa_rresetb]
hwire metal2 $setb_y $setb_x $drain(set1) 0.26
hwire metal3 $resetb_y $tap(set1) $resetb_x $m3_width
via2 $resetb_x $resetb_y
foreach x [list $setb_x $resetb_x] y [list $setb_y $resetb_y] {
    vwire metal2 $x $y $lp_y
    via1 $x $lp_y
}

# diffp and diffn out to their reset pfets
set diffp_x [left sa_rdiffp]
set diffn_x [right sa_rdiffn]
via2 [stripe sa_in 2] $diffp_y
hwire metal3 $diffp_y $diffp_x [stripe sa_in 2] $m3_width
via2 $diffp_x $diffp_y
vwire metal2 $diffp_x $diffp_y $lp_y
via1 $diffp_x $lp_y
via1 $centre $diffn_y h
via2 $centre $diffn_y
hwire metal3 $diffn_y $centre $diffn_x $m3_width
via2 $diffn_x $diffn_y
vwire metal2 $diffn_x $diffn_y $lp_y
via1 $diffn_x $lp_y

# ------------------------------------------------------------------
# Logic columns
# ------------------------------------------------------------------
# A logic column is a p device and an n device at one x, with the
# gates joined in li across the gap between them. Only the gate
# contacts that face the gap are drawn, unless the p gate is also
# tapped on its far side.

set logic_l     0.15

proc column {name x p_y p_w n_y n_w {p_contacts inner}} {
    global column_x logic_l
    set side [expr {$p_y > $n_y ? 1 : -1}]
    set p_facing [expr {$side > 0 ? "bottom" : "top"}]
    set n_facing [expr {$side > 0 ? "top" : "bottom"}]
    device lp_$name pfet_01v8 $x $p_y $p_w $logic_l 1 [expr {$p_contacts eq "inner" ? $p_facing : "both"}]
    device ln_$name nfet_01v8 $x $n_y $n_w $logic_l 1 $n_facing
    set column_x($name) $x
    vwire li $x [gate_y lp_$name [expr {-$side}]] [gate_y ln_$name $side] 0.17
}

# gate tap on an li stub, side -1 or 1 of the column
proc logic_tap {name side y {top 1}} {
    global column_x
    set x [expr {$column_x($name) + $side * 0.3}]
    hwire li $y $column_x($name) $x 0.17
    mcon $x $y h
    if {$top >= 2} { via1 $x $y h }
    if {$top >= 3} { via2 $x $y }
    return $x
}

# metal1 from the p drain to the n drain at stripe k, across the gap
proc column_out {name k} {
    set side [expr {[param lp_$name y] > [param ln_$name y] ? 1 : -1}]
    set x [stripe lp_$name $k]
    vwire metal1 $x [edge_y lp_$name [expr {-$side}]] [edge_y ln_$name $side] 0.23
    return $x
}

# NAND2 from columns a (input at the rail end of the stack) and b
# (input at the output end): p devices in parallel, n devices in
# series joined beyond the n row at mid_y
proc nand_pair {a b mid_y} {
    global column_x
    set inward [expr {$column_x($a) < $column_x($b)}]
    set out_x [expr {$inward ? [left lp_$b] : [right lp_$b]}]
    hwire metal1 [param lp_$a y] [expr {$inward ? [right lp_$a] : [left lp_$a]}] $out_x 0.23
    if {[param lp_$a y] != [param lp_$b y]} {
        vwire metal1 $out_x [param lp_$a y] [param lp_$b y] 0.23
    }
    column_out $b [expr {1 - $inward}]
    extend ln_$a $inward $mid_y
    extend ln_$b $inward $mid_y
    hwire metal1 $mid_y [stripe ln_$a $inward] [stripe ln_$b $inward] 0.23
    return $out_x
}

# ------------------------------------------------------------------
# Output latch and DOUT driver
# ------------------------------------------------------------------
# The set devices hang from the sense amplifier's VDD rail, so that
# setb and resetb drop straight onto their top gate contacts. The other
# p devices stand on the gap, which keeps the q and qb gate links
# short. The last SAE inverter sits at the left end, under the SAE
# riser.

set sr_p_w      0.84
set sr_n_w      1.0
set buf_p_w     0.84
set buf_n_w     0.42
set out_p_w     2.0
set out_n_w     1.0
set inv_p_w     0.84
set inv_n_w     0.42

set out_p_top   [expr {$sa_vdd_y - 0.89}]
set q_y         [expr {$out_p_top - $out_p_w - 0.32}]
set qb_y        [expr {$q_y - 0.75}]
set out_n_top   [expr {$qb_y - 0.275}]
set out_n_bot   [expr {$out_n_top - $sr_n_w}]
set logic_vss_y [expr {$out_n_bot - 0.275 - $rail_gap}]

# name x p_w n_w
set columns [list \
    sae_last 1.18  $inv_p_w  $inv_n_w \
    qb_set   [expr {$tap(set1) + 0.3}] $sr_p_w $sr_n_w \
    qb_hold  5.65  $sr_p_w   $sr_n_w \
    q_hold   6.95  $sr_p_w   $sr_n_w \
    q_set    [expr {$drain(set2) - 0.3}] $sr_p_w $sr_n_w \
    buffer   9.55  $buf_p_w  $buf_n_w \
    output   10.85 $out_p_w  $out_n_w]
set out_p_bot [expr {$out_p_top - $out_p_w}]
foreach {name x p_w n_w} $columns {
    if {$name in {qb_set q_set}} {
        column $name $x [expr {$out_p_top - $p_w / 2}] $p_w [expr {$out_n_bot + $n_w / 2}] $n_w both
    } else {
        column $name $x [expr {$out_p_bot + $p_w / 2}] $p_w [expr {$out_n_bot + $n_w / 2}] $n_w
    }
}
rect nwell 0 $sa_vdd_y $width [expr {$out_p_top - $out_p_w - 0.55}]
tap p 0.2 [expr {$width - 0.2}] $logic_vss_y

# supplies
foreach {name k} {sae_last 0 qb_set 0 qb_hold 1 q_hold 0 q_set 1 buffer 0 output 0} {
    extend lp_$name $k $sa_vdd_y
}
foreach {name k} {sae_last 0 qb_set 0 q_set 1 buffer 0 output 0} {
    extend ln_$name $k $logic_vss_y
}

# latch NAND2s and inverter outputs
set stack_y [gate_y ln_qb_set -1]
set qb_x [nand_pair qb_set qb_hold $stack_y]
set q_x  [nand_pair q_set q_hold $stack_y]
set sae_riser_x [column_out sae_last 1]
set doutb_x [column_out buffer 1]
set dout_x [column_out output 1]

# setb and resetb onto the top gate contacts of the set devices
set set_gate_y [gate_y lp_qb_set 1]
set x [logic_tap qb_set 1 $set_gate_y 2]
vwire metal2 $tap(set1) $resetb_y $set_gate_y
hwire metal2 $set_gate_y $tap(set1) $x 0.26
set x [logic_tap q_set -1 $set_gate_y 2]
vwire metal2 $drain(set2) $setb_y $set_gate_y
hwire metal2 $set_gate_y $x $drain(set2) 0.26

# q on the upper level, qb on the lower, so they run apart
set q_left [logic_tap qb_hold 1 $q_y 2]
set q_right [logic_tap buffer -1 $q_y 2]
via1 $q_x $q_y h
hwire metal2 $q_y $q_left $q_right 0.26
via1 $qb_x $qb_y h
hwire metal2 $qb_y $qb_x [logic_tap q_hold -1 $qb_y 2] 0.26

# doutb to the driver, DOUT out to the right edge
hwire metal1 $qb_y $doutb_x [logic_tap output -1 $qb_y] 0.23
via1 $dout_x $qb_y h
via2 $dout_x $qb_y
hwire metal3 $qb_y $dout_x $width $m3_width

# SAE riser from the last inverter to the reset pfets and the tail
set sae_riser_y [param lp_sae_last y]
via1 $sae_riser_x $sae_riser_y
vwire metal2 $sae_riser_x $sae_riser_y $sae_top_y
via2 $sae_riser_x $sa_vdd_y
hwire metal3 $sa_vdd_y $sae_riser_x [lindex $sae_x 1] $m3_width
via2 [lindex $sae_x 1] $sa_vdd_y
vwire metal2 [lindex $sae_x 1] $sa_vdd_y [gate_y sa_rresetb 1]
via2 $sae_riser_x $sae_top_y
hwire metal3 $sae_top_y $sae_riser_x $sae_top_x $m3_width

# ------------------------------------------------------------------
# SAE gate
# ------------------------------------------------------------------
# The NAND2 of DONE and RD, then the inverter chain, runs from right
# to left. Its last inverter is the one at the left end of the output
# row. The inverters face left, so each output meets the next gate.

set sae_inverters   5
set sae_nand_p_w    0.84
set sae_nand_n_w    0.84

set sae_n_top [expr {$logic_vss_y - 0.275 - $rail_gap}]
set chain_y   [expr {$sae_n_top - $sae_nand_n_w - 0.75}]
set rd_track  [expr {$chain_y - $track}]
set sae_p_top [expr {$rd_track - 0.75}]
set sae_vdd_y [expr {$sae_p_top - $sae_nand_p_w - 0.32 - $rail_gap}]

# the last chain inverter's output lines up with the input tap of
# the final one above it
set chain_x [expr {$column_x(sae_last) - 0.3 + 0.22}]
set chain {}
for {set k [expr {$sae_inverters - 1}]} {$k >= 1} {incr k -1} {
    lappend chain sae_inv$k $inv_p_w $inv_n_w
}
lappend chain sae_done $sae_nand_p_w $sae_nand_n_w sae_rd $sae_nand_p_w $sae_nand_n_w
set x $chain_x
foreach {name p_w n_w} $chain {
    column $name $x [expr {$sae_p_top - $p_w / 2}] $p_w [expr {$sae_n_top - $n_w / 2}] $n_w
    set x [expr {$x + 1.3}]
}
rect nwell 0 [expr {$sae_p_top + 0.55}] $width [expr {$sae_vdd_y - 0.4}]
tap n 0.2 [expr {$width - 0.2}] $sae_vdd_y

set stage_out [nand_pair sae_rd sae_done [gate_y ln_sae_rd 1]]
extend lp_sae_done 0 $sae_vdd_y
extend lp_sae_rd 1 $sae_vdd_y
extend ln_sae_rd 1 $logic_vss_y
for {set k 1} {$k < $sae_inverters} {incr k} {
    set name sae_inv$k
    extend lp_$name 1 $sae_vdd_y
    extend ln_$name 1 $logic_vss_y
    hwire metal1 $chain_y [logic_tap $name 1 $chain_y] $stage_out 0.23
    set stage_out [column_out $name 0]
}

# last chain output up to the final inverter
via1 $stage_out $chain_y h
vwire metal2 $stage_out $chain_y $qb_y
logic_tap sae_last -1 $qb_y 2

# RD from its port line, DONE tap for the trim delay below
logic_tap sae_rd 1 $rd_track 3
hwire metal3 $rd_track 0 $width $m3_width
set done_x [logic_tap sae_done -1 $rd_track 2]

# ------------------------------------------------------------------
# Trim delay
# ------------------------------------------------------------------
# The unit capacitors are fingers of one diffusion, placed outwards
# from the centre in order of bit weight so that every bit shares the
# array's centroid, with a dummy finger on VSS at each end. Above each
# unit sits its transmission gate, the pfet over the nfet, both
# draining straight down onto the unit's gate.

set trim_units      {1 2 4}
set trim_cap_w      6.0
set trim_cap_l      1.0
set trim_switch_w   2.0
set trim_i1_p_w     1.68
set trim_i1_n_w     0.84
set trim_i2_p_w     0.84
set trim_i2_n_w     0.42
set trim_i3_p_w     1.68
set trim_i3_n_w     0.84
set trim_i4_p_w     3.36
set trim_i4_n_w     1.68
set trim_bit_p_w    0.42
set trim_bit_n_w    0.42

# unit order, outwards from the centre
set cap_units {}
foreach count $trim_units bit {0 1 2} {
    for {set j 0} {$j < $count} {incr j} { lappend cap_units $bit$j }
}
set order {}
foreach unit $cap_units {
    if {[llength $order] % 2 == 0} {
        lappend order $unit
    } else {
        set order [linsert $order 0 $unit]
    }
}
set fingers [expr {[llength $order] + 2}]
if {($fingers - 1) * ($trim_cap_l + 0.29) + $trim_cap_l + 0.58 > $width - 0.8} {
    error "$fingers capacitor fingers of [format %.2f $trim_cap_l] um do not fit in one row"
}

# The code inverters sit between the switch pfet gates below them, so
# that their TB risers pass clear of the gate risers. The output
# inverter (3.36/1.68) is drawn as two halves in parallel.
set cap_pitch [expr {$trim_cap_l + 0.29}]
set cap_gate0 [expr {$centre - (([llength $order] + 1) * $cap_pitch + $trim_cap_l + 0.58) / 2 \
    + $trim_cap_l / 2 + 0.29}]
set bit_x {}
for {set bit 0} {$bit < 3} {incr bit} {
    lappend bit_x [expr {$cap_gate0 + ($bit + 1.5) * $cap_pitch - 0.44}]
}
set i4_x [expr {[lindex $bit_x end] + 1.05}]
set i4_half_p_w [expr {$trim_i4_p_w / 2}]
set i4_half_n_w [expr {$trim_i4_n_w / 2}]

# name x p_w n_w output_stripe
set trim_columns [list \
    bit0 [lindex $bit_x 0]    $trim_bit_p_w $trim_bit_n_w 1 \
    bit1 [lindex $bit_x 1]    $trim_bit_p_w $trim_bit_n_w 1 \
    bit2 [lindex $bit_x 2]    $trim_bit_p_w $trim_bit_n_w 1 \
    i4b  $i4_x                $i4_half_p_w  $i4_half_n_w  1 \
    i4a  [expr {$i4_x + 1.3}] $i4_half_p_w  $i4_half_n_w  0 \
    i3   [expr {$i4_x + 2.6}] $trim_i3_p_w  $trim_i3_n_w  0 \
    i2   [expr {$i4_x + 3.9}] $trim_i2_p_w  $trim_i2_n_w  0 \
    i1   [expr {$i4_x + 5.2}] $trim_i1_p_w  $trim_i1_n_w  1]
set trim_n_max 0
set trim_p_max 0
foreach {name x p_w n_w out} $trim_columns {
    set trim_n_max [expr {max($trim_n_max, $n_w)}]
    set trim_p_max [expr {max($trim_p_max, $p_w)}]
}

set trim_vss_y [expr {$sae_vdd_y - 0.9}]
set trim_nb [expr {$trim_vss_y - 0.275 - $rail_gap - $trim_n_max}]
set port_tracks {}
for {set k 0} {$k < 4} {incr k} {
    lappend port_tracks [expr {$trim_nb - 0.75 - $k * $track}]
}
lassign $port_tracks rbl_track t0_track t1_track t2_track
set trim_pt [expr {[lindex $port_tracks end] - 0.75}]
foreach {name x p_w n_w out} $trim_columns {
    column $name $x [expr {$trim_pt - $p_w / 2}] $p_w [expr {$trim_nb + $n_w / 2}] $n_w
    set output($name) [column_out $name $out]
    extend ln_$name [expr {1 - $out}] $trim_vss_y
}
set trim_vdd_y [expr {$trim_pt - $trim_p_max - 0.32 - $rail_gap}]
foreach {name x p_w n_w out} $trim_columns { extend lp_$name [expr {1 - $out}] $trim_vdd_y }
tap p 0.2 [expr {$width - 0.2}] $trim_vss_y

# RBL_DET, N1, N2 and N3 along the chain
logic_tap i1 -1 $rbl_track 3
foreach {from to} {i1 i2 i2 i3 i3 i4a} {
    hwire metal1 $t0_track $output($from) [logic_tap $to 1 $t0_track] 0.23
}
hwire li $t1_track $column_x(i4b) $column_x(i4a) 0.17

# DONE from both output halves up to the SAE gate
hwire metal1 $t2_track $output(i4b) $output(i4a) 0.23
set trim_done_x [expr {($output(i4b) + $output(i4a)) / 2}]
via1 $trim_done_x $t2_track h
vwire metal2 $trim_done_x $t2_track $trim_vss_y
hwire metal2 $trim_vss_y $trim_done_x $done_x 0.26
vwire metal2 $done_x $trim_vss_y $rd_track

# code inputs from the port lines
foreach bit {0 1 2} line [list $t0_track $t1_track $t2_track] {
    logic_tap bit$bit -1 $line 3
}
foreach line $port_tracks { hwire metal3 $line 0 $width $m3_width }

# transmission gates and unit capacitors
set switch_p_y   [expr {$trim_vdd_y - $rail_gap - 0.32 - $trim_switch_w / 2}]
set switch_p_bot [expr {$switch_p_y - $trim_switch_w / 2}]
set n1_y         [expr {$switch_p_bot - 0.6}]
set switch_n_top [expr {$switch_p_bot - 1.25}]
set switch_n_y   [expr {$switch_n_top - $trim_switch_w / 2}]
set switch_gate_y [expr {$switch_n_top - $trim_switch_w - 0.275}]
set code_tracks {}
for {set bit 0} {$bit < 3} {incr bit} {
    lappend code_tracks [expr {$switch_gate_y - 0.55 - $bit * $track}]
}
# the code tracks run over the top of the capacitor row
set cap_y [expr {$switch_gate_y - 0.7 - 0.275 - $trim_cap_w / 2}]
device trim_cap nfet_01v8 $centre $cap_y $trim_cap_w $trim_cap_l $fingers
set cap_vss_y [expr {[gate_y trim_cap -1] - $rail_gap}]
rect nwell 0 [expr {$trim_pt + 0.55}] $width [expr {$switch_p_bot - 0.55}]
tap n 0.2 [expr {$width - 0.2}] $trim_vdd_y
tap p 0.2 [expr {$width - 0.2}] $cap_vss_y

set tb_tracks {}
for {set bit 0} {$bit < 3} {incr bit} {
    lappend tb_tracks [expr {$trim_vdd_y + 0.05 - $bit * $track}]
}
set k 1
foreach unit $order {
    set bit [string index $unit 0]
    set x [gate trim_cap $k]
    lappend unit_x($bit) $x

    # pfet, gate on TBk
    set name trim_pswitch$unit
    device $name pfet_01v8 [expr {$x - 0.22}] $switch_p_y $trim_switch_w $logic_l 1 top
    gate_tap $name 0 1
    via1 [gate $name 0] [gate_y $name 1] h
    vwire metal2 [gate $name 0] [gate_y $name 1] [lindex $tb_tracks $bit]
    via2 [gate $name 0] [lindex $tb_tracks $bit]
    extend $name 0 $n1_y
    via1 [left $name] $n1_y

    # nfet, gate on Tk through an li stub clear of the drain
    set name trim_nswitch$unit
    device $name nfet_01v8 [expr {$x + 0.22}] $switch_n_y $trim_switch_w $logic_l 1 bottom
    set tap_x [expr {$x + 0.52}]
    hwire li $switch_gate_y [gate $name 0] $tap_x 0.17
    mcon $tap_x $switch_gate_y h
    via1 $tap_x $switch_gate_y h
    vwire metal2 $tap_x $switch_gate_y [lindex $code_tracks $bit]
    via2 $tap_x [lindex $code_tracks $bit]
    extend $name 1 $n1_y
    via1 [right $name] $n1_y
    lappend tap_xs($bit) $tap_x

    # both drains onto the unit's gate
    vwire metal1 $x [edge_y trim_pswitch$unit -1] [gate_y trim_cap 1] 0.23
    gate_tap trim_cap $k 1
    incr k
}

# N1 from the first inverter across the switch sources
set n1_x $output(i1)
set n1_left [expr {[left trim_pswitch[lindex $order 0]] - 0.13}]
hwire metal2 $n1_y $n1_left $n1_x 0.26
via1 $n1_x [param ln_i1 y]
vwire metal2 $n1_x [param ln_i1 y] $n1_y

# TBk from the code inverters, Tk down the left edge to the nfet gates
set link_x {0.65 1.1 1.55}
foreach bit {0 1 2} line $tb_tracks code $code_tracks port [list $t0_track $t1_track $t2_track] {
    set x $output(bit$bit)
    set gates [lmap xg $unit_x($bit) {expr {$xg - 0.22}}]
    hwire metal3 $line [tcl::mathfunc::min $x {*}$gates] [tcl::mathfunc::max $x {*}$gates] $m3_width
    via1 $x [param lp_bit$bit y]
    vwire metal2 $x [param lp_bit$bit y] $line
    via2 $x $line
    set lx [lindex $link_x $bit]
    via2 $lx $port
    vwire metal2 $lx $port $code
    via2 $lx $code
    hwire metal3 $code $lx [tcl::mathfunc::max {*}$tap_xs($bit)] $m3_width
}

# capacitor plates and dummies to VSS
for {set k 0} {$k <= $fingers} {incr k} { extend trim_cap $k $cap_vss_y }
foreach {k first second} [list 0 0 1 [expr {$fingers - 1}] [expr {$fingers - 1}] $fingers] {
    gate_tap trim_cap $k -1
    rect metal1 [expr {[stripe trim_cap $first] - 0.115}] $cap_vss_y \
        [expr {[stripe trim_cap $second] + 0.115}] [expr {[gate_y trim_cap -1] + 0.115}]
}

# ------------------------------------------------------------------
# Supply straps and ports
# ------------------------------------------------------------------
# VDD runs down the left edge and VSS down the right edge in metal2,
# tied to every tap rail and to the bus shields.

set vdd_x 0.2
set vss_x [expr {$width - 0.2}]
set vdd_rails [list $vdd_top_y $band_vdd_y $sa_vdd_y $sae_vdd_y $trim_vdd_y]
set vss_rails [list $vss_mux_y $band_vss_y $logic_vss_y $trim_vss_y $cap_vss_y]
set bottom_y [expr {min([tcl::mathfunc::min {*}$vdd_rails], [tcl::mathfunc::min {*}$vss_rails]) - 0.35}]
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
pin SAE metal3 $sae_riser_x $sa_vdd_y
pin RD metal3 0.2 $rd_track
pin DOUT metal3 [expr {$width - 0.2}] $qb_y
pin DONE metal2 $trim_done_x $trim_vss_y
pin RBL_DET metal3 0.2 $rbl_track
pin T0 metal3 0.2 $t0_track
pin T1 metal3 0.2 $t1_track
pin T2 metal3 0.2 $t2_track
pin WEN metal3 0.2 $wen_track
for {set i 0} {$i < 4} {incr i} {
    pin SEL$i metal3 0.2 $sel_track($i)
    pin SELB$i metal3 0.2 $selb_track($i)
}

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

# origin to the bottom-left corner
select top cell
set bounds [box values]
select area
move n [expr {-[lindex $bounds 1]}]i
select clear

file mkdir [file dirname $gds_out]
gds write $gds_out
