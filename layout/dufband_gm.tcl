# Gm stage layout
#
# The common-base pair Q1/Q2 with its input caps, low-range switches and
# collector load, mirror-symmetric about x = 0 (the RF axis): the p half
# on the left, the n half its mirror image on the right. rf_p/rf_n enter
# at the bottom edge on TopMetal1, coll_p/coll_n leave at the top edge on
# TopMetal2, emit and base ports sit on the side edges, and a substrate
# tap ring (vss) runs round the block. Run from build/layout/dufband_gm/.

# device sizes from the schematic
set npn_nx     2       ;# Q1 Q2
set cin_size   20      ;# C1 C2, um square
set clow_size  6       ;# C3 C4, um square
set sw_w       10      ;# M1 M2 total width
set sw_l       0.13
set sw_ng      4
set hold_w     0.5     ;# R1 R2
set hold_l     20
set load_w     1       ;# R3
set load_l     8
set neut_w     1.3     ;# C5 C6, MIM width
set neut_l     2.0     ;# C5 C6, MIM length

# npn13G2 Nx=2 geometry from its PCell, relative to the cell origin
# A different Nx moves these: read the PCell printout and update them.
set npn_ring   {-3.15 -3.13 5.0 3.58}   ;# substrate ring Activ, 0.5 wide
set npn_emit   {-0.925 -0.785 2.775 0.77} ;# emitter Metal2
set npn_base   {-0.975 -1.26 2.825 -1.02} ;# base Metal1 bar
set npn_coll   {-0.925 1.02 2.775 1.46}   ;# collector Metal1 bar

# cmim, rppd and nmos geometry from their PCells
set mim_m5     0.6     ;# Metal5 plate beyond the MIM
set mim_tm1    0.55    ;# TopMetal1 plate inside the MIM (20 um cap)
set res_head   {0.13 0.43} ;# contact head Metal1 beyond the body
set sw_pitch   [expr {$sw_l + 0.38}]       ;# finger pitch
set sw_finger  [expr {double($sw_w) / $sw_ng}] ;# finger width
set sw_width   [expr {$sw_ng * $sw_pitch + 0.3}] ;# Activ width

# floorplan, um; x is negative on the p half
set ring_w     1.0
set in_gap     1.0     ;# half gap between the C1 and C2 plates
set in_x1      [expr {-$in_gap - $mim_m5 - $cin_size}]
set in_y       2.0
set hold_x     [expr {$in_x1 - $mim_m5 - 0.5 - $hold_w}]
set hold_y     2.2
set half_w     [expr {-$hold_x + 1.8}]
set row_y      [expr {$in_y + $cin_size + $mim_m5}]
set npn_x      -7.0
set npn_y      [expr {$row_y + 0.2 - [lindex $npn_ring 1]}]
set low_x2     -11.2
set low_x1     [expr {$low_x2 - $clow_size}]
set low_y      [expr {$row_y + 1.0}]
set sw_x       -21.2
set sw_y       27.0
set load_y     30.3
set neut_x     -3.1    ;# C5 MIM left edge
set neut_y     31.9    ;# C5 C6 MIM bottom edge
set riser_x1   -1.7    ;# C5's Metal4 riser beside the axis
set riser_x2   -1.25
set stack_y1   31.6
set stack_y2   34.0
set height     36.0

# write each kit device into its own GDS
set kit "$::env(KLAYOUT_PYTHON) ../../../layout/kit_pcell.py"
proc device {args} {
    global kit
    puts [exec {*}$kit {*}$args]
}
device npn13G2 gm_npn.gds dufband_gm_npn Nx=$npn_nx
device cmim gm_cin.gds dufband_gm_cin w=${cin_size}u l=${cin_size}u
device cmim gm_clow.gds dufband_gm_clow w=${clow_size}u l=${clow_size}u
device nmos gm_switch.gds dufband_gm_switch w=${sw_w}u l=${sw_l}u ng=$sw_ng
device rppd gm_hold.gds dufband_gm_hold w=${hold_w}u l=${hold_l}u b=0
device rppd gm_load.gds dufband_gm_load w=${load_w}u l=${load_l}u b=0
device cmim gm_neut.gds dufband_gm_neut w=${neut_w}u l=${neut_l}u

# read the devices with their own layers
gds readonly true
gds rescale false
foreach file {gm_npn gm_cin gm_clow gm_switch gm_hold gm_load gm_neut} {
    gds read $file.gds
}
load dufband_gm -silent
snap internal

# paint one box
proc paint_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# paint a box and its mirror image
proc both {layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    paint_box $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# place a device on the p half and its mirror image on the n half
proc place_pair {cell x y left right} {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $left
    getcell $cell child 0 0 parent [expr {-$x}]um ${y}um h
    identify $right
}

# draw a substrate tap on both halves
# The contacts stay 0.12 inside the diffusion (Activ enclosure 0.07).
proc tap_pair {x1 y1 x2 y2} {
    both metal1 $x1 $y1 $x2 $y2
    both psd $x1 $y1 $x2 $y2
    both psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

# stack Metal2 to Metal5 on both halves
proc stack_m2_m5 {x1 y1 x2 y2} {
    foreach layer {metal3 metal4 metal5} {
        both $layer $x1 $y1 $x2 $y2
    }
    set a [expr {$x1 + 0.05}]
    set b [expr {$y1 + 0.05}]
    set c [expr {$x2 - 0.05}]
    set d [expr {$y2 - 0.05}]
    foreach via {via2 via3 via4} {
        both $via $a $b $c $d
    }
}

# place the devices
place_pair dufband_gm_cin $in_x1 $in_y C1 C2
place_pair dufband_gm_clow $low_x1 $low_y C3 C4
place_pair dufband_gm_npn $npn_x $npn_y Q1 Q2
place_pair dufband_gm_switch $sw_x $sw_y M1 M2
place_pair dufband_gm_hold $hold_x $hold_y R1 R2
place_pair dufband_gm_neut $neut_x $neut_y C5 C6
# turn R3 to lie across the axis
box 0 0 0 0
getcell dufband_gm_load child 0 0 parent [expr {-$load_l / 2.0}]um [expr {$load_y + $load_w}]um 90
identify R3

# ring the block with a tap
set top_in [expr {$height - $ring_w}]
set side_in [expr {-$half_w + $ring_w}]
tap_pair -$half_w 0 0 $ring_w
tap_pair -$half_w $top_in 0 $height
tap_pair -$half_w 0 $side_in $height

# tap along the axis between the halves
set axis_y2 [expr {$load_y - 0.8}]
paint_box metal1 -0.5 0.5 0.5 $axis_y2
paint_box psd -0.5 0.5 0.5 $axis_y2
paint_box psc -0.38 0.62 0.38 [expr {$axis_y2 - 0.12}]

# contact each npn's own substrate ring
# Magic notes that parent and child disagree on pSD here; the GDS is
# their union, which the kit's deck accepts.
lassign $npn_ring rx1 ry1 rx2 ry2
set rx1 [expr {$npn_x + $rx1}]
set rx2 [expr {$npn_x + $rx2}]
set ry1 [expr {$npn_y + $ry1}]
set ry2 [expr {$npn_y + $ry2}]
# The top side stays bare: the collector crosses it on Metal1.
tap_pair $rx1 $ry1 $rx2 [expr {$ry1 + 0.5}]
tap_pair $rx1 $ry1 [expr {$rx1 + 0.5}] $ry2
tap_pair [expr {$rx2 - 0.5}] $ry1 $rx2 $ry2
# join them to the axis tap
both metal1 [expr {$rx2 - 0.5}] [expr {$ry1 + 0.5}] 0 [expr {$ry1 + 1.5}]

# stack the emitter down to the C1 plate
lassign $npn_emit ex1 ey1 ex2 ey2
set ex1 [expr {$npn_x + $ex1}]
set ex2 [expr {$npn_x + $ex2}]
set ey1 [expr {$npn_y + $ey1}]
set ey2 [expr {$npn_y + $ey2}]
# The stack covers only the emitter's lower half, away from the collector.
set emit_top [expr {$ey1 + 0.7}]
stack_m2_m5 $ex1 $ey1 $ex2 $emit_top
both metal5 $ex1 [expr {$row_y - 0.6}] $ex2 $emit_top

# run the emitter to C3 and the side edge
# TopMetal1 keeps 1.64 from the C1 top plate below it.
set tm1_y1 [expr {$in_y + $cin_size - $mim_tm1 + 1.75}]
set tm1_y2 [expr {$emit_top + 0.32}]
both metal6 $ex1 $tm1_y1 $ex2 $tm1_y2
both via5 [expr {$ex1 + 0.32}] [expr {$tm1_y1 + 0.32}] [expr {$ex2 - 0.32}] $emit_top
set emit_y1 [expr {$low_y + 0.48}]
both metal6 -$half_w $emit_y1 $ex2 $tm1_y2

# run the base out to the side edge
lassign $npn_base bx1 by1 bx2 by2
set bx1 [expr {$npn_x + $bx1}]
set bx2 [expr {$npn_x + $bx2}]
set by1 [expr {$npn_y + $by1}]
set by2 [expr {$npn_y + $by2}]
# Metal2 stops 0.02 short of the bar's top edge: 0.24 from the wide emitter.
set base_y1 [expr {$by1 - 1.0}]
set base_y2 $by2
both metal2 [expr {$bx1 - 1.4}] $base_y1 $bx2 [expr {$by2 - 0.02}]
both via1 [expr {$bx1 + 0.075}] [expr {$by1 + 0.02}] [expr {$bx2 - 0.075}] [expr {$by2 - 0.02}]
both via2 [expr {$bx1 - 1.35}] [expr {$base_y1 + 0.05}] [expr {$bx1 - 0.25}] [expr {$by2 - 0.07}]
both metal3 -$half_w $base_y1 [expr {$bx1 - 0.2}] $base_y2

# take the collector up through R3 to TopMetal2
# Metal2 starts well above the emitter's Metal2 to keep C_ce low.
lassign $npn_coll cx1 cy1 cx2 cy2
set cx1 [expr {$npn_x + $cx1}]
set cx2 [expr {$npn_x + $cx2}]
set cy1 [expr {$npn_y + $cy1}]
set cy2 [expr {$npn_y + $cy2}]
set coll_x1 [expr {$cx1 - 0.275}]
set coll_x2 [expr {$cx2 + 0.275}]
both metal1 $cx1 $cy1 $cx2 [expr {$load_y - 0.3}]
both via1 [expr {$cx1 + 0.05}] [expr {$load_y - 0.75}] [expr {$cx2 - 0.05}] [expr {$load_y - 0.35}]
both metal2 $coll_x1 [expr {$load_y - 0.8}] $coll_x2 $stack_y2
set head_x2 [expr {-$load_l / 2.0 - [lindex $res_head 0]}]
set head_x1 [expr {-$load_l / 2.0 - [lindex $res_head 1]}]
both via1 [expr {$head_x1 + 0.05}] [expr {$load_y + 0.1}] [expr {$head_x2 - 0.05}] [expr {$load_y + $load_w - 0.1}]
stack_m2_m5 $coll_x1 $stack_y1 $coll_x2 $stack_y2
both metal6 $coll_x1 $stack_y1 $coll_x2 $stack_y2
both via5 [expr {$coll_x1 + 0.32}] [expr {$stack_y1 + 0.32}] [expr {$coll_x2 - 0.32}] [expr {$stack_y2 - 0.32}]
both via6 $coll_x1 $stack_y1 $coll_x2 $stack_y2
both metal7 $coll_x1 $stack_y1 $coll_x2 $height

# join C5's TopMetal1 plate to the collector stack
# The kit's plate is only 1.26 square, under TopMetal1's least width of
# 1.64, so the bridge covers it whole and stays inside the MIM above and
# below.
both metal6 [expr {$coll_x2 - 0.25}] [expr {$neut_y + 0.18}] [expr {$neut_x + $neut_w - 0.02}] [expr {$neut_y + 1.82}]

# take C5's Metal5 plate down beside the axis to the other base
# Each cross-coupling run crosses the axis on Metal3 below the npn row,
# C5's to base_n 0.42 below C6's to base_p, so the two runs cross only
# where a Metal4 riser passes over the other's Metal3.
set cross_low_y1 $base_y1
set cross_low_y2 [expr {$base_y1 + 0.4}]
set cross_high_y1 [expr {$base_y2 - 0.42}]
set cross_high_y2 [expr {$base_y2 - 0.02}]
set strap_x1 [expr {-$bx2}]
set strap_x2 [expr {-$bx2 + 1.0}]

# paint a box given in p-half coordinates, mirrored on the n half
proc side_box {side layer x1 y1 x2 y2} {
    if {$side eq "p"} {
        paint_box $layer $x1 $y1 $x2 $y2
    } else {
        paint_box $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
    }
}

# run one plate to the other half's base strap
proc cross_run {side y1 y2} {
    global riser_x1 riser_x2 neut_y strap_x1 strap_x2
    # drop from the Metal5 plate to Metal4
    side_box $side via4 [expr {$riser_x1 + 0.05}] [expr {$neut_y + 0.3}] [expr {$riser_x2 - 0.05}] [expr {$neut_y + 1.7}]
    side_box $side metal4 $riser_x1 $y1 $riser_x2 [expr {$neut_y + 1.85}]
    # cross the axis on Metal3
    side_box $side via3 [expr {$riser_x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$riser_x2 - 0.05}] [expr {$y2 - 0.05}]
    side_box $side metal3 $riser_x1 $y1 $strap_x2 $y2
    # land on the other half's base strap
    side_box $side via2 [expr {$strap_x1 + 0.125}] [expr {$y1 + 0.05}] [expr {$strap_x2 - 0.125}] [expr {$y2 - 0.05}]
}
cross_run p $cross_low_y1 $cross_low_y2
cross_run n $cross_high_y1 $cross_high_y2

# bring the input onto the C1 top plate
set in_mid [expr {$in_x1 + $cin_size / 2.0}]
both metal6 [expr {$in_mid - 2.0}] 0 [expr {$in_mid + 2.0}] [expr {$in_y + 2.0}]

# tie the switch sources to a tap and the ring
# The tap keeps pSD 0.3 from the gates (pSD.j).
set sw_x2 [expr {$sw_x + $sw_width}]
for {set k 0} {$k <= $sw_ng} {incr k 2} {
    set x [expr {$sw_x + $k * $sw_pitch + 0.07}]
    both metal1 $x [expr {$sw_y - 0.4}] [expr {$x + 0.16}] [expr {$sw_y + 0.1}]
}
tap_pair $sw_x [expr {$sw_y - 0.8}] $sw_x2 [expr {$sw_y - 0.4}]
both metal1 $side_in [expr {$sw_y - 0.8}] $sw_x [expr {$sw_y - 0.4}]

# join the switch drains to the C3 bottom plate
# Each drain's Metal1 widens to 0.26 round its via.
set drain_y1 [expr {$sw_y + $sw_finger / 2.0 - 0.35}]
set drain_y2 [expr {$sw_y + $sw_finger / 2.0 + 0.35}]
for {set k 1} {$k <= $sw_ng} {incr k 2} {
    set x [expr {$sw_x + $k * $sw_pitch + 0.07}]
    both metal1 [expr {$x - 0.05}] $drain_y1 [expr {$x + 0.21}] $drain_y2
    both via1 [expr {$x - 0.02}] [expr {$drain_y1 + 0.1}] [expr {$x + 0.18}] [expr {$drain_y2 - 0.1}]
}
both metal2 $hold_x $drain_y1 [expr {$sw_x2 - 0.44}] $drain_y2
stack_m2_m5 [expr {$sw_x + 0.35}] $drain_y1 [expr {$sw_x2 - 0.49}] $drain_y2
both metal5 [expr {$sw_x + 0.35}] $drain_y1 [expr {$low_x1 - $mim_m5 + 0.3}] $drain_y2

# tie R1 to the drains and the ring
set hold_top [expr {$hold_y + $hold_l}]
set hx1 [expr {$hold_x + 0.02}]
set hx2 [expr {$hold_x + $hold_w - 0.02}]
both via1 [expr {$hx1 + 0.03}] [expr {$hold_top + 0.18}] [expr {$hx2 - 0.03}] [expr {$hold_top + 0.38}]
both metal2 $hold_x [expr {$hold_top + 0.13}] [expr {$hold_x + $hold_w}] $drain_y2
both metal1 $hx1 [expr {$ring_w - 0.1}] $hx2 [expr {$hold_y - 0.13}]

# strap the switch gates to the band_low line
# The strap overlaps the fingers' ends and keeps 0.12 from the Activ.
set gate_y [expr {$sw_y + $sw_finger}]
set gate_x1 [expr {$sw_x + 0.34}]
set gate_x2 [expr {$sw_x2 - 0.34}]
set riser_x [expr {$sw_x + $sw_width / 2.0 - 0.2}]
both poly $gate_x1 [expr {$gate_y + 0.12}] $gate_x2 [expr {$gate_y + 0.62}]
both pc [expr {$gate_x1 + 0.16}] [expr {$gate_y + 0.32}] [expr {$gate_x2 - 0.16}] [expr {$gate_y + 0.48}]
both metal1 [expr {$gate_x1 + 0.11}] [expr {$gate_y + 0.27}] [expr {$gate_x2 - 0.11}] [expr {$gate_y + 0.53}]
both via1 [expr {$riser_x + 0.1}] [expr {$gate_y + 0.3}] [expr {$riser_x + 0.3}] [expr {$gate_y + 0.5}]
both metal2 $riser_x [expr {$gate_y + 0.25}] [expr {$riser_x + 0.4}] [expr {$height - 0.3}]
paint_box metal2 $riser_x [expr {$height - 0.7}] [expr {-$riser_x}] [expr {$height - 0.3}]
paint_box metal2 -0.3 [expr {$height - 0.7}] 0.3 $height

# label a port on its metal
proc port {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name center $layer
}
set in_l1 [expr {$in_mid - 2.0}]
set in_l2 [expr {$in_mid + 2.0}]
port rf_p metal6 $in_l1 0 $in_l2 0.5
port rf_n metal6 [expr {-$in_l2}] 0 [expr {-$in_l1}] 0.5
port emit_p metal6 -$half_w $emit_y1 [expr {-$half_w + 0.5}] $tm1_y2
port emit_n metal6 [expr {$half_w - 0.5}] $emit_y1 $half_w $tm1_y2
port base_p metal3 -$half_w $base_y1 [expr {-$half_w + 0.5}] $base_y2
port base_n metal3 [expr {$half_w - 0.5}] $base_y1 $half_w $base_y2
port coll_p metal7 $coll_x1 [expr {$height - 0.5}] $coll_x2 $height
port coll_n metal7 [expr {-$coll_x2}] [expr {$height - 0.5}] [expr {-$coll_x1}] $height
port band_low metal2 -0.3 [expr {$height - 0.5}] 0.3 $height
port vss metal1 -1.0 0 1.0 $ring_w

# write the block
puts [format "dufband_gm: %.2f x %.2f um" [expr {2 * $half_w}] $height]
gds write ../dufband_gm.gds

puts "dufband_gm: [feedback count] notes from Magic (pSD at the npn rings)"
quit -noprompt
