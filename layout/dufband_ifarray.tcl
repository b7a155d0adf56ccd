# IF capacitor arrays
#
# Draws the 4-bit switched banks of both IF windings side by side on one
# horizontal symmetry line, in the style of dufband_rfarray: the primary bank
# on the left, the secondary bank with its damping resistor and fixed
# capacitor on the right. In each bit the capacitor on the p rail sits above
# the line, its mirror on the n rail below, and the switch on the line
# between them, its drain strips rising and its source strips falling.
# Code lines sw0..sw3 enter on Metal4 from the left edge, under a Metal5
# ground band that ties the switch taps; the bias resistors lie in rows
# outside the capacitors. Run from build/layout/dufband_ifarray/.

set cell dufband_ifarray

# sizes from xschem/dufband_ifarray.sch
# Each bank lists per bit: capacitor side, switch width, finger count.
set pri_bits {{2.99 2 1} {4.23 4 1} {5.98 8 2} {8.45 16 4}}
set sec_bits {{2.99 2 1} {4.23 4 1} {5.98 8 2} {8.45 16 4}}
set switch_l 0.13
set bias_w 0.5
set bias_l 20
set damp_w 1.0
set damp_l 6.5
# fixed capacitor: lower this to make room for wiring capacitance
set fixed_sec 8.36

# floor plan
set spine_h 2.0        ;# height of each switch's Metal2-Metal5 bus
set pri_rail 6.0       ;# TopMetal1 rail width, primary
set sec_rail 6.0       ;# TopMetal1 rail width, secondary
set unit_gap 1.0
set bank_gap 2.0
set row_pitch 1.5
set tap_h 4.0
set code_y {-0.9 -0.3 0.3 0.9}

# snap to the 5 nm grid
proc g {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

# paint metals and via cuts from one metal level to another
proc stack {x1 y1 x2 y2 from to} {
    for {set m $from} {$m <= $to} {incr m} {
        rect metal$m $x1 $y1 $x2 $y2
    }
    for {set m $from} {$m < $to} {incr m} {
        if {$m == 5} {
            rect metal6 [expr {$x1 - 0.35}] [expr {$y1 - 0.35}] [expr {$x2 + 0.35}] [expr {$y2 + 0.35}]
            rect via5 $x1 $y1 $x2 $y2
        } else {
            rect via$m [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
        }
    }
}

# write one kit PCell and read it
proc kit {name device args} {
    if {[info exists ::made($name)]} { return $name }
    puts "pcell $name: $device $args"
    exec $::env(KLAYOUT_PYTHON) ../../../layout/kit_pcell.py $device $name.gds $name {*}$args
    gds read $name.gds
    load $::cell
    set ::made($name) 1
    return $name
}

proc place {name orient x y} {
    if {$orient eq "0"} {
        getcell $name child 0 0 parent [g $x] [g $y]
    } else {
        getcell $name $orient child 0 0 parent [g $x] [g $y]
    }
}

# geometry of one bank, before drawing
proc plan {bits x0} {
    set units {}
    set wmax 0
    set x $x0
    foreach bit $bits {
        lassign $bit cap w ng
        set wf [expr {double($w) / $ng}]
        set lx [expr {0.51 * $ng + 0.30}]
        set u [expr {max($lx + 3.8, $cap + 1.2)}]
        lappend units [list [expr {$x + $u / 2.0}] $lx $wf $u]
        set wmax [expr {max($wmax, $wf)}]
        set x [expr {$x + $u + $::unit_gap}]
    }
    return [list $units $wmax $x]
}

# tie the substrate at x to the ground band on the line
# Its vias stay clear of the code lines, which pass within 1.05 um of the line.
proc tie {x} {
    place [kit tap ptap1 w=1u l=${::tap_h}u] 0 $x [expr {-$::tap_h / 2.0}]
    foreach s {1 -1} {
        set y1 [expr {$s * 1.35}]; set y2 [expr {$s * 1.95}]
        stack [expr {$x + 0.08}] [expr {min($y1, $y2)}] [expr {$x + 0.92}] [expr {max($y1, $y2)}] 1 5
    }
    rect metal5 $x -1.95 [expr {$x + 1.0}] 1.95
}

# draw one switch centred at xc on the line y=0
proc switch {name xc wf ng ys0 ys1 cy} {
    set lx [expr {0.51 * $ng + 0.30}]
    set xa [expr {$xc - $lx / 2.0}]
    set h [expr {$wf / 2.0}]
    place $name 0 $xa [expr {-$h}]
    # strap each source/drain strip towards its bus
    # Odd strips (drain) rise to the upper bus, even ones (source) fall.
    # Metal2 and its vias cover only the half of a strip towards its bus,
    # and the other half keeps the PCell's narrow Metal1, so that no drain
    # and source Metal2 run side by side: this quarters the coupling across
    # the open switch.
    for {set j 0} {$j <= $ng} {incr j} {
        set c [expr {$xa + 0.15 + 0.51 * $j}]
        set s [expr {$j % 2 ? 1 : -1}]
        set y1 0.0
        set y2 [expr {$s * ($h + 0.25)}]
        rect metal1 [expr {$c - 0.11}] [expr {min($y1, $s * $h)}] [expr {$c + 0.11}] [expr {max($y1, $s * $h)}]
        rect metal2 [expr {$c - 0.1}] [expr {min($y1, $y2)}] [expr {$c + 0.1}] [expr {max($y1, $y2)}]
        set v1 [expr {$s > 0 ? max($y1 + 0.06, -$h + 0.06) : min($y1 - 0.06, $h - 0.06)}]
        set v2 [expr {$s * ($h - 0.06)}]
        rect via1 [expr {$c - 0.1}] [expr {min($v1, $v2)}] [expr {$c + 0.1}] [expr {max($v1, $v2)}]
        # widen the run out to the bus
        set e [expr {$s * ($ys0 + 0.5)}]
        set x1 [expr {max($c - 0.3, $xa)}]
        set x2 [expr {min($c + 0.3, $xa + $lx)}]
        rect metal2 $x1 [expr {min($y2, $e)}] $x2 [expr {max($y2, $e)}]
    }
    # draw the drain and source buses
    foreach s {1 -1} {
        set y1 [expr {$s * $ys0}]; set y2 [expr {$s * $ys1}]
        stack [expr {$xa - 0.15}] [expr {min($y1, $y2)}] [expr {$xa + $lx + 0.15}] [expr {max($y1, $y2)}] 2 5
    }
    # contact the gates at both finger ends and close the ring
    foreach s {1 -1} {
        set p1 [expr {$s * ($h + 0.07)}]; set p2 [expr {$s * ($h + 0.43)}]
        set m1 [expr {$s * ($h + 0.20)}]; set m2 [expr {$s * ($h + 0.46)}]
        set c2 [expr {$s * ($h + 0.36)}]
        rect poly [expr {$xa + 0.255}] [expr {min($p1, $p2)}] [expr {$xa + $lx - 0.255}] [expr {max($p1, $p2)}]
        rect metal1 [expr {$xa - 0.6}] [expr {min($m1, $m2)}] [expr {$xa + $lx + 0.6}] [expr {max($m1, $m2)}]
        rect pc [expr {$xa + 0.325}] [expr {min($m1, $c2)}] [expr {$xa + $lx - 0.325}] [expr {max($m1, $c2)}]
    }
    foreach x [list [expr {$xa - 0.6}] [expr {$xa + $lx + 0.3}]] {
        rect metal1 $x [expr {-$h - 0.46}] [expr {$x + 0.3}] [expr {$h + 0.46}]
    }
    # drop the code line to the left gate contact
    # Only Metal1-Metal3 get tall pads: the code lines pass 0.3 um apart.
    stack [expr {$xa - 0.6}] [expr {$cy - 0.25}] [expr {$xa - 0.3}] [expr {$cy + 0.25}] 1 3
    rect via3 [expr {$xa - 0.55}] [expr {$cy - 0.1}] [expr {$xa - 0.35}] [expr {$cy + 0.1}]
    # tie the substrate on both sides to the ground band
    tie [expr {$xa - 1.9}]
    tie [expr {$xa + $lx + 0.9}]
    return $xa
}

# draw one bias resistor with its node end at x, body centred on y
# Returns the x of its ground end.
proc bias {x y dir} {
    set name [kit bias rppd w=$::bias_w\u l=$::bias_l\u b=0]
    set hw [expr {$::bias_w / 2.0}]
    if {$dir > 0} {
        place $name 90 [expr {$x + 0.28}] [expr {$y + $hw}]
    } else {
        place $name 270 [expr {$x - 0.28}] [expr {$y - $hw}]
    }
    return [expr {$x + $dir * ($::bias_l + 0.56)}]
}

# reach one resistor contact from Metal2 (and on to Metal3)
proc contact_via {x y top} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.13}] [expr {$x + 0.1}] [expr {$y + 0.13}]
    if {$top == 3} {
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.13}] [expr {$x + 0.1}] [expr {$y + 0.13}]
    }
}

# draw one bank; returns its right edge and the foot of its resistor rows
# An empty fixed_size draws the bits alone.
proc bank {prefix bits x0 rail_w fixed_size} {
    lassign [plan $bits $x0] units wmax xend
    set ys0 [expr {$wmax / 2.0 + 0.6}]
    set ys1 [expr {$ys0 + $::spine_h}]
    set cmax 0
    foreach bit $bits { set cmax [expr {max($cmax, [lindex $bit 0])}] }
    if {$fixed_size ne ""} { set cmax [expr {max($cmax, $fixed_size)}] }
    set yr0 [expr {$ys1 + max($cmax + 0.6, $rail_w + 0.48) + 1.0}]
    # place the damping resistor and the fixed capacitor after the bits
    set band_end [expr {$xend - $::unit_gap}]
    set bank_end $band_end
    if {$fixed_size ne ""} {
        set xr [expr {$xend + 1.8}]
        set band_end [expr {$xr + $::damp_w}]
        set fu [expr {$fixed_size + 1.2}]
        set xf [expr {$band_end + $::unit_gap + $fu / 2.0}]
        set bank_end [expr {$xf + $fu / 2.0}]
    }

    # draw each bit
    set k 0
    foreach bit $bits unit $units {
        lassign $bit cap w ng
        lassign $unit xc lx wf u
        puts "bit $prefix$k: cap $cap switch ${w}u in $ng fingers at x [format %.3f $xc]"
        set sw [kit ${prefix}_switch$k nmos w=${w}u l=$::switch_l\u ng=$ng]
        set xa [switch $sw $xc $wf $ng $ys0 $ys1 [lindex $::code_y $k]]
        set cc [kit cap_[string map {. p} $cap] cmim w=${cap}u l=${cap}u]
        place $cc 0 [expr {$xc - $cap / 2.0}] $ys1
        place $cc 0 [expr {$xc - $cap / 2.0}] [expr {-$ys1 - $cap}]
        # run the code line from the left edge
        set cy [lindex $::code_y $k]
        rect metal4 0 [expr {$cy - 0.15}] [expr {$xa - 0.3}] [expr {$cy + 0.15}]
        lappend ::nodes [list $xc $k $ys1]
        incr k
    }

    if {$fixed_size ne ""} {
        # draw the damping resistor across the line, tied beside it
        tie $xend
        set rd [kit damp rppd w=$::damp_w\u l=$::damp_l\u b=0]
        set hl [expr {$::damp_l / 2.0}]
        place $rd 0 $xr [expr {-$hl}]
        set r1 [expr {$ys1 + 0.48}]
        foreach s {1 -1} {
            set yc [expr {$s * ($hl + 0.28)}]
            set yt [expr {$s * ($r1 + 1.5)}]
            rect metal2 $xr [expr {min($yc - 0.15, $yt)}] [expr {$xr + $::damp_w}] [expr {max($yc + 0.15, $yt)}]
            rect via1 [expr {$xr + 0.1}] [expr {$yc - 0.1}] [expr {$xr + $::damp_w - 0.1}] [expr {$yc + 0.1}]
            set y1 [expr {$s * ($r1 + 0.5)}]
            stack $xr [expr {min($y1, $yt)}] [expr {$xr + $::damp_w}] [expr {max($y1, $yt)}] 2 6
        }
        # draw the fixed capacitor across the rails
        # Its bottom plate is taken to the lower rail.
        set fc [kit fixed_$prefix cmim w=${fixed_size}u l=${fixed_size}u]
        place $fc 0 [expr {$xf - $fixed_size / 2.0}] $ys1
        set yb [expr {-$ys1 - 0.48 - $rail_w}]
        rect metal5 [expr {$xf - 1.5}] [expr {$yb + 0.5}] [expr {$xf + 1.5}] $ys1
        stack [expr {$xf - 1.0}] [expr {$yb + 0.9}] [expr {$xf + 1.0}] [expr {-$ys1 - 0.9}] 5 6
    }

    # draw the rails over the capacitors
    set r1 [expr {$ys1 + 0.48}]
    set r2 [expr {$r1 + $rail_w}]
    rect metal6 $x0 $r1 $bank_end $r2
    rect metal6 $x0 [expr {-$r2}] $bank_end [expr {-$r1}]
    set xm [expr {($x0 + $bank_end) / 2.0}]
    set ym [expr {($r1 + $r2) / 2.0}]
    box [g $xm] [g $ym] [g $xm] [g $ym]
    label ${prefix}_p n metal6
    box [g $xm] [g -$ym] [g $xm] [g -$ym]
    label ${prefix}_n n metal6

    # draw the ground band along the line
    rect metal5 0 -0.5 $band_end 0.5
    return [list $bank_end $yr0]
}

# draw the bias resistors of both banks in shared rows
# Bit k of each bank has row k on each side. Each resistor runs right or
# left from its node; the first choice of directions that keeps the row's
# resistors apart and inside the cell is taken.
proc span {xc dir} {
    if {$dir > 0} {
        return [list [expr {$xc - 0.8}] [expr {$xc + $::bias_l + 1.0}]]
    }
    return [list [expr {$xc - $::bias_l - 1.0}] [expr {$xc + 0.8}]]
}

proc rows {yr0 x1 x2} {
    set nrows [llength $::code_y]
    set ends {}
    # choose the directions in each row
    for {set k 0} {$k < $nrows} {incr k} {
        set here {}
        foreach node $::nodes { if {[lindex $node 1] == $k} { lappend here $node } }
        set n [llength $here]
        set found 0
        for {set combo 0} {$combo < (1 << $n) && !$found} {incr combo} {
            set spans {}
            set ok 1
            for {set i 0} {$i < $n} {incr i} {
                set dir [expr {($combo >> $i) & 1 ? -1 : 1}]
                lassign [span [lindex $here $i 0] $dir] a b
                if {$a < $x1 || $b > $x2} { set ok 0 }
                foreach other $spans {
                    if {$a < [lindex $other 1] && $b > [lindex $other 0]} { set ok 0 }
                }
                lappend spans [list $a $b]
                set dirs($i) $dir
            }
            if {$ok} { set found 1 }
        }
        if {!$found} { error "no room for the bias resistors of row $k" }
        for {set i 0} {$i < $n} {incr i} {
            lappend placed [concat [lindex $here $i] $dirs($i)]
        }
    }
    # draw each node's two resistors
    foreach node $placed {
        lassign $node xc k ys1 dir
        foreach s {1 -1} {
            set yrow [expr {$s * ($yr0 + 0.5 + $::row_pitch * $k)}]
            set xg [bias $xc $yrow $dir]
            rect metal2 [expr {$xc - 0.15}] [expr {$s > 0 ? $ys1 - 0.5 : $yrow}] [expr {$xc + 0.15}] [expr {$s > 0 ? $yrow : -$ys1 + 0.5}]
            contact_via $xc $yrow 2
            contact_via $xg $yrow 3
            set yv [expr {$s * ($yr0 + 0.5 + $::row_pitch * $nrows)}]
            rect metal3 [expr {$xg - 0.15}] [expr {min($yrow, $yv)}] [expr {$xg + 0.15}] [expr {max($yrow, $yv)}]
        }
        lappend ends $xg
    }
    # check that no ground jog lands on a node line
    foreach node $::nodes {
        foreach xg $ends {
            if {abs([lindex $node 0] - $xg) < 0.8} { error "bias jog at $xg meets a node line" }
        }
    }
    # draw the ground lines and substrate ties of the rows
    set yv [expr {$yr0 + 0.5 + $::row_pitch * $nrows}]
    set tap [kit rowtap ptap1 w=[format %.3f [expr {$x2 - $x1}]]u l=0.6u]
    foreach s {1 -1} {
        set y1 [expr {$s > 0 ? $yv : -$yv - 1.0}]
        rect metal3 0.3 $y1 $x2 [expr {$y1 + 1.0}]
        place $tap 0 $x1 [expr {$y1 + 0.2}]
        rect metal2 [expr {$x1 + 0.2}] [expr {$y1 + 0.28}] [expr {$x2 - 0.2}] [expr {$y1 + 0.72}]
        rect via1 [expr {$x1 + 0.3}] [expr {$y1 + 0.33}] [expr {$x2 - 0.3}] [expr {$y1 + 0.67}]
        rect via2 [expr {$x1 + 0.3}] [expr {$y1 + 0.33}] [expr {$x2 - 0.3}] [expr {$y1 + 0.67}]
        stack 0.5 [expr {$y1 + 0.1}] 1.5 [expr {$y1 + 0.9}] 3 5
    }
    return [expr {$yv + 1.0}]
}

# draw the cell
gds readonly true
gds rescale false
load $cell -silent
box 0 0 0 0

set x_pri 3.0
set nodes {}
lassign [bank pri $pri_bits $x_pri $pri_rail ""] pri_end pri_rows
lassign [bank sec $sec_bits [expr {$pri_end + $bank_gap}] $sec_rail $fixed_sec] sec_end sec_rows
set top [rows [expr {max($pri_rows, $sec_rows)}] $x_pri $sec_end]
load $cell

# draw the ground strap on the left edge
rect metal5 0 [expr {-$top}] 2.0 $top
box 1.0 0 1.0 0
label vss n metal5

# label the code lines at the left edge
foreach k {0 1 2 3} cy $code_y {
    box 0.1 [g $cy] 0.1 [g $cy]
    label sw$k n metal4
}

puts "cell $cell: [format %.2f $sec_end] x [format %.2f [expr {2 * $top}]] um"
gds write ../$cell.gds
puts "wrote ../$cell.gds"
quit -noprompt
