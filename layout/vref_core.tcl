# vref_core layout: npn13G2 array (Q1, Q2, the bias replica Q3), the R1/R2a and rsil rows
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/vref_core.tcl
# Writes build/layout/vref_core_magic.gds; layout/extblock.py adds EXTBlock after it.
# Units: um. Origin: emitter of the array's bottom-left dummy.

drc off
# Keep the kit's npn13G2 layers as drawn: Magic's own npn cell fails the kit's deck.
gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

load vref_core -silent

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# one cut of via1, via2 or via3 (0.19 um) centred on x y
proc cut {type x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    paint $type
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ---------------------------------------------------------------------------
# Bipolar array: 18 columns x 21 rows of npn13G2, rings abutted: the 16 x 19
# inner array in a ring of dummies
# ---------------------------------------------------------------------------
set pitch_x 6.3 ;# ring outer width, so neighbouring rings touch
set pitch_y 6.71
set columns 18
set rows 21
set centre_row 9 ;# inner rows 0 to 18

# Q1 rows by inner column (0 to 7, mirrored for 8 to 15): each column holds
# two Q1 units at rows j and 18 - j, so Q1 is symmetric about both axes.
set q1_row {1 4 7 2 5 8 3 6}
# Q3 on the centre row, symmetric about the middle; the other eight are dummies
set q3_columns {1 3 5 7 8 10 12 14}

proc is_q3 {c r} {
    global centre_row q3_columns
    return [expr {$r - 1 == $centre_row && [lsearch $q3_columns [expr {$c - 1}]] >= 0}]
}

proc is_dummy {c r} {
    global columns rows centre_row
    if {$c == 0 || $r == 0 || $c == $columns - 1 || $r == $rows - 1} {
        return 1
    }
    return [expr {$r - 1 == $centre_row && ![is_q3 $c $r]}]
}

proc is_q1 {c r} {
    global q1_row
    set i [expr {$c - 1}]
    set j [expr {$r - 1}]
    set k [expr {$i < 8 ? $i : 15 - $i}]
    set low [lindex $q1_row $k]
    return [expr {$j == $low || $j == 18 - $low}]
}

# M3 column lines, offsets from the unit's centre; C3 only in Q3's columns
set line_x [dict create VBG -1.9 C3 -1.2 E -0.5 E2 0.5 C1 1.4 C2 2.2]
set line_w 0.3

for {set c 0} {$c < $columns} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        set x [expr {$c * $pitch_x}]
        set y [expr {$r * $pitch_y}]
        box values $x $y $x $y
        getcell npn13G2 child 0 0 parent $x $y
        identify Q_${c}_${r}

        if {[is_dummy $c $r]} {
            # dummy: base, collector and emitter to the substrate ring on Metal1
            rect m1 [expr {$x + 0.975}] [expr {$y - 1.26}] [expr {$x + 3.05}] [expr {$y - 1.02}]
            rect m1 [expr {$x + 0.925}] [expr {$y + 1.01}] [expr {$x + 3.05}] [expr {$y + 1.25}]
            rect m1 [expr {$x + 0.35}] [expr {$y - 0.2}] [expr {$x + 3.05}] [expr {$y + 0.2}]
            continue
        }
        if {[is_q3 $c $r]} {
            set collector C3
            set emitter E
        } elseif {[is_q1 $c $r]} {
            set collector C1
            set emitter E
        } else {
            set collector C2
            set emitter E2
        }
        # base: via1 on the bar, Metal2 stub out to the VBG line
        cut via1 [expr {$x - 0.805}] [expr {$y - 1.155}]
        set xb [expr {$x + [dict get $line_x VBG]}]
        rect m2 [expr {$xb - 0.15}] [expr {$y - 1.26}] [expr {$x - 0.655}] [expr {$y - 1.05}]
        cut via2 $xb [expr {$y - 1.155}]
        # collector: via1 on the bar, Metal2 stub out to its line (C3's lies to the left)
        cut via1 [expr {$x + 0.78}] [expr {$y + 1.13}]
        set xc [expr {$x + [dict get $line_x $collector]}]
        if {$xc > $x} {
            rect m2 [expr {$x + 0.635}] [expr {$y + 1.025}] [expr {$xc + 0.15}] [expr {$y + 1.235}]
        } else {
            rect m2 [expr {$xc - 0.15}] [expr {$y + 1.025}] [expr {$x + 0.925}] [expr {$y + 1.235}]
        }
        cut via2 $xc [expr {$y + 1.13}]
        # emitter: via2 on the kit cell's Metal2 plate
        cut via2 [expr {$x + [dict get $line_x $emitter]}] [expr {$y - 0.01}]
    }
}

# Substrate ties on every ring: contacts down the middle of each shared band
set x_left -2.9
set x_right [expr {($columns - 1) * $pitch_x + 2.9}]
set y_bottom -2.88
set y_top [expr {($rows - 1) * $pitch_y + 3.33}]
set tie_x [list $x_left $x_right]
for {set c 0} {$c < $columns - 1} {incr c} {
    lappend tie_x [expr {$c * $pitch_x + 3.15}]
}
set tie_y [list $y_bottom $y_top]
for {set r 0} {$r < $rows - 1} {incr r} {
    lappend tie_y [expr {$r * $pitch_y + 3.58}]
}
foreach xt $tie_x {
    rect psc [expr {$xt - 0.15}] [expr {$y_bottom - 0.15}] [expr {$xt + 0.15}] [expr {$y_top + 0.15}]
}
foreach yt $tie_y {
    rect psc [expr {$x_left - 0.15}] [expr {$yt - 0.15}] [expr {$x_right + 0.15}] [expr {$yt + 0.15}]
}

# Column lines on Metal3: VBG, C1, C2 and C3 up to the top trunks, E and E2
# down to the bottom trunks. Trunks on Metal4 above the top ring.
set trunk_base [expr {$y_top + 2.17}]
set trunk_top [dict create VBG $trunk_base C1 [expr {$trunk_base + 2.0}] \
        C2 [expr {$trunk_base + 4.0}] C3 [expr {$trunk_base + 6.0}]]
set trunk_bottom [dict create E -8.0 E2 -6.0]
set trunk_h 1.0
set first_row_y $pitch_y
set last_row_y [expr {($rows - 2) * $pitch_y}]
set centre_row_y [expr {($centre_row + 1) * $pitch_y}]
for {set c 1} {$c < $columns - 1} {incr c} {
    set x [expr {$c * $pitch_x}]
    set nets {VBG C1 C2}
    if {[is_q3 $c [expr {$centre_row + 1}]]} {
        lappend nets C3
    }
    foreach net $nets {
        set xl [expr {$x + [dict get $line_x $net]}]
        set yt [dict get $trunk_top $net]
        set y0 [expr {$net eq "C3" ? $centre_row_y + 0.75 : $first_row_y - 1.3}]
        rect m3 [expr {$xl - $line_w / 2}] $y0 [expr {$xl + $line_w / 2}] [expr {$yt + $trunk_h}]
        cut via3 $xl [expr {$yt + $trunk_h / 2}]
    }
    foreach net {E E2} {
        set xl [expr {$x + [dict get $line_x $net]}]
        set yb [dict get $trunk_bottom $net]
        rect m3 [expr {$xl - $line_w / 2}] $yb [expr {$xl + $line_w / 2}] [expr {$last_row_y + 0.3}]
        cut via3 $xl [expr {$yb + $trunk_h / 2}]
    }
}
set first_x $pitch_x
set last_x [expr {($columns - 2) * $pitch_x}]
foreach net {VBG C1 C2 C3} {
    set yt [dict get $trunk_top $net]
    rect m4 [expr {$first_x - 2.25}] $yt [expr {$last_x + 2.55}] [expr {$yt + $trunk_h}]
}

# ---------------------------------------------------------------------------
# Resistor row: 33 rppd units of 4.53 x 4 um at positions -16 to 16, dummies
# at both ends. R1 (9) and R2a (22: 21 in series and the tail R2T, 6.53 x 4 um
# at position 1, mirrored by an R2a unit at -1) both have their centroid at
# position 0.
# Below it, the rsil row: 14 units of 1.2 x 4 um at positions -6.5 to 6.5 on
# the same axis, dummies at both ends.
# ---------------------------------------------------------------------------
set r_width 4.53
set t_width 6.53
set r_length 4
set r_half [expr {$r_length / 2.0}]
# 0.9 um between bodies
set r_pitch [expr {$r_width + 0.9}]
set r_centre [expr {($columns - 1) * $pitch_x / 2}]
set r_y -15.0
set r_last 16
set r1_positions {-14 -10 -7 -3 0 3 7 10 14}
set tail_position 1
set dummy_positions [list -$r_last $r_last]
# rsil unit length: the rows, heads and tracks below follow it
set s_length 4
set s_half [expr {$s_length / 2.0}]
set s_pitch 2.9
set s_y [expr {$r_y - 9.5 - $s_half}]
set s_last 6.5

box values 0 0 0 0
magic::gencell sg13g2::rppd runit w $r_width l $r_length m 1 nx 1 guard 0 bar 0
set rdef [instance list celldef runit]
select cell runit
delete
magic::gencell sg13g2::rppd tunit w $t_width l $r_length m 1 nx 1 guard 0 bar 0
set tdef [instance list celldef tunit]
select cell tunit
delete
magic::gencell sg13g2::rsil sunit w 1.2 l $s_length m 1 nx 1 guard 0 bar 0
set sdef [instance list celldef sunit]
select cell sunit
delete

# The tail's slot and its mirror are 1 um wider on each side, for R2T's
# extra width, so that both halves of the row stay alike.
proc r_x {k} {
    global r_centre r_pitch tail_position
    set n [expr {abs($k)}]
    set x [expr {$n * $r_pitch + ($n >= $tail_position ? 1.0 : 0.0) + ($n > $tail_position ? 1.0 : 0.0)}]
    return [expr {$r_centre + ($k < 0 ? -$x : $x)}]
}

proc s_x {k} {
    global r_centre s_pitch
    return [expr {$r_centre + $k * $s_pitch}]
}

set r1 {}
set r2a {}
for {set k -$r_last} {$k <= $r_last} {incr k} {
    set x [r_x $k]
    box values $x $r_y $x $r_y
    getcell [expr {$k == $tail_position ? $tdef : $rdef}] child 0 0 parent $x $r_y
    identify R_[expr {$k + $r_last}]
    if {[lsearch $dummy_positions $k] >= 0} {
        # dummy: both heads to the guard ring
        rect m1 [expr {$x - 0.3}] [expr {$r_y + $r_half + 0.3}] [expr {$x + 0.3}] [expr {$r_y + $r_half + 1.4}]
        rect m1 [expr {$x - 0.3}] [expr {$r_y - $r_half - 1.4}] [expr {$x + 0.3}] [expr {$r_y - $r_half - 0.3}]
    } elseif {[lsearch $r1_positions $k] >= 0} {
        lappend r1 $k
    } elseif {$k != $tail_position} {
        lappend r2a $k
    }
}

# rsil chain from the right end, so that PT leaves on the left
set rsil {}
for {set k $s_last} {$k >= -$s_last} {set k [expr {$k - 1}]} {
    set x [s_x $k]
    box values $x $s_y $x $s_y
    getcell $sdef child 0 0 parent $x $s_y
    identify S_[expr {int($k + $s_last)}]
    if {abs($k) == $s_last} {
        # dummy: both heads to the guard ring
        rect m1 [expr {$x - 0.3}] [expr {$s_y + $s_half + 0.1}] [expr {$x + 0.3}] [expr {$s_y + $s_half + 1.4}]
        rect m1 [expr {$x - 0.3}] [expr {$s_y - $s_half - 1.4}] [expr {$x + 0.3}] [expr {$s_y - $s_half - 0.1}]
    } else {
        lappend rsil $k
    }
}

# Guard rings: substrate ties around each row
proc ring {left low right high} {
    foreach {x1 y1 x2 y2} [list \
            $left $low $right [expr {$low + 0.3}] \
            $left [expr {$high - 0.3}] $right $high \
            $left $low [expr {$left + 0.3}] $high \
            [expr {$right - 0.3}] $low $right $high] {
        rect psd [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        rect psc $x1 $y1 $x2 $y2
    }
}
set g_left [expr {[r_x -$r_last] - $r_width / 2 - 1.1}]
set g_right [expr {[r_x $r_last] + $r_width / 2 + 1.1}]
set g_low [expr {$r_y - $r_half - 1.4}]
set g_high [expr {$r_y + $r_half + 1.4}]
ring $g_left $g_low $g_right $g_high
set s_left [expr {[s_x -$s_last] - 2.1}]
set s_right [expr {[s_x $s_last] + 2.1}]
set s_high [expr {$s_y + $s_half + 1.4}]
ring $s_left [expr {$s_y - $s_half - 1.4}] $s_right $s_high
# the rsil ring to the row's ring on Metal1, at both ends
foreach xs [list [expr {$s_left + 0.15}] [expr {$s_right - 0.15}]] {
    rect m1 [expr {$xs - 0.25}] [expr {$s_high - 0.3}] [expr {$xs + 0.25}] [expr {$g_low + 0.3}]
}

# Series chains, zig-zag: units n and n+1 join at the bottom for even n and
# at the top for odd n. Tracks on Metal3, stubs from the heads on Metal2.
set track [dict create R2a_top [expr {$r_y + $r_half + 2.25}] R1_top [expr {$r_y + $r_half + 3.25}] \
        R2T [expr {$r_y + $r_half + 4.25}] \
        R2a_bottom [expr {$r_y - $r_half - 2.25}] R1_bottom [expr {$r_y - $r_half - 3.25}] \
        RS [expr {$r_y - $r_half - 4.25}] PT [expr {$r_y - $r_half - 5.25}]]
set track_h 0.5

# Metal2 from a head (reach from the row's axis) to a track, via2 on the track
proc stub {x row_y reach side track_y} {
    if {$side eq "top"} {
        rect m2 [expr {$x - 0.2}] [expr {$row_y + $reach}] [expr {$x + 0.2}] [expr {$track_y + 0.25}]
    } else {
        rect m2 [expr {$x - 0.2}] [expr {$track_y - 0.25}] [expr {$x + 0.2}] [expr {$row_y - $reach}]
    }
    cut via2 $x $track_y
}

proc r_stub {k side track_y} {
    global r_y r_half
    stub [r_x $k] $r_y [expr {$r_half + 0.2}] $side $track_y
}

proc segment {x1 x2 track_y} {
    rect m3 [expr {min($x1, $x2) - 0.25}] [expr {$track_y - 0.25}] [expr {max($x1, $x2) + 0.25}] [expr {$track_y + 0.25}]
}

# Joins a chain; its free ends are the first unit's top head and the last
# one's top head for an even count, bottom head for an odd one.
proc chain {units name} {
    global track
    set top [dict get $track ${name}_top]
    set bottom [dict get $track ${name}_bottom]
    for {set n 0} {$n < [llength $units] - 1} {incr n} {
        set a [lindex $units $n]
        set b [lindex $units [expr {$n + 1}]]
        if {$n % 2 == 0} {
            set side bottom
            set y $bottom
        } else {
            set side top
            set y $top
        }
        r_stub $a $side $y
        r_stub $b $side $y
        segment [r_x $a] [r_x $b] $y
    }
}

proc free_side {units} {
    return [expr {[llength $units] % 2 == 0 ? "top" : "bottom"}]
}

chain $r1 R1
chain $r2a R2a

# E2: R1's first unit, left along its top track, past R2a's first unit so
# as to clear the R2T track, and up to the E2 trunk
set e2_x [expr {[r_x [lindex $r2a 0]] - 1.5}]
set y [dict get $track R1_top]
r_stub [lindex $r1 0] top $y
segment $e2_x [r_x [lindex $r1 0]] $y
set yb [dict get $trunk_bottom E2]
rect m3 [expr {$e2_x - 0.2}] $y [expr {$e2_x + 0.2}] [expr {$yb + $trunk_h}]
cut via3 $e2_x [expr {$yb + $trunk_h / 2}]

# E: the last units of R1 and R2a (9 and 21, both end on the bottom) along
# their bottom tracks, right to the E line and up to the E trunk
set e_x [expr {$g_right + 0.8}]
foreach {units name} [list $r1 R1 $r2a R2a] {
    set side [free_side $units]
    set y [dict get $track ${name}_$side]
    r_stub [lindex $units end] $side $y
    segment [r_x [lindex $units end]] $e_x $y
}
set yb [dict get $trunk_bottom E]
rect m3 [expr {$e_x - 0.2}] [expr {[dict get $track R1_bottom] - 0.25}] [expr {$e_x + 0.2}] [expr {$yb + $trunk_h}]
cut via3 $e_x [expr {$yb + $trunk_h / 2}]

# R2T: R2a's first unit and the tail's top head on a track above R1's
set y [dict get $track R2T]
r_stub [lindex $r2a 0] top $y
r_stub $tail_position top $y
segment [r_x [lindex $r2a 0]] [r_x $tail_position] $y

# RS: the tail's bottom head and the rsil chain's first unit, on a track
# between the rows
set y [dict get $track RS]
r_stub $tail_position bottom $y
stub [s_x [lindex $rsil 0]] $s_y [expr {$s_half + 0.2}] top $y
segment [r_x $tail_position] [s_x [lindex $rsil 0]] $y

# rsil chain: neighbours joined head to head on Metal2, at the bottom for
# even n and at the top for odd n
for {set n 0} {$n < [llength $rsil] - 1} {incr n} {
    set xa [s_x [lindex $rsil $n]]
    set xb [s_x [lindex $rsil [expr {$n + 1}]]]
    set yh [expr {$n % 2 == 0 ? $s_y - $s_half - 0.2 : $s_y + $s_half + 0.2}]
    rect m2 [expr {min($xa, $xb) - 0.43}] [expr {$yh - 0.145}] [expr {max($xa, $xb) + 0.43}] [expr {$yh + 0.145}]
}

# PT: the rsil chain's last unit (12 units end on top), left along a track
# between the rows
set pt_x [expr {$g_left + 0.5}]
set y [dict get $track PT]
stub [s_x [lindex $rsil end]] $s_y [expr {$s_half + 0.2}] [free_side $rsil] $y
segment $pt_x [s_x [lindex $rsil end]] $y

# bottom trunks
rect m4 [expr {$e2_x - 0.2}] [dict get $trunk_bottom E2] [expr {$last_x + 0.5 + 0.2}] [expr {[dict get $trunk_bottom E2] + $trunk_h}]
rect m4 [expr {$first_x - 0.5 - 0.2}] [dict get $trunk_bottom E] [expr {$e_x + 0.2}] [expr {[dict get $trunk_bottom E] + $trunk_h}]

# AVSS: guard ring to the array's bottom ring on Metal1, at the array's
# outer tie columns, since the row is wider than the array
foreach xs [list $x_left $x_right] {
    rect m1 [expr {$xs - 0.25}] [expr {$g_high - 0.3}] [expr {$xs + 0.25}] [expr {$y_bottom + 0.15}]
}

# ---------------------------------------------------------------------------
# Ports and the probed inner net
# ---------------------------------------------------------------------------
pin VBG m4 [expr {$first_x - 2.25}] [dict get $trunk_top VBG] [expr {$first_x - 1.25}] [expr {[dict get $trunk_top VBG] + $trunk_h}]
pin C1 m4 [expr {$first_x - 2.25}] [dict get $trunk_top C1] [expr {$first_x - 1.25}] [expr {[dict get $trunk_top C1] + $trunk_h}]
pin C2 m4 [expr {$first_x - 2.25}] [dict get $trunk_top C2] [expr {$first_x - 1.25}] [expr {[dict get $trunk_top C2] + $trunk_h}]
pin C3 m4 [expr {$first_x - 2.25}] [dict get $trunk_top C3] [expr {$first_x - 1.25}] [expr {[dict get $trunk_top C3] + $trunk_h}]
pin E m4 [expr {$e_x - 0.2}] [dict get $trunk_bottom E] [expr {$e_x + 0.2}] [expr {[dict get $trunk_bottom E] + $trunk_h}]
pin PT m3 [expr {$pt_x - 0.25}] [expr {[dict get $track PT] - 0.25}] [expr {$pt_x + 0.75}] [expr {[dict get $track PT] + 0.25}]
pin AVSS m1 $g_left [expr {$g_high - 0.3}] [expr {$g_left + 0.3}] $g_high
# E2 is inner, but the benches probe xcore.e2: a label keeps its name
box values [expr {$e2_x - 0.2}] [dict get $trunk_bottom E2] [expr {$e2_x + 0.2}] [expr {[dict get $trunk_bottom E2] + $trunk_h}]
label E2 c m4

select top cell
file mkdir build/layout
gds write build/layout/vref_core_magic.gds
quit -noprompt
