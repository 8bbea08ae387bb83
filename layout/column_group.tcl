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
device sa_tail nfet_01v8 $centre $tail_y $sa_tail_w $sa_tail_l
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

# latch units, n above p
set lp_y [expr {$ln_y - 3.2}]
set units {}
foreach {name offset side} {set1 -1.5 1 reset1 -0.5 1 reset2 0.5 -1 set2 1.5 -1} {
    set x [expr {$centre + $offset * $unit_pitch}]
    device sa_n$name nfet_01v8 $x $ln_y [expr {$sa_ln_w / 2}] $sa_latch_l
    device sa_p$name pfet_01v8 $x $lp_y [expr {$sa_lp_w / 2}] $sa_latch_l
    set source($name) [expr {$side > 0 ? [left sa_n$name] : [right sa_n$name]}]
    set drain($name)  [expr {$side > 0 ? [right sa_n$name] : [left sa_n$name]}]
    set tap($name)    [expr {$x - $side * 0.3}]
    vwire li $x [gate_y sa_n$name -1] [gate_y sa_p$name 1] 0.17
    vwire metal1 $drain($name) [edge_y sa_n$name -1] [edge_y sa_p$name 1] 0.23
    lappend units $name
}
set dummy_x [list [expr {$centre - 2.5 * $unit_pitch + 0.3}] [expr {$centre + 2.5 * $unit_pitch - 0.3}]]
foreach x $dummy_x side {l r} {
    device sa_ndummy$side nfet_01v8 $x $ln_y [expr {$sa_ln_w / 2}] $sa_latch_l
    device sa_pdummy$side pfet_01v8 $x $lp_y [expr {$sa_lp_w / 2}] $sa_latch_l
}

# sources from the input drains
foreach {name k} {set1 2 reset1 4 reset2 6 set2 8} {
    set x [stripe sa_in $k]
    jog metal1 0.23 $x [edge_y sa_in -1] $x $jog_y $source($name) $jog_y \
        $source($name) [edge_y sa_n$name 1]
}

# cross-coupling: setb in metal2, resetb in metal3
set setb_y   [expr {$ln_y - 1.2}]
set resetb_y [expr {$ln_y - 1.9}]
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

# reset pfets beside the latch, gates on SAE
set reset_x {0.9 1.9 11.3 12.3}
foreach name {rsetb rdiffp rdiffn rresetb} x $reset_x {
    device sa_$name pfet_01v8 $x $lp_y $sa_reset_w $sa_reset_l
}
set sa_vdd_y [expr {[gate_y sa_pset1 -1] - $rail_gap}]
rect nwell 0 [expr {$ln_y - 1.6}] $width [expr {$sa_vdd_y - 0.4}]
tap n 0.2 [expr {$width - 0.2}] $sa_vdd_y
foreach {name k} {rsetb 1 rdiffp 0 rdiffn 1 rresetb 0} { extend sa_$name $k $sa_vdd_y }
foreach name $units {
    extend sa_p$name [expr {$drain($name) > [param sa_p$name x] ? 0 : 1}] $sa_vdd_y
}
set sae_x {1.4 11.8}
foreach {first second} {rsetb rdiffp rdiffn rresetb} x $sae_x {
    gate_tap sa_$first 0 1
    gate_tap sa_$second 0 1
    hwire metal1 [gate_y sa_$first 1] [gate sa_$first 0] [gate sa_$second 0] 0.23
    via1 $x [gate_y sa_$first 1] h
    vwire metal2 $x [gate_y sa_$first 1] $lp_y
    via2 $x $lp_y
}
hwire metal3 $lp_y [lindex $sae_x 0] [lindex $sae_x 1] $m3_width
vwire metal2 [lindex $sae_x 0] $lp_y $sae_top_y
via2 [lindex $sae_x 0] $sae_top_y
hwire metal3 $sae_top_y [lindex $sae_x 0] $sae_top_x $m3_width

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

# setb and resetb out to the reset pfets and down to the output latch
set setb_x   [left sa_rsetb]
set resetb_x [right sa_rresetb]
via2 $drain(set1) $setb_y
hwire metal3 $setb_y $setb_x $drain(set1) $m3_width
via2 $setb_x $setb_y
hwire metal3 $resetb_y $tap(set1) $resetb_x $m3_width
via2 $resetb_x $resetb_y
foreach x [list $setb_x $resetb_x] y [list $setb_y $resetb_y] {
    vwire metal2 $x $y $lp_y
    via1 $x $lp_y
}

# diffp and diffn out to their reset pfets
set diffp_x [right sa_rdiffp]
set diffn_x [left sa_rdiffn]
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
# Output latch, DOUT driver and SAE gate
# ------------------------------------------------------------------
# One row of logic columns, each an n device under a p device with
# the gates joined in li across the gap. The latch NAND2s sit under
# the latch units, where setb and resetb come straight down.

set sr_p_w      0.84
set sr_n_w      1.0
set buf_p_w     0.84
set buf_n_w     0.42
set out_p_w     2.0
set out_n_w     1.0
set nand_p_w    0.84
set nand_n_w    0.84
set inv_p_w     0.84
set inv_n_w     0.42
set logic_l     0.15

# name x p_w n_w
set columns [list \
    sae_rd   0.75  $nand_p_w $nand_n_w \
    sae_done 1.95  $nand_p_w $nand_n_w \
    sae_inv  3.15  $inv_p_w  $inv_n_w \
    qb_set   [expr {$tap(set1) + 0.3}] $sr_p_w $sr_n_w \
    qb_hold  5.65  $sr_p_w   $sr_n_w \
    q_hold   6.95  $sr_p_w   $sr_n_w \
    q_set    [expr {$drain(set2) - 0.3}] $sr_p_w $sr_n_w \
    buffer   9.55  $buf_p_w  $buf_n_w \
    output   10.85 $out_p_w  $out_n_w]

set logic_pb  [expr {$sa_vdd_y - 0.89 - $out_p_w}]
set q_track   [expr {$logic_pb - 0.9}]
set qb_track  [expr {$q_track - $track}]
set logic_nt  [expr {$qb_track - 0.75}]
set logic_vss_y [expr {$logic_nt - $out_n_w - 0.275 - $rail_gap}]
foreach {name x p_w n_w} $columns {
    device lp_$name pfet_01v8 $x [expr {$logic_pb + $p_w / 2}] $p_w $logic_l
    device ln_$name nfet_01v8 $x [expr {$logic_nt - $n_w / 2}] $n_w $logic_l
    set column_x($name) $x
    vwire li $x [gate_y lp_$name -1] [gate_y ln_$name 1] 0.17
}
rect nwell 0 $sa_vdd_y $width [expr {$logic_pb - 0.5}]
tap p 0.2 [expr {$width - 0.2}] $logic_vss_y

# gate taps on li stubs, side -1 or 1 of the column
proc logic_tap {name side y {top 1}} {
    global column_x
    set x [expr {$column_x($name) + $side * 0.3}]
    hwire li $y $column_x($name) $x 0.17
    mcon $x $y h
    if {$top >= 2} { via1 $x $y h }
    if {$top >= 3} { via2 $x $y }
    return $x
}

# supplies
foreach {name k} {sae_rd 0 sae_done 1 sae_inv 0 qb_set 0 qb_hold 1 q_hold 0 q_set 1 buffer 0 output 0} {
    extend lp_$name $k $sa_vdd_y
}
foreach {name k} {sae_rd 0 sae_inv 0 qb_set 0 q_set 1 buffer 0 output 0} {
    extend ln_$name $k $logic_vss_y
}

# NAND2 outputs and series stacks
foreach {a b} {sae_rd sae_done qb_set qb_hold q_set q_hold} {
    set inward [expr {$column_x($a) < $column_x($b)}]
    set out_x [expr {$inward ? [left lp_$b] : [right lp_$b]}]
    hwire metal1 [param lp_$a y] [expr {$inward ? [right lp_$a] : [left lp_$a]}] $out_x 0.23
    vwire metal1 $out_x [edge_y lp_$b -1] [edge_y ln_$b 1] 0.23
    set mid_y [gate_y ln_$a -1]
    extend ln_$a $inward $mid_y
    extend ln_$b $inward $mid_y
    hwire metal1 $mid_y [stripe ln_$a $inward] [stripe ln_$b $inward] 0.23
    set nand_out($b) $out_x
}

# inverter outputs
foreach name {sae_inv buffer output} {
    vwire metal1 [right lp_$name] [edge_y lp_$name -1] [edge_y ln_$name 1] 0.23
}

# latch inputs straight down from the sense amplifier
vwire metal2 $tap(set1) $resetb_y $q_track
logic_tap qb_set -1 $q_track 2
vwire metal2 $drain(set2) $setb_y $q_track
logic_tap q_set 1 $q_track 2

# qb on the upper track, q on the lower
via1 $nand_out(qb_hold) $q_track h
hwire metal2 $q_track $nand_out(qb_hold) [logic_tap q_hold -1 $q_track 2] 0.26
via1 $nand_out(q_hold) $qb_track h
hwire metal2 $qb_track [logic_tap qb_hold 1 $qb_track 2] [logic_tap buffer -1 $qb_track 2] 0.26

# doutb and SAEB jumpers
foreach {from start to} [list buffer [right lp_buffer] output sae_done $nand_out(sae_done) sae_inv] {
    hwire metal1 $q_track $start [logic_tap $to -1 $q_track] 0.23
}

# DOUT out to the right edge
set dout_y [param ln_output y]
via1 [right ln_output] $dout_y
via2 [right ln_output] $dout_y
hwire metal3 $dout_y [right ln_output] $width $m3_width

# SAE up to the sense amplifier
set sae_x_out [right lp_sae_inv]
via1 $sae_x_out [param lp_sae_inv y]
vwire metal2 $sae_x_out [param lp_sae_inv y] $lp_y
via2 $sae_x_out $lp_y

# RD from its port line, DONE from the trim delay below
set rd_track $logic_vss_y
set rd_x [logic_tap sae_rd 1 $q_track 2]
vwire metal2 $rd_x $q_track $rd_track
via2 $rd_x $rd_track
hwire metal3 $rd_track 0 $width $m3_width
set done_x [logic_tap sae_done 1 $qb_track 2]
set done_y [param ln_output y]
vwire metal2 $done_x $qb_track $done_y
via2 $done_x $done_y

# ------------------------------------------------------------------
# Trim delay
# ------------------------------------------------------------------
# The unit capacitors are fingers of one diffusion, placed outwards
# from the centre in order of bit weight so that every bit shares the
# array's centroid, with a dummy finger on VSS at each end. Each unit
# has its own switch directly above it.

set trim_units      {1 2 4}
set trim_cap_w      3.0
set trim_cap_l      1.0
set trim_switch_w   1.0
set trim_i1_p_w     0.84
set trim_i1_n_w     0.42
set trim_i2_p_w     1.68
set trim_i2_n_w     0.84
set trim_bit_p_w    0.42
set trim_bit_n_w    0.42
set trim_l          0.15

# logic columns, n above p: name x p_w n_w
set trim_columns [list \
    i1   5.5  $trim_i1_p_w  $trim_i1_n_w \
    i2   7.56 $trim_i2_p_w  $trim_i2_n_w \
    bit0 9.2  $trim_bit_p_w $trim_bit_n_w \
    bit1 10.5 $trim_bit_p_w $trim_bit_n_w \
    bit2 11.8 $trim_bit_p_w $trim_bit_n_w]
set trim_n_max [expr {max($trim_i1_n_w, $trim_i2_n_w, $trim_bit_n_w)}]
set trim_p_max [expr {max($trim_i1_p_w, $trim_i2_p_w, $trim_bit_p_w)}]

set trim_nb [expr {$logic_vss_y - 0.845 - $trim_n_max}]
set port_tracks {}
for {set k 0} {$k < 4} {incr k} {
    lappend port_tracks [expr {$trim_nb - 0.75 - $k * $track}]
}
lassign $port_tracks rbl_track t0_track t1_track t2_track
set trim_pt [expr {[lindex $port_tracks end] - 0.75}]
foreach {name x p_w n_w} $trim_columns {
    device tn_$name nfet_01v8 $x [expr {$trim_nb + $n_w / 2}] $n_w $trim_l
    device tp_$name pfet_01v8 $x [expr {$trim_pt - $p_w / 2}] $p_w $trim_l
    set column_x($name) $x
    vwire li $x [gate_y tn_$name -1] [gate_y tp_$name 1] 0.17
    extend tn_$name 0 $logic_vss_y
    vwire metal1 [right tn_$name] [edge_y tn_$name -1] [edge_y tp_$name 1] 0.23
}
set trim_vdd_y [expr {$trim_pt - $trim_p_max - 0.32 - $rail_gap}]
foreach {name x p_w n_w} $trim_columns { extend tp_$name 0 $trim_vdd_y }

# inputs from the port lines
foreach {name line} [list i1 $rbl_track bit0 $t0_track bit1 $t1_track bit2 $t2_track] {
    logic_tap $name -1 $line 3
}
foreach line $port_tracks { hwire metal3 $line 0 $width $m3_width }

# N1 from the first inverter to the second
set n1_x [right tn_i1]
set i2_tap [logic_tap i2 -1 $rbl_track]
hwire metal1 $rbl_track $n1_x $i2_tap 0.23

# DONE from the second inverter up to the SAE gate
set trim_done_x [right tn_i2]
hwire metal3 $done_y $done_x $trim_done_x $m3_width
via2 $trim_done_x $done_y
vwire metal2 $trim_done_x $done_y [param tn_i2 y]
via1 $trim_done_x [param tn_i2 y]

# switches and unit capacitors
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
set switch_y [expr {$trim_vdd_y - $rail_gap - 0.32 - $trim_switch_w / 2}]
set n1_y [expr {$switch_y - $trim_switch_w / 2 - 0.6}]
set cap_y [expr {$n1_y - 0.6 - 0.275 - $trim_cap_w / 2}]
device trim_cap nfet_01v8 $centre $cap_y $trim_cap_w $trim_cap_l $fingers
set cap_vss_y [expr {[gate_y trim_cap -1] - $rail_gap}]
rect nwell 0 [expr {$trim_pt + 0.5}] $width [expr {$switch_y - $trim_switch_w / 2 - 0.55}]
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
    set name trim_switch$unit
    device $name pfet_01v8 [expr {$x - 0.22}] $switch_y $trim_switch_w $trim_l
    gate_tap $name 0 1
    via1 [gate $name 0] [gate_y $name 1] h
    vwire metal2 [gate $name 0] [gate_y $name 1] [lindex $tb_tracks $bit]
    via2 [gate $name 0] [lindex $tb_tracks $bit]
    extend $name 0 $n1_y
    via1 [left $name] $n1_y h
    vwire metal1 $x [edge_y $name -1] [gate_y trim_cap 1] 0.23
    gate_tap trim_cap $k 1
    extend $name 1 $switch_y
    incr k
}
set first_switch trim_switch[lindex $order 0]
set last_switch trim_switch[lindex $order end]
hwire metal2 $n1_y $n1_x [left $last_switch] 0.26
hwire metal2 $n1_y [left $first_switch] $n1_x 0.26
via1 $n1_x [param tn_i1 y]
vwire metal2 $n1_x [param tn_i1 y] $n1_y
foreach bit {0 1 2} line $tb_tracks {
    set x [right tp_bit$bit]
    hwire metal3 $line [expr {[gate trim_cap 1] - 0.22}] $x $m3_width
    via1 $x [param tp_bit$bit y]
    vwire metal2 $x [param tp_bit$bit y] $line
    via2 $x $line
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
set vdd_rails [list $vdd_top_y $band_vdd_y $sa_vdd_y $trim_vdd_y]
set vss_rails [list $vss_mux_y $band_vss_y $logic_vss_y $cap_vss_y]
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
pin SAE metal3 [lindex $sae_x 0] $lp_y
pin RD metal3 0.2 $rd_track
pin DOUT metal3 [expr {$width - 0.2}] $dout_y
pin DONE metal2 $done_x $qb_track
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
