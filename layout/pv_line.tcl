# =============================================================================
# pv_line.tcl  Magic script drawing the Pirvel delay line
# =============================================================================

# -----------------------------------------------------------------------------
# Device widths (um)
# -----------------------------------------------------------------------------
# Every device is sg13_lv at L = 0.13 um, as in the xschem leaves. The stop
# stage's isolation inverter (XM6, XM7, XM10) can take any width from 0.15 to
# 0.8 um without other changes, because its diffusion grows away from the
# channel. Above 0.8 um XM10 runs into the footer's gate contact.
array set width {
    start.XM1   0.70
    start.XM2   0.80
    start.XM3   0.80
    start.XM4   0.90
    start.XM5   0.60
    start.XM6   0.30
    start.XM7   0.30
    start.XM8   0.30
    start.XM9   0.30
    start.XM10  0.30
    start.XM11  0.30
    start.XM12  0.15
    start.XM13  0.15
    stop.XM1    1.20
    stop.XM2    0.80
    stop.XM3    0.80
    stop.XM4    0.90
    stop.XM5    0.60
    stop.XM6    0.30
    stop.XM7    0.26
    stop.XM8    0.30
    stop.XM9    0.20
    stop.XM10   0.60
}

# -----------------------------------------------------------------------------
# Pair geometry (um)
# -----------------------------------------------------------------------------
set pairs      66
set pitch      4.06
set start_row  4.77
set n_bottom   0.63
set p_top      3.66
set poly_low   0.45
set poly_high  3.84

# Left edges of the gate columns. The stop stage uses g1 for its isolation
# inverter, g2 for that inverter's held-on foot and g6 for its enable inverter.
array set column {
    g1 0.475  g2 1.045  g3 1.585  g4 1.895  g5 2.405  g6 2.945  g7 3.485
}

# Channel tracks: centre of the poly contact and of the Metal2 track
array set track {
    low 1.15  t1 1.65  t2 2.13  t3 2.54  t4 2.95
}

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir

# load would take up an old copy and paint over it
file delete -force pv_line_pair.mag pv_line.mag

# =============================================================================
# Drawing primitives
# =============================================================================
# Every coordinate is in um, and y is taken from the row origin in $row.
set row 0.0

proc rect {layer x1 y1 x2 y2} {
    global row
    set y1 [expr {$y1 + $row}]
    set y2 [expr {$y2 + $row}]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Diffusion contact with its Metal1 end caps, lower left corner at x y
proc contact {type x y} {
    rect $type $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m1 $x [expr {$y - 0.05}] [expr {$x + 0.16}] [expr {$y + 0.21}]
}

# Via centred on x y. The lower metal takes its end caps vertically, the
# upper one along the track.
proc via {cut x y} {
    lassign [dict get {via1 {m1 m2} via2 {m2 m3}} $cut] lower upper
    rect $lower [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect $upper [expr {$x - 0.145}] [expr {$y - 0.10}]  [expr {$x + 0.145}] [expr {$y + 0.10}]
    rect $cut   [expr {$x - 0.10}]  [expr {$y - 0.10}]  [expr {$x + 0.10}]  [expr {$y + 0.10}]
}

# Via1 landing on a poly contact, with its Metal1 grown to the minimum area
# (M1.d) in the free direction: up, down, or horizontally to x_to.
proc pad_via {x level grow {x_to 0}} {
    global track
    set y $track($level)
    via via1 $x $y
    switch $grow {
        up    {rect m1 [expr {$x - 0.105}] $y [expr {$x + 0.105}] [expr {$y + 0.30}]}
        down  {rect m1 [expr {$x - 0.105}] [expr {$y - 0.30}] [expr {$x + 0.105}] $y}
        side  {rect m1 [expr {min($x, $x_to)}] [expr {$y - 0.145}] [expr {max($x, $x_to)}] [expr {$y + 0.145}]}
    }
}

# Gate column from y1 to y2
proc poly_line {col y1 y2} {
    global column
    set x $column($col)
    rect poly $x $y1 [expr {$x + 0.13}] $y2
}

# Poly contact on a gate column. The pad reaches 0.17 um to one side
# (side l or r), so that the neighbouring column keeps its spacing.
proc gate_contact {col side level} {
    global column track
    set x $column($col)
    set y $track($level)
    if {$side eq "l"} {set x1 [expr {$x - 0.17}]} else {set x1 $x}
    rect poly $x1 [expr {$y - 0.15}] [expr {$x1 + 0.30}] [expr {$y + 0.15}]
    set cx [expr {$x1 + 0.07}]
    rect pc $cx [expr {$y - 0.08}] [expr {$cx + 0.16}] [expr {$y + 0.08}]
    rect m1 $cx [expr {$y - 0.13}] [expr {$cx + 0.16}] [expr {$y + 0.13}]
    return [expr {$cx + 0.08}]
}

# Diffusion of one strip, from a list of {x1 x2 w_left w_right kind}. Each
# region keeps its neighbouring gate's width for 0.23 um (Act.c). A contacted
# region (kind c) is 0.30 um wide in its middle, set back 0.07 um from a gate
# narrower than that (Gat.d).
proc strip {layer y_ref direction regions} {
    foreach region $regions {
        lassign $region x1 x2 left right kind
        set pieces {}
        if {$left > 0} {lappend pieces [list $x1 [expr {min($x2, $x1 + 0.23)}] $left]}
        if {$right > 0} {lappend pieces [list [expr {max($x1, $x2 - 0.23)}] $x2 $right]}
        if {$kind eq "c"} {
            set a [expr {($left > 0 && $left < 0.30) ? $x1 + 0.07 : $x1}]
            set b [expr {($right > 0 && $right < 0.30) ? $x2 - 0.07 : $x2}]
            lappend pieces [list $a $b 0.30]
        } else {
            lappend pieces [list $x1 $x2 [expr {min($left, $right)}]]
        }
        foreach piece $pieces {
            lassign $piece a b w
            if {$direction eq "up"} {
                rect $layer $a $y_ref $b [expr {$y_ref + $w}]
            } else {
                rect $layer $a [expr {$y_ref - $w}] $b $y_ref
            }
        }
    }
}

# Gate diffusion under every listed column
proc gates {layer y_ref direction list} {
    global column
    foreach {col w} $list {
        set x $column($col)
        if {$direction eq "up"} {
            rect $layer $x $y_ref [expr {$x + 0.13}] [expr {$y_ref + $w}]
        } else {
            rect $layer $x [expr {$y_ref - $w}] [expr {$x + 0.13}] $y_ref
        }
    }
}

# Rails, taps and well of one row, with a Metal1 to Metal3 stack on each rail
proc row_frame {} {
    global pitch
    rect m1   0 0.00 $pitch 0.36
    rect m1   0 3.93 $pitch 4.29
    rect m3   0 0.00 $pitch 0.36
    rect m3   0 3.93 $pitch 4.29
    rect psd  0 0.00 $pitch 0.30
    rect psc  0.10 0.07 3.96 0.23
    rect nsd  0 3.99 $pitch 4.29
    rect nsc  0.10 4.06 3.96 4.22
    rect nwell 0 1.90 $pitch 4.53
    foreach y {0.18 4.11} {
        rect m2 3.25 [expr {$y - 0.10}] 3.97 [expr {$y + 0.10}]
        rect via1 3.30 [expr {$y - 0.10}] 3.50 [expr {$y + 0.10}]
        rect via2 3.72 [expr {$y - 0.10}] 3.92 [expr {$y + 0.10}]
    }
}

# Source contact tied to VSS (n) or VVDD (p)
proc supply_contact {type x} {
    global n_bottom p_top
    if {$type eq "ndc"} {
        contact ndc $x [expr {$n_bottom + 0.07}]
        rect m1 $x 0.30 [expr {$x + 0.16}] [expr {$n_bottom + 0.28}]
    } else {
        contact pdc $x [expr {$p_top - 0.23}]
        rect m1 $x [expr {$p_top - 0.28}] [expr {$x + 0.16}] 4.00
    }
}

# Vertical Metal1 strap between an n contact and a p contact at x
proc strap {x} {
    global n_bottom p_top
    contact ndc $x [expr {$n_bottom + 0.07}]
    contact pdc $x [expr {$p_top - 0.23}]
    rect m1 $x [expr {$n_bottom + 0.02}] [expr {$x + 0.16}] [expr {$p_top - 0.02}]
}

proc hline {layer x1 x2 level} {
    global track
    set y $track($level)
    rect $layer $x1 [expr {$y - 0.10}] $x2 [expr {$y + 0.10}]
}

# =============================================================================
# Stage pair
# =============================================================================
load pv_line_pair -silent

# -----------------------------------------------------------------------------
# Stop stage (lower row)
# -----------------------------------------------------------------------------
set row 0.0
row_frame
set w6 $width(stop.XM6)
set w7 $width(stop.XM7)
set w8 $width(stop.XM8)
set w9 $width(stop.XM9)
set w10 $width(stop.XM10)

# Diffusion
strip ndiff $n_bottom up [list \
    [list 0.105 0.475 0 $w7 c] \
    [list 0.605 1.045 $w7 $w10 u] \
    [list 1.175 1.585 $w10 $width(stop.XM3) c] \
    [list 1.715 1.895 $width(stop.XM3) $width(stop.XM2) u] \
    [list 2.025 2.365 $width(stop.XM2) 0 c] \
    [list 2.575 2.945 0 $w9 c] \
    [list 3.075 3.485 $w9 $width(stop.XM5) c] \
    [list 3.615 3.955 $width(stop.XM5) 0 c]]
gates ndiff $n_bottom up [list g1 $w7 g2 $w10 g3 $width(stop.XM3) \
    g4 $width(stop.XM2) g6 $w9 g7 $width(stop.XM5)]
strip pdiff $p_top down [list \
    [list 0.105 0.475 0 $w6 c] \
    [list 0.605 1.895 $w6 $width(stop.XM1) c] \
    [list 2.025 2.365 $width(stop.XM1) 0 c] \
    [list 2.575 2.945 0 $w8 c] \
    [list 3.075 3.485 $w8 $width(stop.XM4) c] \
    [list 3.615 3.955 $width(stop.XM4) 0 c]]
gates pdiff $p_top down [list g1 $w6 g4 $width(stop.XM1) g6 $w8 g7 $width(stop.XM4)]

# Gates
foreach col {g1 g4 g6 g7} {poly_line $col $poly_low $poly_high}
poly_line g2 $poly_low 1.80
poly_line g3 $poly_low 1.80
set a_iso  [gate_contact g1 r t2]
set foot   [gate_contact g3 l t1]
set a_main [gate_contact g4 l t2]
set f_en   [gate_contact g6 r t3]
set n1_inv [gate_contact g7 l t1]

# XM10's gate is joined to the footer's pad in poly, because the pdiff from
# XM6's source to XM1's crosses g2 and leaves it no way up to VVDD.
rect poly $column(g2) [expr {$track(t1) - 0.15}] [expr {$column(g3) - 0.17}] [expr {$track(t1) + 0.15}]

# Supplies
supply_contact ndc 1.315
supply_contact ndc 3.215
supply_contact pdc 0.745
supply_contact pdc 1.315
supply_contact pdc 3.215

# F, N1, EN and Y
strap 0.175
strap 2.135
strap 2.645
strap 3.725

# Footer gates to the VVDD strap on Metal3
pad_via $foot t1 down
hline m2 0.945 [expr {$foot + 0.10}] t1
via via2 1.10 $track(t1)
rect m3 1.00 $track(t1) 1.20 4.20

# A to both gates, Y out, N1 to the second inverter, F to the enable inverter
pad_via $a_iso t2 up
pad_via [expr {$a_main - 0.06}] t2 up
hline m2 0 [expr {$a_main + 0.04}] t2
via via1 3.805 $track(t2)
hline m2 3.705 $pitch t2
via via1 2.215 $track(t1)
pad_via [expr {$n1_inv - 0.03}] t1 down
hline m2 2.115 [expr {$n1_inv + 0.10}] t1
via via1 0.255 $track(t4)
pad_via [expr {$f_en + 0.02}] t4 down
hline m2 0.155 [expr {$f_en + 0.12}] t4

# F and EN up to the start row
via via1 0.255 3.51
via via1 2.725 3.51
rect m2 0.155 3.36 0.355 4.65
rect m2 0.155 4.45 1.665 4.65
rect m2 2.625 3.36 2.825 4.65
rect m2 2.625 4.45 3.025 4.65

# -----------------------------------------------------------------------------
# Start stage (upper row)
# -----------------------------------------------------------------------------
set row $start_row
row_frame
set w12 $width(start.XM12)
set w13 $width(start.XM13)

# Diffusion
strip ndiff $n_bottom up [list \
    [list 0.105 0.475 0 $w12 c] \
    [list 0.605 1.045 $w12 $w13 c] \
    [list 1.175 1.585 $w13 $width(start.XM3) c] \
    [list 1.715 1.895 $width(start.XM3) $width(start.XM2) u] \
    [list 2.025 2.405 $width(start.XM2) $width(start.XM8) c] \
    [list 2.535 2.945 $width(start.XM8) $width(start.XM9) u] \
    [list 3.075 3.485 $width(start.XM9) $width(start.XM5) c] \
    [list 3.615 3.955 $width(start.XM5) 0 c]]
gates ndiff $n_bottom up [list g1 $w12 g2 $w13 g3 $width(start.XM3) \
    g4 $width(start.XM2) g5 $width(start.XM8) g6 $width(start.XM9) g7 $width(start.XM5)]
strip pdiff $p_top down [list \
    [list 0.135 0.475 0 $width(start.XM11) c] \
    [list 0.605 1.045 $width(start.XM11) $width(start.XM10) u] \
    [list 1.175 1.895 $width(start.XM10) $width(start.XM1) c] \
    [list 2.025 2.405 $width(start.XM1) $width(start.XM7) c] \
    [list 2.535 2.945 $width(start.XM7) $width(start.XM6) u] \
    [list 3.075 3.485 $width(start.XM6) $width(start.XM4) c] \
    [list 3.615 3.955 $width(start.XM4) 0 c]]
gates pdiff $p_top down [list g1 $width(start.XM11) g2 $width(start.XM10) \
    g4 $width(start.XM1) g5 $width(start.XM7) g6 $width(start.XM6) g7 $width(start.XM4)]

# Gates
foreach col {g1 g2 g4 g5 g7} {poly_line $col $poly_low $poly_high}
poly_line g3 $poly_low 1.80
poly_line g6 $poly_low 1.30
poly_line g6 1.50 $poly_high
set n1_nor [gate_contact g1 r t3]
set lrst   [gate_contact g2 r t4]
set footer [gate_contact g3 l t1]
set a_main [gate_contact g4 l t2]
set y_fb   [gate_contact g5 r t2]
set en_fb  [gate_contact g6 l low]
set f_fb   [gate_contact g6 l t1]
set n1_inv [gate_contact g7 l t3]

# Supplies
supply_contact ndc 0.175
supply_contact ndc 1.315
supply_contact ndc 3.185
supply_contact pdc 1.485
supply_contact pdc 3.185

# N1 and Y
strap 2.135
strap 3.725

# T from both output branches, on Metal1 below the A track
set t_y 1.17
contact pdc 0.205 [expr {$p_top - 0.23}]
rect m1 0.205 [expr {$t_y - 0.08}] 0.365 [expr {$p_top - 0.02}]
contact ndc 0.745 [expr {$n_bottom + 0.07}]
rect m1 0.745 [expr {$n_bottom + 0.02}] 0.905 [expr {$t_y + 0.08}]
rect m1 0.205 [expr {$t_y - 0.08}] 0.905 [expr {$t_y + 0.08}]

# F to footer and feedback PMOS, EN to feedback NMOS, both from the stop row
rect m2 1.465 -0.26 1.665 $track(t1)
pad_via $footer t1 down
pad_via $f_fb t1 side 3.40
hline m2 1.465 3.025 t1
rect m2 2.825 -0.26 3.025 $track(low)
pad_via $en_fb low side 2.48

# A in, Y out and to the feedback gate, N1 to both gates on Metal1
pad_via [expr {$a_main - 0.06}] t2 side 1.40
hline m2 0 [expr {$a_main + 0.04}] t2
pad_via [expr {$y_fb + 0.06}] t2 side 3.05
via via1 3.805 $track(t2)
hline m2 [expr {$y_fb - 0.04}] $pitch t2
rect m1 [expr {$n1_nor - 0.08}] [expr {$track(t3) - 0.08}] [expr {$n1_inv + 0.08}] [expr {$track(t3) + 0.08}]

# LRST along the row on Metal3, clear of N1
set lrst_y 3.45
rect m1 [expr {$lrst - 0.08}] $track(t4) [expr {$lrst + 0.08}] $lrst_y
via via1 $lrst $lrst_y
rect m2 [expr {$lrst - 0.145}] [expr {$lrst_y - 0.10}] [expr {$lrst + 0.605}] [expr {$lrst_y + 0.10}]
via via2 [expr {$lrst + 0.46}] $lrst_y
rect m3 0 [expr {$lrst_y - 0.10}] $pitch [expr {$lrst_y + 0.10}]

set row 0.0
save pv_line_pair

# =============================================================================
# Line
# =============================================================================
load pv_line -silent
for {set i 0} {$i < $pairs} {incr i} {
    set x [expr {$i * $pitch}]
    box values ${x}um 0um ${x}um 0um
    getcell pv_line_pair
}
set length [expr {$pairs * $pitch}]

# -----------------------------------------------------------------------------
# Supply ends
# -----------------------------------------------------------------------------
# A Metal2 bar at each end joins the two VSS rails, and another the two VVDD
# rails, so that every strap is fed from both ends.
set rails [list 0.00 3.93 $start_row [expr {$start_row + 3.93}]]
proc bars {outer sign} {
    set vss [expr {$outer + $sign * 0.30}]
    set vdd [expr {$outer + $sign * 1.00}]
    return [list $vss $vdd]
}
foreach {outer sign} [list -2.00 1 [expr {$length + 2.00}] -1] {
    set inner [expr {$sign > 0 ? 0 : $length}]
    foreach y $rails {
        rect m1 [expr {min($outer, $inner)}] $y [expr {max($outer, $inner)}] [expr {$y + 0.36}]
        rect m3 [expr {min($outer, $inner)}] $y [expr {max($outer, $inner)}] [expr {$y + 0.36}]
    }
    lassign [bars $outer $sign] vss vdd
    rect m2 [expr {$vss - 0.20}] 0.00 [expr {$vss + 0.20}] [expr {$start_row + 0.36}]
    rect m2 [expr {$vdd - 0.20}] 3.93 [expr {$vdd + 0.20}] [expr {$start_row + 4.29}]
    foreach {x y} [list $vss 0.18 $vss [expr {$start_row + 0.18}] \
                        $vdd 4.11 $vdd [expr {$start_row + 4.11}]] {
        via via1 $x $y
        via via2 $x $y
    }
}
rect nwell -0.50 1.90 [expr {$length + 0.50}] 4.53
rect nwell -0.50 [expr {$start_row + 1.90}] [expr {$length + 0.50}] [expr {$start_row + 4.53}]

# -----------------------------------------------------------------------------
# Labels
# -----------------------------------------------------------------------------
# Each label sits on a short piece of metal in this cell, so that it lands on
# the net after flattening.
proc pin {name layer x1 y1 x2 y2 {port 1}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    if {$port} {port make}
}

set start_t2 [expr {$start_row + $track(t2)}]
set start_lrst [expr {$start_row + $lrst_y}]
set stop_t2  $track(t2)
proc band {y} {list [expr {$y - 0.10}] [expr {$y + 0.10}]}

lassign [band $start_t2] y1 y2
pin SA m2 -0.50 $y1 0.20 $y2
lassign [band $stop_t2] y1 y2
pin SB m2 -0.50 $y1 0.20 $y2
for {set i 1} {$i <= $pairs} {incr i} {
    set x [expr {$i * $pitch}]
    set x2 [expr {$i < $pairs ? $x : $x + 0.50}]
    lassign [band $start_t2] y1 y2
    pin a$i m2 [expr {$x - 0.20}] $y1 $x2 $y2 0
    lassign [band $stop_t2] y1 y2
    if {$i < $pairs} {
        pin b$i m2 [expr {$x - 0.20}] $y1 $x2 $y2 0
    } else {
        pin DONE m2 [expr {$x - 0.20}] $y1 $x2 $y2
    }
}
for {set i 1} {$i <= $pairs - 2} {incr i} {
    set x [expr {$i * $pitch + 0.45}]
    set y [expr {$start_row + $t_y}]
    pin T[expr {$i - 1}] m1 $x [expr {$y - 0.08}] [expr {$x + 0.20}] [expr {$y + 0.08}]
}
lassign [band $start_lrst] y1 y2
pin LRST m3 -0.50 $y1 0.20 $y2
foreach {outer sign} [list -2.00 1 [expr {$length + 2.00}] -1] {
    lassign [bars $outer $sign] vss vdd
    pin VSS  m2 [expr {$vss - 0.20}] 2.00 [expr {$vss + 0.20}] 2.40
    pin VVDD m2 [expr {$vdd - 0.20}] [expr {$start_row + 2.00}] [expr {$vdd + 0.20}] [expr {$start_row + 2.40}]
}

save pv_line
gds write pv_line.gds
quit -noprompt
