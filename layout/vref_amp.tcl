# vref_amp layout: folded-cascode error amplifier on IHP SG13G2
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/vref_amp.tcl
# Writes build/layout/vref_amp_magic.gds; layout/vref_amp.mk adds EXTBlock to it.

# A fixed seed keeps the generated cell names, and so the GDS, the same from run to run.
random seed 1

drc off
load vref_amp -force
units microns

proc rect {type x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $type
}

proc square {type x y {half 0.15}} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# one generated cell for each size, placed by its origin
proc device {type args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$type scratch {*}$args
    select cell scratch
    set def [instance list celldef]
    delete
    return $def
}

proc place {def name x y} {
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# well or substrate tie: diffusion, contacts 0.07 inside it (Cnt.c), M1 over all
proc tie {contact diffusion x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}

# via1 from a strip or bar up to the M2 over it
proc tap {x y} {
    square via1 $x $y
}

# M2 track from x1 to the spine line at x2, via2 there
proc track {x1 x2 y} {
    rect m2 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.3}] [expr {$y + 0.15}]
    square via2 $x2 $y
}

# Device sizes. A generated MOS unit's origin is its gate's centre; its strips
# sit L/2 + 0.19 to either side, from W/2 + 0.025 below to W/2 - 0.165 above,
# and its gate contact bar ends W/2 + 0.205 up.
# The generator hangs on a unit with both W and L over 28 um, so MM is drawn
# as 24 um wide units.
set mirror_w 24.0
set mirror_l 40.0
set nmos_mirror [device sg13_hv_nmos w $mirror_w l $mirror_l nf 1 guard 0 topc 1 botc 0 \
    viasrc 0 viadrn 0 viagate 0 doports 0]
set cascode_w 6.0
set cascode_l 1.0
set pmos_cascode [device sg13_hv_pmos w $cascode_w l $cascode_l nf 1 guard 0 topc 1 botc 0 \
    viasrc 0 viadrn 0 viagate 0 doports 0]
set source_w 24.0
set source_l 8.0
set pmos_source [device sg13_hv_pmos w $source_w l $source_l nf 1 guard 0 topc 1 botc 0 \
    viasrc 0 viadrn 0 viagate 0 doports 0]
set resistor_w 3.0
set resistor_length 40.0
set resistors [device rppd w $resistor_w l $resistor_length nx 14 guard 0 bar 0 vias 0 doports 0]
# Magic's generator stops a cap_cmim at 30 um a side; the kit allows 5625 um2 (MIM.g).
set capacitor [device cap_cmim w 60 l 60 wmax 0 lmax 0]

# every row is centred on one axis
set centre 208.0

# Spine of M3 lines beside the rows; the ports are its lower ends
set spine_x 416.0
set spine_top [dict create AVSS 31.0 EAO 42.0 DM 38.0 F1 59.8 F2 61.8 VCP 42.5 IBP 72.3 AVDD 73.4]
set index 0
foreach net {AVSS EAO DM F1 F2 VCP IBP AVDD} {
    set x [expr {$spine_x + 1.2 * $index}]
    dict set spine $net $x
    rect m3 [expr {$x - 0.3}] 0.3 [expr {$x + 0.3}] [dict get $spine_top $net]
    box [expr {$x - 0.3}]um 0.3um [expr {$x + 0.3}]um 1.3um
    label $net c m3
    # DM is inner: its label names it for the placement test, with no port
    if {$net ne "DM"} {
        port make
    }
    incr index
}

# Mirror MM1/MM2: D A B B A A B B A D, 24/40 units, four a side.
# Units of a row sit at the width of their ThickGateOx, so that it merges (TGO.e).
set half_w [expr {$mirror_w / 2.0}]
set strip_x [expr {$mirror_l / 2.0 + 0.19}]
set y_mm [expr {2.7 + $half_w + 1.9}]
set roles {D A B B A A B B A D}
set last [expr {[llength $roles] - 1}]
for {set k 0} {$k <= $last} {incr k} {
    set x [expr {$centre + ($k - $last / 2.0) * ($mirror_l + 1.2)}]
    set mirror_x($k) $x
    place $nmos_mirror mirror$k $x $y_mm
}
set strip_bottom [expr {$y_mm - $half_w - 0.025}]
set strip_top [expr {$y_mm + $half_w - 0.165}]
set gate_top [expr {$y_mm + $half_w + 0.205}]
set track_eao [expr {$y_mm}]
set track_dm [expr {$y_mm + 3.0}]

# substrate ties below and above the row
set tie_left [expr {$mirror_x(0) - $mirror_l / 2.0 - 0.34}]
set tie_right [expr {$mirror_x($last) + $mirror_l / 2.0 + 0.34}]
set tie_low [expr {$y_mm + $half_w + 1.8}]
tie hvpsc hvpsd $tie_left 2.0 $tie_right 2.7
tie hvpsc hvpsd $tie_left $tie_low $tie_right [expr {$tie_low + 0.7}]
foreach y [list 2.35 [expr {$tie_low + 0.35}]] {
    rect m1 $tie_right [expr {$y - 0.35}] [expr {$spine_x - 1.0}] [expr {$y + 0.35}]
    tap [expr {$spine_x - 1.3}] $y
    rect m2 [expr {$spine_x - 1.45}] [expr {$y - 0.15}] [expr {[dict get $spine AVSS] + 0.3}] [expr {$y + 0.15}]
    square via2 [dict get $spine AVSS] $y
}

for {set k 0} {$k <= $last} {incr k} {
    set x $mirror_x($k)
    set role [lindex $roles $k]
    set left [expr {$x - $strip_x}]
    set right [expr {$x + $strip_x}]
    # sources straight down to the tie
    rect m1 [expr {$right - 0.13}] 2.0 [expr {$right + 0.13}] $strip_bottom
    switch $role {
        D {
            rect m1 [expr {$left - 0.13}] 2.0 [expr {$left + 0.13}] $strip_bottom
            # dummy gate onto its inner strip
            if {$k == 0} {
                rect m1 [expr {$right - 0.49}] [expr {$strip_top - 0.2}] [expr {$right + 0.13}] $gate_top
            } else {
                rect m1 [expr {$left - 0.13}] [expr {$strip_top - 0.2}] [expr {$left + 0.49}] $gate_top
            }
        }
        A { tap $left $track_eao }
        B { tap $left $track_dm }
    }
    if {$role ne "D"} {
        # gate stub up to the DM gate bar
        rect m1 [expr {$x - 0.5}] [expr {$y_mm + $half_w + 0.045}] [expr {$x + 0.5}] [expr {$y_mm + $half_w + 1.0}]
    }
}
set gate_bar [expr {$y_mm + $half_w + 0.85}]
rect m1 [expr {$mirror_x(1) - 0.5}] [expr {$gate_bar - 0.15}] [expr {$mirror_x(8) + 0.5}] [expr {$gate_bar + 0.15}]
# gate bar to the DM track, in the gap between the two middle units
tap $centre $gate_bar
rect m2 [expr {$centre - 0.15}] [expr {$track_dm - 0.15}] [expr {$centre + 0.15}] [expr {$gate_bar + 0.15}]

track [expr {$mirror_x(1) - $strip_x}] [dict get $spine EAO] $track_eao
track [expr {$mirror_x(2) - $strip_x}] [dict get $spine DM] $track_dm

# Cascodes MC1/MC2: [D A] [B B] [A A] [B B] [A D], five wells, MC1's four on F1, MC2's on F2,
# 6/1 units; a 2 um pitch inside a well, so that the pSD of neighbours overlaps (pSD.b)
set half_w [expr {$cascode_w / 2.0}]
set strip_x [expr {$cascode_l / 2.0 + 0.19}]
set well_low [expr {$tie_low + 0.7 + 1.1}]
set well_tie [expr {$well_low + 0.62}]
# Activ 1.685 um above the well tie; it starts W/2 + 0.095 below the gate's centre
set y_mc [expr {$well_tie + 0.7 + 1.685 + $half_w + 0.095}]
set offsets {0 2.0 7.0 9.0 14.0 16.0 21.0 23.0 28.0 30.0}
set roles {D A B B A A B B A D}
for {set k 0} {$k < 10} {incr k} {
    set x [expr {$centre + [lindex $offsets $k] - 15.0}]
    set cascode_x($k) $x
    place $pmos_cascode cascode$k $x $y_mc
}
set strip_bottom [expr {$y_mc - $half_w - 0.025}]
set strip_top [expr {$y_mc + $half_w - 0.165}]
set gate_top [expr {$y_mc + $half_w + 0.205}]
set track [dict create EAO [expr {$y_mc - 1.8}] DM [expr {$y_mc - 0.6}] F1 [expr {$y_mc + 0.6}] F2 [expr {$y_mc + 1.8}]]

# wells with their ties below the units
foreach {first last} {0 1 2 3 4 5 6 7 8 9} {
    set x1 [expr {$cascode_x($first) - 1.46}]
    set x2 [expr {$cascode_x($last) + 1.46}]
    rect nwell $x1 $well_low $x2 [expr {$y_mc + $half_w + 0.525}]
    tie hvnsc hvnsd [expr {$x1 + 0.62}] $well_tie [expr {$x2 - 0.62}] [expr {$well_tie + 0.7}]
}

for {set k 0} {$k < 10} {incr k} {
    set x $cascode_x($k)
    set role [lindex $roles $k]
    set left [expr {$x - $strip_x}]
    set right [expr {$x + $strip_x}]
    # sources down to the well tie
    rect m1 [expr {$right - 0.13}] [expr {$well_tie + 0.18}] [expr {$right + 0.13}] $strip_bottom
    switch $role {
        D {
            rect m1 [expr {$left - 0.13}] [expr {$well_tie + 0.18}] [expr {$left + 0.13}] $strip_bottom
            if {$k == 0} {
                rect m1 [expr {$x + 0.3}] [expr {$strip_top - 0.2}] [expr {$right + 0.13}] $gate_top
            } else {
                rect m1 [expr {$left - 0.13}] [expr {$strip_top - 0.2}] [expr {$x - 0.3}] $gate_top
            }
        }
        A {
            tap $left [dict get $track EAO]
            tap $right [dict get $track F1]
        }
        B {
            tap $left [dict get $track DM]
            tap $right [dict get $track F2]
        }
    }
    if {$role ne "D"} {
        rect m1 [expr {$x - 0.3}] [expr {$y_mc + $half_w + 0.045}] [expr {$x + 0.3}] [expr {$y_mc + $half_w + 1.0}]
    }
}
set gate_bar [expr {$y_mc + $half_w + 0.85}]
rect m1 [expr {$cascode_x(1) - 0.3}] [expr {$gate_bar - 0.15}] [expr {$spine_x - 1.0}] [expr {$gate_bar + 0.15}]
tap [expr {$spine_x - 1.3}] $gate_bar
track [expr {$spine_x - 1.3}] [dict get $spine VCP] $gate_bar

track [expr {$cascode_x(1) - $strip_x}] [dict get $spine EAO] [dict get $track EAO]
track [expr {$cascode_x(2) - $strip_x}] [dict get $spine DM] [dict get $track DM]
track [expr {$cascode_x(1) + $strip_x}] [dict get $spine F1] [dict get $track F1]
track [expr {$cascode_x(2) + $strip_x}] [dict get $spine F2] [dict get $track F2]

# Sources MB1/MB2: D ABBA ABBA ABBA ABBA D, 24/8 units in one AVDD well, pSD edges overlapping
set half_w [expr {$source_w / 2.0}]
set strip_x [expr {$source_l / 2.0 + 0.19}]
set well_low [expr {$y_mc + $cascode_w / 2.0 + 0.525 + 2.175}]
set tie_y [expr {$well_low + 0.97}]
set y_mb [expr {$tie_y + 0.35 + 1.685 + $half_w + 0.095}]
set roles {D A B B A A B B A A B B A A B B A D}
set last [expr {[llength $roles] - 1}]
for {set k 0} {$k <= $last} {incr k} {
    set x [expr {$centre + ($k - $last / 2.0) * ($source_l + 1.0)}]
    set source_x($k) $x
    place $pmos_source source$k $x $y_mb
}
set strip_bottom [expr {$y_mb - $half_w - 0.025}]
set strip_top [expr {$y_mb + $half_w - 0.165}]
set gate_top [expr {$y_mb + $half_w + 0.205}]
set track [dict create S1 [expr {$y_mb - 3.6}] S2 [expr {$y_mb - 1.6}] F1 [expr {$y_mb + 0.4}] F2 [expr {$y_mb + 2.4}]]

# Well ties below the units and above the gate bar: no part of a 24 um unit
# may lie over 20 um from one (LU.a)
set top_tie_y [expr {$y_mb + $half_w + 1.95}]
set well_left [expr {$source_x(0) - $source_l / 2.0 - 0.96}]
set well_right [expr {$source_x($last) + $source_l / 2.0 + 0.96}]
set well_high [expr {$top_tie_y + 0.35 + 0.62}]
rect nwell $well_left $well_low $well_right $well_high
foreach y [list $tie_y $top_tie_y] {
    tie hvnsc hvnsd [expr {$well_left + 0.62}] [expr {$y - 0.35}] [expr {$well_right - 0.62}] [expr {$y + 0.35}]
    tap [expr {$well_right - 1.0}] $y
    track [expr {$well_right - 1.0}] [dict get $spine AVDD] $y
}

for {set k 0} {$k <= $last} {incr k} {
    set x $source_x($k)
    set role [lindex $roles $k]
    set left [expr {$x - $strip_x}]
    set right [expr {$x + $strip_x}]
    switch $role {
        D {
            rect m1 [expr {$left - 0.13}] [expr {$tie_y - 0.17}] [expr {$left + 0.13}] $strip_bottom
            rect m1 [expr {$right - 0.13}] [expr {$tie_y - 0.17}] [expr {$right + 0.13}] $strip_bottom
            if {$k == 0} {
                rect m1 [expr {$right - 0.49}] [expr {$strip_top - 0.2}] [expr {$right + 0.13}] $gate_top
            } else {
                rect m1 [expr {$left - 0.13}] [expr {$strip_top - 0.2}] [expr {$left + 0.49}] $gate_top
            }
        }
        A {
            tap $left [dict get $track F1]
            tap $right [dict get $track S1]
        }
        B {
            tap $left [dict get $track F2]
            tap $right [dict get $track S2]
        }
    }
    if {$role ne "D"} {
        rect m1 [expr {$x - 0.3}] [expr {$y_mb + $half_w + 0.045}] [expr {$x + 0.3}] [expr {$y_mb + $half_w + 1.0}]
    }
}
set gate_bar [expr {$y_mb + $half_w + 0.85}]
rect m1 [expr {$source_x(1) - 0.3}] [expr {$gate_bar - 0.15}] [expr {$source_x(16) + 0.3}] [expr {$gate_bar + 0.15}]
tap [expr {$source_x(16)}] $gate_bar
track $source_x(16) [dict get $spine IBP] $gate_bar

track [expr {$source_x(1) - $strip_x}] [dict get $spine F1] [dict get $track F1]
track [expr {$source_x(2) - $strip_x}] [dict get $spine F2] [dict get $track F2]
rect m2 [expr {$source_x(1) + $strip_x - 0.15}] [expr {[dict get $track S1] - 0.15}] \
    [expr {$source_x(16) + $strip_x + 0.15}] [expr {[dict get $track S1] + 0.15}]
rect m2 [expr {$source_x(2) + $strip_x - 0.15}] [expr {[dict get $track S2] - 0.15}] \
    [expr {$source_x(15) + $strip_x + 0.15}] [expr {[dict get $track S2] + 0.15}]
# the sources S1 and S2 are inner, labelled for the placement test
foreach net {S1 S2} {
    set y [dict get $track $net]
    box [expr {$source_x(8) - 0.15}]um [expr {$y - 0.15}]um [expr {$source_x(8) + 0.15}]um [expr {$y + 0.15}]um
    label $net c m2
}

# Degeneration RS1/RS2: 14 strips, dummy ABBA ABBA ABBA dummy, six 3 x 40 um units each;
# the foot of the array 2.4 um above the source well
set half [expr {$resistor_length / 2.0}]
set y_rs [expr {$well_high + 2.4 + $half + 1.1}]
place $resistors resistors $centre $y_rs
for {set i 0} {$i < 14} {incr i} {
    set resistor_x($i) [expr {$centre + ($i - 6.5) * ($resistor_w + 0.48)}]
}
# M1 on a head, to 0.02 inside the strip's edges
set pad [expr {$resistor_w / 2.0 - 0.02}]
set top_pad [expr {$y_rs + $half + 0.2}]
set bottom_pad [expr {$y_rs - $half - 0.2}]
set top_via [expr {$y_rs + $half + 0.8}]
set bottom_via [expr {$y_rs - $half - 0.8}]
set top_edge [expr {$y_rs + $half + 1.1}]
set bottom_edge [expr {$y_rs - $half - 1.1}]

# M1 landing on every head, beyond its contacts
for {set i 0} {$i < 14} {incr i} {
    set x $resistor_x($i)
    rect m1 [expr {$x - $pad}] $top_pad [expr {$x + $pad}] $top_edge
    rect m1 [expr {$x - $pad}] $bottom_edge [expr {$x + $pad}] $bottom_pad
}

# neighbours joined in M1, others in M2 over the heads between them
proc join_m1 {a b y1 y2} {
    global resistor_x pad
    rect m1 [expr {$resistor_x($a) - $pad}] $y1 [expr {$resistor_x($b) + $pad}] $y2
}
proc join_m2 {a b y} {
    global resistor_x
    tap $resistor_x($a) $y
    tap $resistor_x($b) $y
    rect m2 [expr {$resistor_x($a) - 0.15}] [expr {$y - 0.15}] [expr {$resistor_x($b) + 0.15}] [expr {$y + 0.15}]
}
# RS1 (A) is strips 1 4 5 8 9 12, RS2 (B) strips 2 3 6 7 10 11. Each enters at the bottom of its
# first strip (AVDD) and leaves at the bottom of its last, linked top, bottom, top, ... between.
foreach {a b} {1 4 5 8 9 12} { join_m2 $a $b $top_via }
foreach {a b} {2 3 6 7 10 11} { join_m1 $a $b $top_pad $top_edge }
foreach {a b} {4 5 8 9 1 2} { join_m1 $a $b $bottom_edge $bottom_pad }
foreach {a b} {3 6 7 10} { join_m2 $a $b $bottom_via }

# chain ends down to the source row in M3: AVDD to the upper well tie, S1 and S2 to their tracks
proc drop {x y_from y_to} {
    tap $x $y_from
    rect m2 [expr {$x - 0.15}] [expr {$y_from - 1.1}] [expr {$x + 0.15}] [expr {$y_from + 0.15}]
    square via2 $x [expr {$y_from - 0.95}]
    rect m3 [expr {$x - 0.3}] [expr {$y_to - 0.3}] [expr {$x + 0.3}] [expr {$y_from - 0.65}]
    square via2 $x $y_to
}
set avdd_x [expr {($resistor_x(1) + $resistor_x(2)) / 2.0}]
drop $avdd_x $bottom_via $top_tie_y
rect m2 [expr {$avdd_x - 0.15}] [expr {$top_tie_y - 0.15}] [expr {$avdd_x + 0.85}] [expr {$top_tie_y + 0.15}]
tap [expr {$avdd_x + 0.7}] $top_tie_y
drop $resistor_x(12) $bottom_via [dict get $track S1]
drop $resistor_x(11) $bottom_via [dict get $track S2]

# dummies 0 and 13 on substrate ties at the sides of the array, 1.6 um out from its pSD
set tie_gap [expr {$resistor_w / 2.0 + 1.78}]
foreach {i x1 x2} [list 0 [expr {$resistor_x(0) - $tie_gap - 0.7}] [expr {$resistor_x(0) - $tie_gap}] \
        13 [expr {$resistor_x(13) + $tie_gap}] [expr {$resistor_x(13) + $tie_gap + 0.7}]] {
    tie psc psd $x1 [expr {$y_rs - $half}] $x2 [expr {$y_rs + $half}]
    rect m1 $x1 $bottom_edge $x2 $top_edge
    set x $resistor_x($i)
    foreach {y1 y2} [list $top_pad $top_edge $bottom_edge $bottom_pad] {
        if {$i == 0} {
            rect m1 $x1 $y1 [expr {$x + $pad}] $y2
        } else {
            rect m1 [expr {$x - $pad}] $y1 $x2 $y2
        }
    }
}

# C_comp: four 60 x 60 um MIM units, top plates EAO, bottom plates AVSS
set cap_left [expr {$spine_x + 14.0}]
set cap_pitch 64.2
for {set row 0} {$row < 2} {incr row} {
    for {set column 0} {$column < 2} {incr column} {
        set x [expr {$cap_left + 30.6 + $column * $cap_pitch}]
        set y [expr {0.5 + 30.6 + $row * $cap_pitch}]
        place $capacitor capacitor[expr {2 * $row + $column}] $x $y
    }
}
set middle_x [expr {$cap_left + 61.2 + 1.5}]
set middle_y [expr {0.5 + 61.2 + 1.5}]

# bottom plates joined across the gaps in M5
rect m5 [expr {$middle_x - 2.0}] 20.0 [expr {$middle_x + 2.0}] 40.0
rect m5 [expr {$middle_x - 2.0}] 84.2 [expr {$middle_x + 2.0}] 104.2
rect m5 [expr {$cap_left + 20.0}] [expr {$middle_y - 2.0}] [expr {$cap_left + 40.0}] [expr {$middle_y + 2.0}]
rect m5 [expr {$cap_left + 84.2}] [expr {$middle_y - 2.0}] [expr {$cap_left + 104.2}] [expr {$middle_y + 2.0}]
# top plates joined across the gaps in TopMetal1
rect m6 [expr {$middle_x - 5.0}] 25.0 [expr {$middle_x + 5.0}] 35.0
rect m6 [expr {$middle_x - 5.0}] 89.2 [expr {$middle_x + 5.0}] 99.2
rect m6 [expr {$cap_left + 25.0}] [expr {$middle_y - 5.0}] [expr {$cap_left + 35.0}] [expr {$middle_y + 5.0}]
rect m6 [expr {$cap_left + 89.2}] [expr {$middle_y - 5.0}] [expr {$cap_left + 99.2}] [expr {$middle_y + 5.0}]

# AVSS: M5 tab off the lower left plate, M4 to the spine
rect m5 [expr {$cap_left - 4.0}] 3.0 $cap_left 7.0
rect via4 [expr {$cap_left - 3.5}] 3.5 [expr {$cap_left - 1.5}] 6.5
rect m4 [expr {[dict get $spine AVSS] - 0.3}] 3.0 [expr {$cap_left - 1.0}] 7.0
square via3 [dict get $spine AVSS] 5.0

# EAO: TopMetal1 strap off the lower left plate to an M5 island, M4 to the spine
rect m6 [expr {$cap_left - 6.6}] 38.0 [expr {$cap_left + 5.0}] 42.0
rect m5 [expr {$cap_left - 9.5}] 38.2 [expr {$cap_left - 3.0}] 41.8
rect via5 [expr {$cap_left - 5.8}] 38.8 [expr {$cap_left - 3.6}] 41.2
rect via4 [expr {$cap_left - 9.0}] 38.8 [expr {$cap_left - 7.4}] 41.2
rect m4 [expr {[dict get $spine EAO] - 0.3}] 38.2 [expr {$cap_left - 7.0}] 41.8
square via3 [dict get $spine EAO] 40.0

select top cell
gds write build/layout/vref_amp_magic.gds
quit -noprompt
