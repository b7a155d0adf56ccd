# Bias generator layout
#
# Three transistor rows round a horizontal wiring channel; the NMOS row
# and PMOS row B are 20 um tall and row A 25 um, so that the switches
# take few, wide fingers. The NMOS row
# lies below the channel (Activ hung from its top edge, gates on top, vss
# taps below and above); PMOS row A lies above it (gates below, vdd tap above) and
# PMOS row B, flipped, shares that vdd tap. Each group of units carries
# its source/drain nets on Metal2 buses across its fingers; Metal3 risers
# take the NMOS row and row A into the channel, whose tracks run on Metal4
# to the ports on the west edge. Row B, the Gm replica npn row, the
# filter resistors and the MIM caps above come down on Metal5 (caps on
# TopMetal1). Run from build/layout/dufband_bias/.

set cell dufband_bias

# device sizes from xschem/dufband_bias.sch
# unit: w l ng source drain gate; even strips carry the source, odd the drain
set off_n      {1 0.13 1}      ;# Mreference_off Mgm_off Msense_off Mloop_gate_off Mtail_off
set quad_off   {2 0.13 1}      ;# Mquad_off
# A switch carries no matched current, so its fingers are 20 um, as tall as the NMOS row.
# Its three fingers stand apart, so that its two nets find risers 0.8 apart.
set switch_tg  {20 0.13 1}     ;# one of three fingers of Mreference_switch_n or Mreference_switch_p
# The follower keeps 10 um fingers: in the kit's model an NMOS's off leakage
# per um grows with its finger width, and 20 um fingers added 0.19 uA at ff 85 C.
set follower   {160 0.13 16}   ;# Mfollower
# Mfollower_on stacks on the follower's drain, so that in power-down the
# follower leaks a few nA instead of 0.59 uA at ff 85 C.
set follower_on {20 0.35 2}    ;# Mfollower_on
# Every copy keeps the 10 um unit of Mreference, so each ratio stays a count of units.
set copy_unit  {10 2 1}        ;# one finger of Mreference, Mcopy_mirror, Mcopy_buffer, Mcopy_loop, Mcopy_follower
set off_p      {1 0.13 1}      ;# Mmirror_off Mloop_off
# Mquad_on is a power-down switch, so its fingers are as tall as row A.
set quad_on    {400 0.35 16}   ;# Mquad_on
# The Gm mirror keeps its 20 um unit, since its ratio is a count of units.
set mirror_big {200 1 10}      ;# half of Mmirror_gm
set mirror_odd {15 1 1}        ;# middle finger of Mmirror_gm
set mirror_ref {20 1 1}        ;# one finger of Mmirror_reference
# The loop pair keeps its 20 um fingers: in 32 um fingers the kit's model
# moved the copy, and with it the tail, by 2.5 % at tt.
set loop_unit  {40 1 2}        ;# one eighth of Mloop_diode or Mloop_copy
# Mloop_cascode sets no ratio. The kit's PMOS carries more per um in 10 um
# fingers than in 20 um, so 10 um fingers give it the lowest Vsg. The tail at
# ss -40 C hangs on that Vsg: in 16 fingers of 20 um it rose 17 %.
set loop_cascode {320 0.2 32}  ;# Mloop_cascode
set npn_nx     1               ;# Qgm_replica1..4
set rgm        {1 1.65}        ;# Rgm_filter w l
set rtail      {2 2}           ;# Rtail_filter w l
set cgm        36.5            ;# Cgm_filter side
set cquad      25.8            ;# Cquad side
set cloop      20              ;# Cloop side

# floor plan, um
set unit_gap   0.7         ;# keeps PMOS pSD 0.34 apart
set tap_h      0.6
set y_ptap     0.5                         ;# NMOS row tap, lower edge
set y_nmos     [expr {$y_ptap + $tap_h + 0.45 + 20}]  ;# NMOS Activ top
set tracks {ibuf vg_tail vg_loop vb_gm tail_sense vss loop_gate loop_drain reference iref
            mirror_gate bias_en bias_en_n vb_quad vdd follower_drain gm_replica}
set track_pitch 1.0
set track_y0   [expr {$y_nmos + 2.0}]
set y_rowa     [expr {$track_y0 + [llength $tracks] * $track_pitch + 2.8}] ;# row A Activ bottom
set y_ntap     [expr {$y_rowa + 25 + 0.6}]
set ntap_h     1.0
set y_rowb     [expr {$y_ntap + $ntap_h + 0.6 + 20}]  ;# row B Activ top
set y_ptop     [expr {$y_rowb + 3.8}]      ;# ptap above row B
set y_npn      [expr {$y_ptop + $tap_h + 3.8}] ;# npn origins
set x_npn      8.0
set npn_pitch  7.2
set y_cap      [expr {$y_npn + 8.6}]      ;# MIM lower edges

# track centres
set i 0
foreach net $tracks {
    set track($net) [expr {$track_y0 + $i * $track_pitch}]
    incr i
}

# snap to the 5 nm grid
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

# paint one box
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# stack metals over a box with cuts 0.05 inside it
proc stack {from to x1 y1 x2 y2} {
    for {set m $from} {$m <= $to} {incr m} {
        rect metal$m $x1 $y1 $x2 $y2
    }
    for {set m $from} {$m < $to} {incr m} {
        rect via$m [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
}

# draw a substrate or well tap
proc tap {kind x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect ${kind}d $x1 $y1 $x2 $y2
    rect ${kind}c [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

# record risers to check the channel for clashes
set risers {}
proc riser {layer net x1 y1 x2 y2} {
    global risers
    rect $layer $x1 $y1 $x2 $y2
    lappend risers [list $layer $net $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]]
}

# Metal3 riser from a Metal2 pad into its channel track
proc riser3 {net x y} {
    global track
    set t $track($net)
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    riser metal3 $net [expr {$x - 0.25}] [expr {min($y, $t) - 0.3}] [expr {$x + 0.25}] [expr {max($y, $t) + 0.3}]
    rect via3 [expr {$x - 0.1}] [expr {$t - 0.2}] [expr {$x + 0.1}] [expr {$t + 0.2}]
}

# Metal5 riser from a Metal2 pad into its channel track
proc riser5 {net x y {from 2}} {
    global track
    set t $track($net)
    stack $from 5 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    riser metal5 $net [expr {$x - 0.35}] [expr {min($y, $t) - 0.35}] [expr {$x + 0.35}] [expr {max($y, $t) + 0.35}]
    rect via4 [expr {$x - 0.1}] [expr {$t - 0.2}] [expr {$x + 0.1}] [expr {$t + 0.2}]
}

# TopMetal1 riser from a cap plate into its channel track
proc riser6 {net x y} {
    global track
    set t $track($net)
    rect metal6 [expr {$x - 1.0}] [expr {$t - 1.05}] [expr {$x + 1.0}] $y
    riser metal5 $net [expr {$x - 0.6}] [expr {$t - 0.75}] [expr {$x + 0.6}] [expr {$t + 0.75}]
    rect via5 [expr {$x - 0.31}] [expr {$t - 0.73}] [expr {$x + 0.31}] [expr {$t + 0.73}]
    rect via4 [expr {$x - 0.1}] [expr {$t - 0.2}] [expr {$x + 0.1}] [expr {$t + 0.2}]
}

# name the kit cell of one unit
proc unit_cell {type w l ng} {
    return [string map {. p} "bias_${type}_${w}_${l}_${ng}"]
}

# transistor groups: row, x, riser metal, unit list, bus offsets into the Activ
# Row n: Activ below y_nmos; row a: above y_rowa; row b: below y_rowb.
set dummy_n [concat $copy_unit vss vss vss]
set dummy_a [concat $mirror_ref vdd vdd vdd]
set groups {}
proc group {row x units offsets} {
    global groups
    lappend groups [list $row $x $units $offsets]
}
set copies {}
foreach d {reference mirror_gate ibuf loop_gate} { lappend copies [concat $copy_unit vss $d reference] }
# Mcopy_follower runs at 100 uA, two units at the array's centre.
# The follower drives the 800 um tail's gate, about 3.6 pF: at 25 uA its
# output pole sat below the replica loop's crossover, and the loop rang for
# about 17 ns after the LO started; at 100 uA it settles within 0.2 % in 5 ns.
set copy_follower [concat $copy_unit vss vg_loop reference]
group n 4.0 [list \
    [concat $off_n vss reference bias_en_n] [concat $off_n vss vb_gm bias_en_n] \
    [concat $quad_off vss vb_quad bias_en_n] [concat $off_n vss tail_sense bias_en_n] \
    [concat $off_n vss vg_loop bias_en_n] [concat $off_n vss vg_tail bias_en_n]] \
    {reference 0.5 vb_gm 0.5 vb_quad 0.5 tail_sense 0.5 vg_loop 0.5 vg_tail 0.5}
group n 17.0 [lrepeat 3 [concat $switch_tg reference iref bias_en]] {iref 1.0 reference 2.4}
group n 26.0 [list [concat $follower vg_loop follower_drain tail_sense]] {vg_loop 2.0 follower_drain 5.0}
group n 37.0 [concat [list $dummy_n] $copies [list $copy_follower $copy_follower] \
    [lreverse $copies] [list $dummy_n]] \
    {vg_loop 1.0 reference 2.2 mirror_gate 3.4 ibuf 4.6 loop_gate 5.8}
group a 82.0 [list [concat $off_p vdd mirror_gate bias_en] [concat $off_p vdd loop_gate bias_en]] \
    {mirror_gate 0.5 loop_gate 0.5}
group a 10.0 [lrepeat 3 [concat $switch_tg iref reference bias_en_n]] {iref 1.0 reference 2.4}
group a 20.0 [list [concat $quad_on vdd vb_quad bias_en_n]] {vb_quad 2.0}
# Mfollower_on stands apart from Mquad_on, so that its riser clears the follower's
group a 86.5 [list [concat $follower_on vdd follower_drain bias_en_n]] {follower_drain 2.0}
set big [concat $mirror_big vdd gm_replica mirror_gate]
set ref [concat $mirror_ref vdd mirror_gate mirror_gate]
group a 37.0 [list $dummy_a $big $ref [concat $mirror_odd vdd gm_replica mirror_gate] $ref $big $dummy_a] \
    {gm_replica 2.0 mirror_gate 3.2}
set loops {}
for {set k 0} {$k < 8} {incr k} {
    lappend loops [concat $loop_unit vdd loop_drain loop_gate] [concat $loop_unit vdd tail_sense loop_gate]
}
group b 6.0 [concat [list $dummy_a] $loops [list $dummy_a]] {loop_drain 2.0 tail_sense 3.2}
# Mloop_cascode holds the diode's drain, loop_drain, near the copy's
group b 72.5 [list [concat $loop_cascode loop_gate loop_drain reference]] {loop_gate 2.0 loop_drain 3.2}

# write each kit device into its own GDS
set kit "$::env(KLAYOUT_PYTHON) ../../../layout/kit_pcell.py"
proc device {args} {
    global kit
    puts [exec {*}$kit {*}$args]
}
set cells {}
foreach grp $groups {
    lassign $grp row x units offsets
    set type [expr {$row eq "n" ? "nmos" : "pmos"}]
    foreach u $units {
        lassign $u w l ng
        set name [unit_cell $type $w $l $ng]
        if {[lsearch $cells $name] < 0} {
            device $type $name.gds $name w=${w}u l=${l}u ng=$ng
            lappend cells $name
        }
    }
}
device npn13G2 bias_npn.gds bias_npn Nx=$npn_nx
device rppd bias_rgm.gds bias_rgm w=[lindex $rgm 0]u l=[lindex $rgm 1]u b=0
device rppd bias_rtail.gds bias_rtail w=[lindex $rtail 0]u l=[lindex $rtail 1]u b=0
device cmim bias_cgm.gds bias_cgm w=${cgm}u l=${cgm}u
device cmim bias_cquad.gds bias_cquad w=${cquad}u l=${cquad}u
device cmim bias_cloop.gds bias_cloop w=${cloop}u l=${cloop}u
lappend cells bias_npn bias_rgm bias_rtail bias_cgm bias_cquad bias_cloop

# read the devices with their own layers
gds readonly true
gds rescale false
foreach name $cells {
    gds read $name.gds
}
load $cell -silent
snap internal

# place one device
proc place {name x y {orient 0}} {
    box 0 0 0 0
    if {$orient eq "0"} {
        getcell $name child 0 0 parent [g $x]um [g $y]um
    } else {
        getcell $name child 0 0 parent [g $x]um [g $y]um $orient
    }
}

# row geometry: aligned Activ edge, direction away from the gates, tap span
proc row_frame {row} {
    global y_nmos y_rowa y_rowb y_ptap tap_h y_ntap ntap_h
    switch $row {
        n { return [list $y_nmos -1 "p" $y_ptap [expr {$y_ptap + $tap_h}] vss 3] }
        a { return [list $y_rowa 1 "ns" $y_ntap [expr {$y_ntap + $ntap_h}] vdd 3] }
        b { return [list $y_rowb -1 "ns" $y_ntap [expr {$y_ntap + $ntap_h}] vdd 5] }
    }
}

# draw one group: units, supply straps, buses, gate bar and risers
proc draw_group {grp} {
    global unit_gap
    lassign $grp row x0 units offsets
    lassign [row_frame $row] edge dir tapkind tap1 tap2 supply metal
    set type [expr {$row eq "n" ? "nmos" : "pmos"}]
    set x $x0
    set pads {}
    set fingers {}
    foreach u $units {
        lassign $u w l ng snet dnet gnet
        set pitch [expr {$l + 0.38}]
        set span [expr {0.68 + ($ng - 1) * 0.38 + $ng * $l}]
        set far [expr {$edge + $dir * double($w) / $ng}]
        place [unit_cell $type $w $l $ng] $x [expr {min($edge, $far)}]
        set dummy [expr {$gnet eq $supply}]
        for {set k 0} {$k <= $ng} {incr k} {
            set sx [expr {$x + 0.15 + $k * $pitch}]
            set net [expr {$k % 2 ? $dnet : $snet}]
            if {$net eq $supply} {
                # strap the strip to the tap, and for a dummy to its gate bar
                set ty [expr {$dir > 0 ? $tap1 : $tap2}]
                rect metal1 [expr {$sx - 0.08}] $far [expr {$sx + 0.08}] $ty
                if {$dummy} {
                    rect metal1 [expr {$sx - 0.08}] $edge [expr {$sx + 0.08}] [expr {$edge - $dir * 0.4}]
                }
            } else {
                set py [expr {$edge + $dir * [dict get $offsets $net]}]
                rect metal1 [expr {$sx - 0.15}] [expr {$py - 0.35}] [expr {$sx + 0.15}] [expr {$py + 0.35}]
                rect metal2 [expr {$sx - 0.15}] [expr {$py - 0.35}] [expr {$sx + 0.15}] [expr {$py + 0.35}]
                rect via1 [expr {$sx - 0.1}] [expr {$py - 0.3}] [expr {$sx + 0.1}] [expr {$py + 0.3}]
                lappend pads [list $net $sx $py]
            }
        }
        set gx1 [expr {$x + 0.34}]
        set gx2 [expr {$x + $span - 0.34}]
        if {$dummy} {
            gate_bar $edge $dir $gx1 $gx2 [expr {$x + 0.07}] [expr {$x + $span - 0.07}]
        } else {
            lappend fingers [list $gx1 $gx2 [expr {$x + 0.34 + $l / 2.0}] $gnet]
        }
        set x [expr {$x + $span + $unit_gap}]
    }

    # join each net's pads with a Metal2 bus
    # Each net rises from its easternmost pad at least 0.8 from the other risers;
    # nets with fewer pads choose first.
    set order {}
    foreach net [lsort -unique [lmap p $pads {lindex $p 0}]] {
        set xs [lmap p $pads {expr {[lindex $p 0] eq $net ? [lindex $p 1] : [continue]}}]
        lappend order [list [llength $xs] $net [lsort -real -decreasing $xs]]
    }
    set taken {}
    foreach item [lsort -integer -index 0 $order] {
        lassign $item count net xs
        set py [lindex [lsearch -inline -index 0 $pads $net] 2]
        rect metal2 [expr {[lindex $xs end] - 0.15}] [expr {$py - 0.35}] [expr {[lindex $xs 0] + 0.15}] [expr {$py + 0.35}]
        set rx ""
        foreach x $xs {
            set free 1
            foreach t $taken {
                if {abs($x - $t) < 0.8} { set free 0 }
            }
            if {$free} { set rx $x; break }
        }
        if {$rx eq ""} { error "dufband_bias: no free riser for $net" }
        lappend taken $rx
        if {$metal == 3} {
            riser3 $net $rx $py
        } else {
            riser5 $net $rx $py
        }
    }

    # gate bar over the active fingers; with no dummy ahead it reaches 0.9 west for its riser
    set gx1 [lindex $fingers 0 0]
    set gx2 [lindex $fingers end 1]
    set gnet [lindex $fingers 0 3]
    set lead [lindex $units 0]
    if {[lindex $lead 5] eq $supply} {
        set rx [lindex $fingers 0 2]
    } else {
        set gx1 [expr {$gx1 - 0.9}]
        set rx [expr {$gx1 + 0.3}]
    }
    gate_bar $edge $dir $gx1 $gx2 [expr {$gx1 + 0.11}] [expr {$gx2 - 0.11}]
    set by [expr {$edge - $dir * 0.4}]
    rect via1 [expr {$rx - 0.1}] [expr {$by - 0.1}] [expr {$rx + 0.1}] [expr {$by + 0.1}]
    set vy [expr {$edge - $dir * 1.1}]
    rect metal2 [expr {$rx - 0.15}] [expr {$by + $dir * 0.15}] [expr {$rx + 0.15}] [expr {$vy - $dir * 0.25}]
    if {$metal == 3} {
        riser3 $gnet $rx $vy
    } else {
        riser5 $gnet $rx $vy
    }
}

# poly gate bar with contacts and Metal1, on the gate side of an edge
proc gate_bar {edge dir x1 x2 m1 m2} {
    set s [expr {-$dir}]
    rect poly $x1 [expr {$edge + $s * 0.12}] $x2 [expr {$edge + $s * 0.62}]
    rect pc [expr {$x1 + 0.16}] [expr {$edge + $s * 0.32}] [expr {$x2 - 0.16}] [expr {$edge + $s * 0.48}]
    rect metal1 $m1 [expr {$edge + $s * 0.27}] $m2 [expr {$edge + $s * 0.53}]
}

# draw the transistor rows
foreach grp $groups {
    draw_group $grp
}

# block extent
set right 96.0
set top [expr {$y_cap + $cgm + 0.6 + 0.5}]

# vss tap under the NMOS row, up to its track at the west edge
tap ps 0.5 $y_ptap [expr {$right - 0.5}] [expr {$y_ptap + $tap_h}]
stack 1 2 0.6 $y_ptap 1.3 [expr {$y_ptap + $tap_h}]
riser3 vss 0.95 [expr {$y_ptap + 0.3}]

# A tap below the NMOS row alone leaves the gate ends of its 20 um fingers
# 20.45 um from a tie, so a second tap above the gate bars keeps every part
# of that Activ within 20 um of one (LU.b).
set y_ptap_gate [expr {$y_nmos + 0.9}]
tap ps 0.5 $y_ptap_gate [expr {$right - 0.5}] [expr {$y_ptap_gate + $tap_h}]
rect metal1 0.5 $y_ptap 1.3 [expr {$y_ptap_gate + $tap_h}]

# vdd tap between rows A and B in one NWell, down to its track
tap ns 1.5 $y_ntap [expr {$right - 1.0}] [expr {$y_ntap + $ntap_h}]
# NWell ties below row A and above row B keep every PMOS within 20 um of one (LU.a)
rect nwell 1.0 [expr {$y_rowa - 2.95}] [expr {$right - 0.5}] [expr {$y_rowb + 2.95}]
tap ns 1.5 [expr {$y_rowa - 2.6}] [expr {$right - 1.0}] [expr {$y_rowa - 1.6}]
tap ns 1.5 [expr {$y_rowb + 1.6}] [expr {$right - 1.0}] [expr {$y_rowb + 2.6}]
rect metal1 1.5 [expr {$y_rowa - 2.6}] 2.3 [expr {$y_rowb + 2.6}]
stack 1 2 1.6 $y_ntap 2.3 [expr {$y_ntap + $ntap_h}]
riser3 vdd 1.95 [expr {$y_ntap + 0.5}]

# vss tap above row B
tap ps 0.5 $y_ptop [expr {$right - 0.5}] [expr {$y_ptop + $tap_h}]

# npn replicas: a row of four, each with its bottom ring tapped
set ring_y1 [expr {$y_npn - 3.13}]
set bus_y1 [expr {$y_npn + 1.9}]
set bus_y2 [expr {$y_npn + 2.5}]
for {set k 0} {$k < 4} {incr k} {
    set qx [expr {$x_npn + $k * $npn_pitch}]
    place bias_npn $qx $y_npn
    tap ps [expr {$qx - 3.15}] $ring_y1 [expr {$qx + 3.15}] [expr {$ring_y1 + 0.5}]
    # tie base to collector on the east side
    rect metal1 [expr {$qx + 0.625}] [expr {$y_npn - 1.26}] [expr {$qx + 0.925}] [expr {$y_npn + 1.25}]
    # collector up to the gm_replica bus
    rect metal1 [expr {$qx - 0.925}] [expr {$y_npn + 1.01}] [expr {$qx + 0.925}] $bus_y2
    # emitter down to the ring tap on Metal2
    rect metal2 [expr {$qx - 0.5}] $ring_y1 [expr {$qx + 0.5}] [expr {$y_npn - 0.7}]
    rect via1 [expr {$qx - 0.4}] [expr {$ring_y1 + 0.1}] [expr {$qx + 0.4}] [expr {$ring_y1 + 0.4}]
}
set q_x1 [expr {$x_npn - 3.15}]
set q_x2 [expr {$x_npn + 3 * $npn_pitch + 3.15}]
rect metal1 $q_x1 $ring_y1 $q_x2 [expr {$ring_y1 + 0.5}]
rect metal1 $q_x1 $y_ptop [expr {$q_x1 + 0.5}] [expr {$ring_y1 + 0.5}]
rect metal1 $x_npn $bus_y1 [expr {$q_x2 + 2.0}] $bus_y2
riser5 vss 3.0 [expr {$y_ptop + 0.3}] 1

# filter resistors east of the npn row
set rgm_x [expr {$q_x2 + 2.5}]
set rgm_y [expr {$bus_y2 + 0.6}]
place bias_rgm $rgm_x $rgm_y
lassign $rgm rw rl
rect metal1 [expr {$rgm_x + 0.02}] $bus_y1 [expr {$rgm_x + $rw - 0.02}] [expr {$rgm_y - 0.13}]
rect metal1 [expr {$rgm_x - 1.0}] $bus_y1 [expr {$rgm_x + $rw - 0.02}] $bus_y2
set head [expr {$rgm_y + $rl + 0.13}]
stack 1 1 [expr {$rgm_x + 0.02}] $head [expr {$rgm_x + $rw - 0.02}] [expr {$head + 1.2}]
riser5 vb_gm [expr {$rgm_x + 0.5}] [expr {$head + 0.8}] 1
riser5 gm_replica [expr {$q_x2 + 0.8}] [expr {$bus_y1 + 0.3}] 1
set rt_x [expr {$rgm_x + 3.5}]
set rt_y [expr {$y_npn - 1.0}]
place bias_rtail $rt_x $rt_y
lassign $rtail tw tl
rect metal1 [expr {$rt_x + 0.02}] [expr {$rt_y - 1.2}] [expr {$rt_x + $tw - 0.02}] [expr {$rt_y - 0.13}]
riser5 vg_loop [expr {$rt_x + 1.0}] [expr {$rt_y - 0.8}] 1
set head [expr {$rt_y + $tl + 0.13}]
rect metal1 [expr {$rt_x + 0.02}] $head [expr {$rt_x + $tw - 0.02}] [expr {$head + 0.3}]
rect metal1 [expr {$rt_x + 0.02}] $head [expr {$rt_x + $tw + 1.2}] [expr {$head + 0.8}]
riser5 vg_tail [expr {$rt_x + $tw + 0.8}] [expr {$head + 0.4}] 1

# MIM caps along the top; bottom plates joined to a vss riser on Metal5
set cx 4.6
foreach {name side net} [list bias_cgm $cgm vb_gm bias_cquad $cquad vb_quad bias_cloop $cloop tail_sense] {
    place $name $cx $y_cap
    riser6 $net [expr {$cx + $side / 2.0}] [expr {$y_cap + $side / 2.0}]
    set cx [expr {$cx + $side + 2.2}]
}
rect metal5 2.65 $y_ptop 3.35 [expr {$y_cap - 0.5}]
rect metal5 2.65 [expr {$y_cap - 1.0}] [expr {$cx - 1.6}] [expr {$y_cap - 0.5}]

# channel tracks on Metal4 from the west edge
foreach net $tracks {
    rect metal4 0 [expr {$track($net) - 0.3}] $right [expr {$track($net) + 0.3}]
}

# check the risers for clashes between nets
foreach r $risers {
    lassign $r l1 n1 a1 b1 c1 d1
    foreach s $risers {
        lassign $s l2 n2 a2 b2 c2 d2
        if {$l1 ne $l2 || $n1 eq $n2 || $n1 > $n2} { continue }
        if {$a1 < $c2 + 0.25 && $a2 < $c1 + 0.25 && $b1 < $d2 + 0.25 && $b2 < $d1 + 0.25} {
            puts "dufband_bias: clash on $l1 between $n1 at [g $a1] and $n2 at [g $a2]"
        }
    }
}

# label the ports on their tracks at the west edge
foreach net {vdd vss iref bias_en bias_en_n vb_gm vb_quad vg_tail vg_loop tail_sense ibuf} {
    box 0um [g [expr {$track($net) - 0.3}]]um 0.5um [g [expr {$track($net) + 0.3}]]um
    label $net center metal4
}

# write the block
puts "dufband_bias: [g $right] x [g $top] um"
gds write ../$cell.gds
for {set i 1} {$i <= [feedback count]} {incr i} {
    feedback find $i
    puts "dufband_bias: feedback at [box values]: [feedback why]"
}
quit -noprompt
