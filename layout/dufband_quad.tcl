# Switching quad layout
#
# Four npn13G2 in a common-centroid cross about the origin: Q1 top left,
# Q3 top right, Q2 bottom left, Q4 bottom right (the bottom row mirrored).
# Q1/Q4 (base_p) and Q2/Q3 (base_n) sit on the diagonals; each column
# shares an emitter (sec_p left, sec_n right) and each row a collector
# (if_p top, if_n bottom). Every branch is fed from its midpoint, so the
# emitter, base and collector paths of each pair are equal.
# LO enters on the west edge through C1/C2, if_p/if_n leave on the east
# edge through C3/C4, and sec_p, tail, sec_n arrive on TopMetal1 at the
# south edge, symmetric about x = 0. The tail nmos lies along the north
# edge with its fingers along y; the replica finger Mreplica sits at its
# east end, in line and at the same orientation, with a shorted dummy
# finger beyond it. The replica pair Qreplica_p and Qreplica_n sits above
# Q1 and Q3, mirrored about x = 0, and taps base_p and base_n at equal
# distances either side of the base crossing. A substrate tap ring (vss)
# runs round the block. Run from build/layout/dufband_quad/.

# device sizes from the schematic
set npn_nx     2       ;# Q1 to Q4
set tail_w     800     ;# M1 total width, um
set tail_l     0.5
# The tail keeps Mreplica's 20 um finger. In the kit's model a 40 um finger
# carries about 25 % more current per um than a 20 um one at the tail's gate
# voltage (5.3 against 4.3 mA at tt), so the ratio of 40 holds only finger
# for finger.
set tail_ng    40
set loop_w     20      ;# Mreplica width, um, one finger
set replica_nx 1       ;# Qreplica_p Qreplica_n
set sense_w    2       ;# Rreplica
set sense_l    4.8
set feed_w     0.5     ;# R1 R2
set feed_l     6
set term_w     4.5     ;# R3 R4
set term_l     0.6
set damp_w     1       ;# R5
set damp_l     6.5
set lo_cap     8       ;# C1 C2, um square
set if_cap     17.31   ;# C3 C4, um square

# npn13G2 Nx=2 geometry from its PCell, relative to the cell origin
set npn_ring   {-3.15 -3.13 5.0 3.58}     ;# substrate ring Activ, 0.5 wide
set npn_emit   {-0.925 -0.785 2.775 0.77} ;# emitter Metal2
set npn_base   {-0.975 -1.26 2.825 -1.02} ;# base Metal1 bar
set npn_coll   {-0.925 1.02 2.775 1.46}   ;# collector Metal1 bar
set npn_mid    [expr {([lindex $npn_emit 0] + [lindex $npn_emit 2]) / 2.0}]

# nmos finger geometry from its PCell
# Outer source diffusion 0.34, inner 0.38; contact strip 0.07 to 0.23.
set tail_fw    [expr {double($tail_w) / $tail_ng}]
set tail_pitch [expr {$tail_l + 0.38}]
set tail_span  [expr {0.68 + ($tail_ng - 1) * 0.38 + $tail_ng * $tail_l}]
set unit_span  [expr {0.68 + $tail_l}]   ;# one finger: Mreplica and the dummy
set unit_gap   0.3                       ;# diffusion gap between the three devices

# npn13G2 Nx=1 geometry, centred on its emitter
set rep_ring   {-3.15 -3.13 3.15 3.58}
set rep_emit   {-0.925 -0.785 0.925 0.77}
set rep_base   {-0.975 -1.26 0.975 -1.02}
set rep_coll   {-0.925 1.01 0.925 1.25}

# floorplan, um; the quad's centre is the origin
set col_pitch  9.55
set row_pitch  7.66
set ring_w     0.8
set lo_x       -19.6                      ;# C1 C2 MIM west edge
set lo_y       0.9                        ;# C1 MIM south edge, C2 mirrored
set feed_x     [expr {$lo_x - 2.0}]       ;# R1 R2 body west edge
set feed_y     1.43                       ;# R1 body south edge
set damp_x     10.2                       ;# R5 body west edge
set if_x       14.4                       ;# C3 C4 MIM west edge
set if_n_y     -8.6                       ;# C4 MIM south edge
set if_p_y     12.0                       ;# C3 MIM south edge
set tail_east  11.7                       ;# east edge of the dummy's diffusion
set bottom     -10.2
set rep_y      [expr {$row_pitch / 2.0 + 3.58 + 0.8 + 3.13}]   ;# replica row; the rings keep their pSD 0.4 apart
set sense_x    9.0                        ;# Rreplica body west edge
set sense_y    9.6                        ;# Rreplica body south edge
# The tail's gate bar and the vg_loop wire clear the replica ring.
set tail_y     [expr {$rep_y + 3.58 + 2.7}]
set tail_x     [expr {$tail_east - $tail_span - 2 * ($unit_gap + $unit_span)}]
set loop_x     [expr {$tail_x + $tail_span + $unit_gap}]
set dummy_x    [expr {$loop_x + $unit_span + $unit_gap}]
set left       [expr {min($tail_x - 1.9, $feed_x - 3.8) - $ring_w}]
set right      [expr {$if_x + $if_cap + 0.6 + 2.0}]
set top        [expr {max($tail_y + $tail_fw + 1.2 + $ring_w, $if_p_y + $if_cap + 0.6 + 0.5 + $ring_w)}]

# write each kit device into its own GDS
set kit "$::env(KLAYOUT_PYTHON) ../../../layout/kit_pcell.py"
proc device {args} {
    global kit
    puts [exec {*}$kit {*}$args]
}
device npn13G2 quad_npn.gds dufband_quad_npn Nx=$npn_nx
device nmos quad_tail.gds dufband_quad_tail w=${tail_w}u l=${tail_l}u ng=$tail_ng
device nmos quad_loop.gds dufband_quad_loop w=${loop_w}u l=${tail_l}u ng=1
device npn13G2 quad_replica.gds dufband_quad_replica Nx=$replica_nx
device rppd quad_sense.gds dufband_quad_sense w=${sense_w}u l=${sense_l}u b=0
device rppd quad_feed.gds dufband_quad_feed w=${feed_w}u l=${feed_l}u b=0
device rppd quad_term.gds dufband_quad_term w=${term_w}u l=${term_l}u b=0
device rppd quad_damp.gds dufband_quad_damp w=${damp_w}u l=${damp_l}u b=0
device cmim quad_lo.gds dufband_quad_lo w=${lo_cap}u l=${lo_cap}u
device cmim quad_if.gds dufband_quad_if w=${if_cap}u l=${if_cap}u

# read the devices as they are
gds readonly true
gds rescale false
foreach file {quad_npn quad_tail quad_loop quad_replica quad_sense quad_feed quad_term quad_damp quad_lo quad_if} {
    gds read $file.gds
}
load dufband_quad -silent
snap internal

# round to the 5 nm grid
proc g {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# paint one box
proc paint_box {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# place one device and name it
proc place {cell name x y {orient 0}} {
    box 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [g $x]um [g $y]um
    } else {
        getcell $cell child 0 0 parent [g $x]um [g $y]um $orient
    }
    identify $name
}

# stack vias over one box, from one metal up to another
# Each metal covers the box; each cut keeps 0.05 inside it.
proc stack {from to x1 y1 x2 y2} {
    for {set m $from} {$m <= $to} {incr m} {
        paint_box metal$m $x1 $y1 $x2 $y2
    }
    for {set m $from} {$m < $to && $m < 5} {incr m} {
        paint_box via$m [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
}

# stack a TopVia1 over a box already on Metal5
# TopMetal1 reaches 0.32 beyond the via box (0.42 beyond the cut).
proc top_via {x1 y1 x2 y2} {
    paint_box metal6 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]
    paint_box via5 $x1 $y1 $x2 $y2
}

# draw a substrate tap
# The contacts stay 0.12 inside the diffusion (Activ enclosure 0.07).
proc tap {x1 y1 x2 y2} {
    paint_box metal1 $x1 $y1 $x2 $y2
    paint_box psd $x1 $y1 $x2 $y2
    paint_box psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

# box relative to an npn at (x, y), mirrored in y for the bottom row
proc npn_box {rel x y flip} {
    lassign $rel x1 y1 x2 y2
    if {$flip} {
        return [list [expr {$x + $x1}] [expr {$y - $y2}] [expr {$x + $x2}] [expr {$y - $y1}]]
    }
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# box in a finger row's frame: x from the device's west edge, y from the diffusion's south edge
proc row_box {layer x0 x1 y1 x2 y2} {
    global tail_y
    paint_box $layer [expr {$x0 + $x1}] [expr {$tail_y + $y1}] [expr {$x0 + $x2}] [expr {$tail_y + $y2}]
}

# quad: device origins
set x_west [expr {-$col_pitch / 2.0 - $npn_mid}]
set x_east [expr {$col_pitch / 2.0 - $npn_mid}]
set y_top  [expr {$row_pitch / 2.0}]
set y_bot  [expr {-$row_pitch / 2.0}]
set npns [list \
    Q1 $x_west $y_top 0 \
    Q3 $x_east $y_top 0 \
    Q2 $x_west $y_bot 1 \
    Q4 $x_east $y_bot 1]

# place the devices
foreach {name x y flip} $npns {
    place dufband_quad_npn $name $x $y [expr {$flip ? "v" : "0"}]
}
place dufband_quad_tail M1 $tail_x $tail_y
place dufband_quad_loop Mreplica $loop_x $tail_y
place dufband_quad_loop Mdummy $dummy_x $tail_y
place dufband_quad_replica Qreplica_p [expr {-$col_pitch / 2.0}] $rep_y
place dufband_quad_replica Qreplica_n [expr {$col_pitch / 2.0}] $rep_y
place dufband_quad_sense Rreplica $sense_x $sense_y
place dufband_quad_lo C1 $lo_x $lo_y
place dufband_quad_lo C2 $lo_x [expr {-$lo_y - $lo_cap}]
place dufband_quad_if C3 $if_x $if_p_y
place dufband_quad_if C4 $if_x $if_n_y
place dufband_quad_feed R1 $feed_x $feed_y
place dufband_quad_feed R2 $feed_x [expr {-$feed_y - $feed_l}]
place dufband_quad_damp R5 $damp_x [expr {-$damp_l / 2.0}]
# R3 R4 turn by 90 degrees: the vss head faces west, the LO head east
set term_x [expr {$left + $ring_w + 1.0}]
set term_y [expr {$lo_y + $lo_cap / 2.0 + $term_w / 2.0}]
place dufband_quad_term R3 $term_x $term_y 90
place dufband_quad_term R4 $term_x [expr {-$term_y + $term_w}] 90

# tap ring round the block
tap $left $bottom $right [expr {$bottom + $ring_w}]
tap $left [expr {$top - $ring_w}] $right $top
tap $left $bottom [expr {$left + $ring_w}] $top
tap [expr {$right - $ring_w}] $bottom $right $top

# contact each npn's own substrate ring on its two outer sides
# The inner sides stay bare: the base wires cross them on Metal1.
foreach {name x y flip} $npns {
    lassign [npn_box $npn_ring $x $y $flip] rx1 ry1 rx2 ry2
    if {$flip} {
        tap $rx1 $ry1 $rx2 [expr {$ry1 + 0.5}]
    } else {
        tap $rx1 [expr {$ry2 - 0.5}] $rx2 $ry2
    }
    if {$x < 0} {
        tap $rx1 $ry1 [expr {$rx1 + 0.5}] $ry2
    } else {
        tap [expr {$rx2 - 0.5}] $ry1 $rx2 $ry2
    }
}
# join the npn taps into a frame and drop it to the ring
lassign [npn_box $npn_ring $x_west $y_top 0] fx1 - - fy2
lassign [npn_box $npn_ring $x_east $y_top 0] - - fx2 -
paint_box metal1 $fx1 [expr {$fy2 - 0.5}] $fx2 $fy2
paint_box metal1 $fx1 [expr {-$fy2}] $fx2 [expr {-$fy2 + 0.5}]
paint_box metal1 $fx1 $bottom [expr {$fx1 + 0.5}] [expr {-$fy2}]
paint_box metal1 [expr {$fx2 - 0.5}] $bottom $fx2 [expr {-$fy2}]

# emitters: Metal2 bars to a Metal3 strap down each column
set via_e 0.76   ;# half width of the emitter via box (4 x 3 cuts)
foreach {name x y flip} $npns {
    set ex [expr {$x + $npn_mid}]
    paint_box metal3 [expr {$ex - 0.9}] [expr {$y - 0.555}] [expr {$ex + 0.9}] [expr {$y + 0.555}]
    paint_box via2 [expr {$ex - $via_e}] [expr {$y - 0.555}] [expr {$ex + $via_e}] [expr {$y + 0.555}]
}
foreach ex [list [expr {$x_west + $npn_mid}] [expr {$x_east + $npn_mid}]] {
    paint_box metal3 [expr {$ex - 0.9}] [expr {$y_bot - 0.555}] [expr {$ex + 0.9}] [expr {$y_top + 0.555}]
}

# emitters: sec_p and sec_n on TopMetal1 from the south edge to each strap's midpoint
set sec_west [expr {$x_west + $npn_mid}]
set sec_east [expr {$x_east + $npn_mid}]
foreach ex [list $sec_west $sec_east] {
    stack 3 5 [expr {$ex - 0.555}] -0.73 [expr {$ex + 0.555}] 0.73
    top_via [expr {$ex - 0.31}] -0.73 [expr {$ex + 0.31}] 0.73
    paint_box metal6 [expr {$ex - 1.0}] $bottom [expr {$ex + 1.0}] 1.05
}

# collectors: Metal2 strap along each row, fed at x = 0
lassign $npn_coll cx1 cy1 cx2 cy2
foreach {name x y flip} $npns {
    lassign [npn_box $npn_coll $x $y $flip] bx1 by1 bx2 by2
    paint_box via1 [expr {$x + $npn_mid - 1.58}] [expr {$by1 + 0.075}] [expr {$x + $npn_mid + 1.58}] [expr {$by2 - 0.075}]
}
set strap_x1 [expr {$x_west + $cx1}]
set strap_x2 [expr {$x_east + $cx2}]
set if_y     [expr {$y_top + $cy1 + 0.59}]   ;# middle of the strap and its trunk
paint_box metal2 $strap_x1 [expr {$y_top + $cy1}] $strap_x2 [expr {$y_top + 2.2}]
paint_box metal2 $strap_x1 [expr {$y_bot - 2.2}] $strap_x2 [expr {$y_bot - $cy1}]
foreach sy {1 -1} {
    set ty [expr {$sy * $if_y}]
    stack 2 4 -0.555 [expr {$ty - 0.555}] 0.555 [expr {$ty + 0.555}]
    # if_p and if_n: Metal4 trunks east to R5
    paint_box metal4 -0.555 [expr {$ty - 0.555}] [expr {$damp_x + 0.85}] [expr {$ty + 0.555}]
}

# bases: a Z on Metal2 for base_p (Q1 to Q4) and on Metal1 for base_n (Q3 to Q2)
# Both Zs cross at the origin, where each is fed from the west.
lassign $npn_base bx1 - bx2 by2
set stub_l [expr {$x_west + $bx2}]   ;# inner end of the west column's base bars
set stub_r [expr {$x_east + $bx1}]   ;# inner end of the east column's base bars
foreach {x1 x2 sy} [list [expr {$stub_l - 0.4}] $stub_l 1 $stub_r [expr {$stub_r + 0.4}] 1 \
                         [expr {$stub_l - 0.4}] $stub_l -1 $stub_r [expr {$stub_r + 0.4}] -1] {
    if {$sy > 0} {
        paint_box metal1 $x1 1.0 $x2 [expr {$y_top + $by2}]
    } else {
        paint_box metal1 $x1 [expr {$y_bot - $by2}] $x2 -1.0
    }
}
paint_box metal2 [expr {$stub_l - 0.4}] 1.0 0.2 1.4
paint_box metal2 -0.2 -1.4 0.2 1.4
paint_box metal2 -0.2 -1.4 [expr {$stub_r + 0.4}] -1.0
paint_box via1 [expr {$stub_l - 0.4}] 1.0 $stub_l 1.4
paint_box via1 $stub_r -1.4 [expr {$stub_r + 0.4}] -1.0
paint_box metal1 -0.2 1.0 [expr {$stub_r + 0.4}] 1.4
paint_box metal1 -0.2 -1.4 0.2 1.4
paint_box metal1 [expr {$stub_l - 0.4}] -1.4 0.2 -1.0

# bases: trunks west to the C1 and C2 bottom plates
set pad_x1 [expr {$lo_x + $lo_cap + 0.9}]
set pad_x2 [expr {$pad_x1 + 0.7}]
paint_box metal2 $pad_x1 -0.2 0.2 0.2
paint_box metal1 $pad_x1 -0.2 0.2 0.2
paint_box metal2 $pad_x1 -0.2 $pad_x2 1.4
stack 2 5 $pad_x1 0.7 $pad_x2 1.4
paint_box metal1 $pad_x1 -1.4 $pad_x2 0.2
stack 1 5 $pad_x1 -1.4 $pad_x2 -0.7
set plate_x2 [expr {$lo_x + $lo_cap + 0.6}]
paint_box metal5 [expr {$plate_x2 - 0.1}] [expr {$lo_y - 0.6}] $pad_x2 1.4
paint_box metal5 [expr {$plate_x2 - 0.1}] -1.4 $pad_x2 [expr {-$lo_y + 0.6}]

# base feeds: R1 and R2 from vb_quad at y = 0 to the C1 and C2 plates
# The head Metal1 of the rppd is 0.13 to 0.43 beyond its body.
set feed_x2 [expr {$feed_x + $feed_w}]
paint_box metal1 $feed_x [expr {-$feed_y + 0.13}] $feed_x2 [expr {$feed_y - 0.13}]
paint_box via1 [expr {$feed_x + 0.105}] -0.145 [expr {$feed_x2 - 0.105}] 0.145
paint_box metal2 $left -0.3 $feed_x2 0.3
# Each far head grows 1 um outward; the stack sits on its outer 0.7 um.
set head_y [expr {$feed_y + $feed_l + 0.13}]
foreach {y1 y2 s1 s2} [list $head_y [expr {$head_y + 1.0}] [expr {$head_y + 0.3}] [expr {$head_y + 1.0}] \
                          [expr {-$head_y - 1.0}] [expr {-$head_y}] [expr {-$head_y - 1.0}] [expr {-$head_y - 0.3}]] {
    paint_box metal1 [expr {$feed_x - 0.1}] $y1 [expr {$feed_x2 + 0.1}] $y2
    stack 1 5 [expr {$feed_x - 0.1}] $s1 [expr {$feed_x2 + 0.1}] $s2
    paint_box metal5 [expr {$feed_x - 0.1}] $s1 [expr {$lo_x - 0.5}] $s2
}

# LO: lo_p and lo_n on TopMetal1 from the west edge to the C1 and C2 top plates
# R3 and R4 end them to vss: the west head joins the ring, the east head stacks up.
set term_x2 [expr {$term_x + $term_l + 0.43}]
foreach sy {1 -1} {
    set yc [expr {$sy * ($lo_y + $lo_cap / 2.0)}]
    set ty1 [expr {$yc - $term_w / 2.0 + 0.02}]
    set ty2 [expr {$yc + $term_w / 2.0 - 0.02}]
    paint_box metal1 [expr {$left + $ring_w - 0.1}] $ty1 [expr {$term_x - 0.13}] $ty2
    paint_box metal1 [expr {$term_x + $term_l + 0.13}] $ty1 [expr {$term_x2 + 0.7}] $ty2
    stack 1 5 [expr {$term_x2 - 0.1}] [expr {$yc - 0.7}] [expr {$term_x2 + 0.7}] [expr {$yc + 0.7}]
    top_via [expr {$term_x2 - 0.1 + 0.09}] [expr {$yc - 0.31}] [expr {$term_x2 + 0.7 - 0.09}] [expr {$yc + 0.31}]
    paint_box metal6 $left [expr {$yc - 1.5}] [expr {$lo_x + 1.0}] [expr {$yc + 1.5}]
}

# IF: R5 across the trunks, then on to the C3 and C4 top plates
set damp_x2 [expr {$damp_x + $damp_w}]
foreach sy {1 -1} {
    set ty [expr {$sy * $if_y}]
    set hy [expr {$sy * ($damp_l / 2.0 + 0.13)}]
    paint_box metal1 [expr {$damp_x + 0.02}] [expr {min($hy, $ty)}] [expr {$damp_x2 - 0.02}] [expr {max($hy, $ty)}]
    stack 1 4 [expr {$damp_x + 0.15}] [expr {$ty - 0.555}] [expr {$damp_x2 - 0.15}] [expr {$ty + 0.555}]
}
set up_x1 [expr {$if_x - 2.4}]
set up_x2 [expr {$if_x - 1.2}]
# if_n: east on Metal4, up to TopMetal1 into the C4 plate
paint_box metal4 $damp_x [expr {-$if_y - 0.555}] $up_x2 [expr {-$if_y + 0.555}]
stack 4 5 $up_x1 [expr {-$if_y - 0.555}] $up_x2 [expr {-$if_y + 0.555}]
top_via [expr {$up_x1 + 0.29}] [expr {-$if_y - 0.31}] [expr {$up_x2 - 0.29}] [expr {-$if_y + 0.31}]
paint_box metal6 [expr {$up_x1 - 0.2}] [expr {-$if_y - 1.0}] [expr {$if_x + 1.0}] [expr {-$if_y + 1.0}]
# if_p: east on Metal4, north past C4, up to TopMetal1 into the C3 plate
set up_y [expr {$if_p_y + 1.2}]
paint_box metal4 $damp_x [expr {$if_y - 0.555}] $up_x2 [expr {$if_y + 0.555}]
paint_box metal4 $up_x1 [expr {$if_y - 0.555}] $up_x2 [expr {$up_y + 0.6}]
stack 4 5 $up_x1 [expr {$up_y - 0.6}] $up_x2 [expr {$up_y + 0.6}]
top_via [expr {$up_x1 + 0.29}] [expr {$up_y - 0.31}] [expr {$up_x2 - 0.29}] [expr {$up_y + 0.31}]
paint_box metal6 [expr {$up_x1 - 0.2}] [expr {$up_y - 0.9}] [expr {$if_x + 1.0}] [expr {$up_y + 1.0}]
# if_p and if_n: TopMetal1 from each plate out to the east edge
foreach cy [list $if_p_y $if_n_y] {
    set mid [expr {$cy + $if_cap / 2.0}]
    paint_box metal6 [expr {$if_x + $if_cap - 1.0}] [expr {$mid - 1.5}] $right [expr {$mid + 1.5}]
}

# C3 and C4 bottom plates to the east ring
set plate_e [expr {$if_x + $if_cap + 0.6}]
set vss_x1 [expr {$right - $ring_w - 0.9}]
paint_box metal1 $vss_x1 $bottom $right $top
foreach cy [list $if_p_y $if_n_y] {
    foreach f {0.2 0.5 0.8} {
        set sy [expr {$cy + $f * $if_cap}]
        stack 1 5 [expr {$vss_x1 + 0.05}] [expr {$sy - 0.35}] [expr {$vss_x1 + 0.75}] [expr {$sy + 0.35}]
        paint_box metal5 [expr {$plate_e - 0.1}] [expr {$sy - 0.35}] [expr {$vss_x1 + 0.75}] [expr {$sy + 0.35}]
    }
}

# tail: gate fingers joined by a poly bar at the south end
for {set k 0} {$k < $tail_ng} {incr k} {
    set gx [expr {0.34 + $k * $tail_pitch}]
    row_box poly $tail_x $gx -1.3 [expr {$gx + $tail_l}] -0.1
    set cx [expr {$gx + $tail_l / 2.0}]
    row_box pc $tail_x [expr {$cx - 0.15}] -1.15 [expr {$cx + 0.15}] -0.85
}
row_box poly $tail_x 0.34 -1.3 [expr {$tail_span - 0.34}] -0.7
row_box metal1 $tail_x 0.34 -1.2 [expr {$tail_span - 0.34}] -0.8

# tail: Metal2 bars across the strips, tying sources and drains
set bars_s [list 0.7 [expr {$tail_fw / 3.0}] [expr {2.0 * $tail_fw / 3.0}] [expr {$tail_fw - 0.7}]]
set bars_d [list [expr {$tail_fw / 6.0}] [expr {$tail_fw / 2.0}] [expr {5.0 * $tail_fw / 6.0}]]
foreach {bars first} [list $bars_s 0 $bars_d 1] {
    foreach by $bars {
        row_box metal2 $tail_x 0.0 [expr {$by - 0.35}] $tail_span [expr {$by + 0.35}]
        for {set k $first} {$k <= $tail_ng} {incr k 2} {
            set sx [expr {0.15 + $k * $tail_pitch}]
            row_box metal1 $tail_x [expr {$sx - 0.145}] [expr {$by - 0.35}] [expr {$sx + 0.145}] [expr {$by + 0.35}]
            row_box via1 $tail_x [expr {$sx - 0.145}] [expr {$by - 0.35}] [expr {$sx + 0.145}] [expr {$by + 0.35}]
        }
    }
}

# tail, Mreplica and dummy: sources north on Metal1 to the ring
set bus_y [expr {$tail_fw + 0.4}]
set strips {}
for {set k 0} {$k <= $tail_ng} {incr k 2} {
    lappend strips [expr {$tail_x + 0.15 + $k * $tail_pitch}]
}
lappend strips [expr {$loop_x + 0.15}] [expr {$dummy_x + 0.15}] [expr {$dummy_x + $unit_span - 0.15}]
foreach sx $strips {
    row_box metal1 0.0 [expr {$sx - 0.145}] [expr {$tail_fw - 0.5}] [expr {$sx + 0.145}] $bus_y
}
paint_box metal1 $tail_x [expr {$tail_y + $bus_y}] [expr {$dummy_x + $unit_span}] $top

# tail: drain bars to a Metal3 spine at x = 0, down to TopMetal1 at the lowest bar
set drain_y [expr {$tail_y + [lindex $bars_d 0]}]
foreach by $bars_d {
    paint_box via2 -0.5 [expr {$tail_y + $by - 0.3}] 0.5 [expr {$tail_y + $by + 0.3}]
}
paint_box metal3 -0.555 [expr {$drain_y - 0.555}] 0.555 [expr {$tail_y + [lindex $bars_d end] + 0.35}]
stack 2 5 -0.555 [expr {$drain_y - 0.555}] 0.555 [expr {$drain_y + 0.555}]
paint_box metal5 -0.555 [expr {$drain_y - 0.73}] 0.555 [expr {$drain_y + 0.73}]
top_via -0.31 [expr {$drain_y - 0.73}] 0.31 [expr {$drain_y + 0.73}]
paint_box metal6 -1.0 $bottom 1.0 [expr {$drain_y + 1.05}]

# tail: gate bar to vg_tail on Metal2 at the west edge
set gate_y [expr {$tail_y - 1.0}]
row_box via1 $tail_x 0.45 -1.15 1.05 -0.85
paint_box metal2 $left [expr {$gate_y - 0.25}] [expr {$tail_x + 1.1}] [expr {$gate_y + 0.25}]

# Mreplica: gate contact south of the finger, up to vg_loop on Metal3
set loop_y [expr {$tail_y - 1.9}]
row_box poly $loop_x 0.34 -1.3 0.84 -0.1
row_box pc $loop_x 0.44 -1.15 0.74 -0.85
row_box metal1 $loop_x -0.1 -1.25 0.84 -0.75
row_box via1 $loop_x -0.05 -1.2 0.45 -0.8
row_box metal2 $loop_x -0.1 -2.2 0.5 -0.75
row_box via2 $loop_x -0.05 -2.15 0.45 -1.65
paint_box metal3 $left [expr {$loop_y - 0.3}] [expr {$loop_x + 0.5}] [expr {$loop_y + 0.3}]

# Mreplica: drain south on Metal2 to the Rreplica head
set sense_top [expr {$sense_y + $sense_l + 0.13}]
set dx [expr {$loop_x + $unit_span - 0.15}]
row_box metal1 0.0 [expr {$dx - 0.145}] 0.3 [expr {$dx + 0.145}] 1.3
row_box via1 0.0 [expr {$dx - 0.145}] 0.3 [expr {$dx + 0.145}] 1.3
row_box metal2 0.0 [expr {$dx - 0.145}] -0.2 [expr {$dx + 0.145}] 1.3
paint_box metal2 [expr {$dx - 0.27}] [expr {$sense_top - 0.05}] [expr {$dx + 0.33}] [expr {$tail_y - 0.2}]
paint_box metal1 [expr {$sense_x + 0.02}] $sense_top [expr {$sense_x + $sense_w - 0.02}] [expr {$sense_top + 0.6}]
paint_box via1 [expr {$dx - 0.22}] [expr {$sense_top + 0.05}] [expr {$dx + 0.28}] [expr {$sense_top + 0.55}]

# dummy: gate, source and drain all to vss
row_box poly $dummy_x 0.34 -1.3 0.84 -0.1
row_box pc $dummy_x 0.44 -1.15 0.74 -0.85
row_box metal1 $dummy_x 0.07 -1.25 [expr {$unit_span - 0.07}] -0.75
row_box metal1 $dummy_x 0.07 -0.75 0.23 0.3
row_box metal1 $dummy_x [expr {$unit_span - 0.23}] -0.75 [expr {$unit_span - 0.07}] 0.3

# replica pair: substrate rings tapped on the outer and south sides, joined to the quad's frame
set rep_xs [list [expr {-$col_pitch / 2.0}] [expr {$col_pitch / 2.0}]]
foreach x $rep_xs {
    lassign [npn_box $rep_ring $x $rep_y 0] rx1 ry1 rx2 ry2
    tap $rx1 $ry1 $rx2 [expr {$ry1 + 0.5}]
    if {$x < 0} {
        tap $rx1 $ry1 [expr {$rx1 + 0.5}] $ry2
    } else {
        tap [expr {$rx2 - 0.5}] $ry1 $rx2 $ry2
    }
    paint_box metal1 $rx1 [expr {$fy2 - 0.5}] $rx2 [expr {$ry1 + 0.5}]
}

# replica pair: bases from the base crossing, on Metal5 at equal distance either side of x = 0
set tap_x 1.25
set rep_base_y [expr {$rep_y + ([lindex $rep_base 1] + [lindex $rep_base 3]) / 2.0}]
foreach sx {-1 1} {
    set x1 [expr {$sx * $tap_x - 0.3}]
    set x2 [expr {$sx * $tap_x + 0.3}]
    # base_p leaves the Metal2 arm, base_n the Metal1 arm
    stack [expr {$sx < 0 ? 2 : 1}] 5 $x1 0.9 $x2 1.5
    paint_box metal5 $x1 0.9 $x2 [expr {$rep_base_y + 0.3}]
    stack 1 5 $x1 [expr {$rep_base_y - 0.3}] $x2 [expr {$rep_base_y + 0.3}]
    set bar [expr {$sx * $col_pitch / 2.0 - $sx * [lindex $rep_base 2]}]
    paint_box metal1 [expr {min($x1, $bar)}] [expr {$rep_y + [lindex $rep_base 1]}] [expr {max($x2, $bar)}] [expr {$rep_y + [lindex $rep_base 3]}]
}

# replica pair: emitters joined on Metal2, then east to the Rreplica south head
set rep_e [expr {$col_pitch / 2.0}]
paint_box metal2 [expr {-$rep_e}] [expr {$rep_y - 0.555}] [expr {$sense_x + 0.6}] [expr {$rep_y + 0.555}]
set sense_bot [expr {$sense_y - 0.43}]
paint_box metal2 [expr {$sense_x + 0.02}] [expr {$sense_bot - 0.3}] [expr {$sense_x + 0.6}] [expr {$rep_y + 0.555}]
paint_box metal1 [expr {$sense_x + 0.02}] [expr {$sense_bot - 0.3}] [expr {$sense_x + $sense_w - 0.02}] [expr {$sense_bot + 0.3}]
paint_box via1 [expr {$sense_x + 0.07}] [expr {$sense_bot - 0.25}] [expr {$sense_x + 0.55}] [expr {$sense_bot + 0.25}]

# replica pair: collectors on a Metal2 strap, west to tail_sense
set sense_y1 [expr {$rep_y + [lindex $rep_coll 1] + 0.04}]
set sense_y2 [expr {$rep_y + 1.75}]
foreach x $rep_xs {
    paint_box metal1 [expr {$x - 0.925}] [expr {$rep_y + [lindex $rep_coll 1]}] [expr {$x + 0.925}] $sense_y2
    paint_box via1 [expr {$x - 0.8}] [expr {$sense_y1 + 0.05}] [expr {$x + 0.8}] [expr {$sense_y2 - 0.05}]
}
paint_box metal2 $left $sense_y1 [expr {$rep_e + 0.925}] $sense_y2

# label the ports
proc port {name layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name center $layer
}
port sec_p metal6 [expr {$sec_west - 1.0}] $bottom [expr {$sec_west + 1.0}] [expr {$bottom + 0.5}]
port sec_n metal6 [expr {$sec_east - 1.0}] $bottom [expr {$sec_east + 1.0}] [expr {$bottom + 0.5}]
port tail metal6 -1.0 $bottom 1.0 [expr {$bottom + 0.5}]
set lo_c [expr {$lo_y + $lo_cap / 2.0}]
port lo_p metal6 $left [expr {$lo_c - 1.5}] [expr {$left + 0.5}] [expr {$lo_c + 1.5}]
port lo_n metal6 $left [expr {-$lo_c - 1.5}] [expr {$left + 0.5}] [expr {-$lo_c + 1.5}]
set if_c [expr {$if_p_y + $if_cap / 2.0}]
port if_p metal6 [expr {$right - 0.5}] [expr {$if_c - 1.5}] $right [expr {$if_c + 1.5}]
set if_c [expr {$if_n_y + $if_cap / 2.0}]
port if_n metal6 [expr {$right - 0.5}] [expr {$if_c - 1.5}] $right [expr {$if_c + 1.5}]
port vb_quad metal2 $left -0.3 [expr {$left + 0.5}] 0.3
port vg_tail metal2 $left [expr {$gate_y - 0.25}] [expr {$left + 0.5}] [expr {$gate_y + 0.25}]
port vg_loop metal3 $left [expr {$loop_y - 0.3}] [expr {$left + 0.5}] [expr {$loop_y + 0.3}]
port tail_sense metal2 $left $sense_y1 [expr {$left + 0.5}] $sense_y2
port vss metal1 [expr {$left + 2.0}] $bottom [expr {$left + 4.0}] [expr {$bottom + $ring_w}]

# write the block
puts "dufband_quad: [g [expr {$right - $left}]] x [g [expr {$top - $bottom}]] um"
gds write ../dufband_quad.gds

# report what the GDS writer could not draw
for {set i 1} {$i <= [feedback count]} {incr i} {
    feedback find $i
    puts "dufband_quad: feedback at [box values]: [feedback why]"
}
quit -noprompt
