# =============================================================================
# pv_line.tcl  Magic script drawing the Pirvel delay line
# =============================================================================

# -----------------------------------------------------------------------------
# Device widths (um)
# -----------------------------------------------------------------------------
# Every device is sg13_lv at L = 0.13 um, as in the xschem leaves. The rows
# are sized from this table, so it takes XM1 to XM5 of either stage up to
# 2.4 um (NMOS) and 3.4 um (PMOS), and the stop stage's XM6, XM7 and XM10 up
# to 1.4 um, with no other edit.
array set width {
    start.XM1   3.00
    start.XM2   2.40
    start.XM3   2.40
    start.XM4   2.25
    start.XM5   1.50
    start.XM6   0.30
    start.XM7   0.30
    start.XM8   0.30
    start.XM9   0.30
    start.XM10  0.30
    start.XM11  0.30
    start.XM12  0.15
    start.XM13  0.15
    stop.XM1    3.00
    stop.XM2    2.00
    stop.XM3    2.00
    stop.XM4    2.25
    stop.XM5    1.50
    stop.XM6    0.30
    stop.XM7    0.90
    stop.XM8    0.30
    stop.XM9    0.20
    stop.XM10   1.20
}
set pmos {start.XM1 start.XM4 start.XM6 start.XM7 start.XM10 start.XM11
          stop.XM1 stop.XM4 stop.XM6 stop.XM8}

# -----------------------------------------------------------------------------
# Step resistor (um)
# -----------------------------------------------------------------------------
# rppd between YI and Y of every start stage, drawn upright at the right end
# of the pair, as in the leaf (w = 0.5 um, b = 0)
set res_length 2.3
set res_width  0.5

# -----------------------------------------------------------------------------
# Pair geometry (um)
# -----------------------------------------------------------------------------
set pairs 66

# Left edges of the gate columns. The stop stage uses g1 for its isolation
# inverter, g2 for that inverter's held-on foot and g6 for its enable inverter.
array set column {
    g1 0.475  g2 1.045  g3 1.585  g4 1.895  g5 2.405  g6 2.945  g7 3.485
}

# Resistor column, 0.40 um clear of the diffusions on either side (Sal.c)
set res_x [expr {3.955 + 0.40}]
set res_c [expr {$res_x + $res_width / 2.0}]
set pitch [expr {$res_x + $res_width + 0.40 - 0.105}]

# Widest NMOS and PMOS of either stage, at least a contact high
set wn 0.30
set wp 0.30
foreach device [array names width] {
    if {$device in $pmos} {
        set wp [expr {max($wp, $width($device))}]
    } else {
        set wn [expr {max($wn, $width($device))}]
    }
}

# Heights of one row from its VSS rail, with the devices raised by lift.
# Every gate contact lies on a track between the widest NMOS and PMOS.
proc geometry {lift} {
    global wn wp n_bottom n_top p_top track nwell_low rail_high row_height \
        poly_low poly_high t_y lrst_y
    set n_bottom  [expr {0.63 + $lift}]
    set n_top     [expr {$n_bottom + $wn}]
    set track(low) [expr {$n_top + 0.22}]
    set track(t1) [expr {$track(low) + 0.50}]
    set track(t2) [expr {$track(t1) + 0.48}]
    set track(t3) [expr {$track(t2) + 0.41}]
    set track(t4) [expr {$track(t3) + 0.41}]
    set p_top     [expr {$track(t4) + 0.22 + $wp}]
    set nwell_low [expr {$track(t2) - 0.23}]
    set rail_high [expr {$p_top + 0.27}]
    set row_height [expr {$rail_high + 0.36}]
    set poly_low  [expr {$n_bottom - 0.18}]
    set poly_high [expr {$p_top + 0.18}]
    set t_y       $track(low)
    set lrst_y    [expr {$track(t4) + 0.50}]
}

# The resistor ends 0.30 um below the NWell and its EXTBlock 0.31 um above
# the tap's pSD (EXTB.c). The start row's devices are raised until it fits.
geometry 0.0
set stop_height $row_height
set res_span [expr {$res_length + 0.86}]
set lift [expr {max(0.0, 0.85 - ($nwell_low - 0.30 - $res_span))}]
set start_row [expr {$stop_height + 0.48}]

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
# region is at least 0.30 um wide in its middle, set back 0.07 um from a gate
# narrower than that (Gat.d). A source (kind c) takes the narrower gate's
# width in its middle, or the wider one's if it is long, so that it holds a
# column of contacts. A drain (kind d) keeps 0.30 um and one contact, which
# keeps the switching nodes' junctions small and alike in both rows. Every
# piece is kept in pieces($layer) for diff_height.
proc strip {layer y_ref direction regions} {
    global pieces
    set pieces($layer) {}
    foreach region $regions {
        lassign $region x1 x2 left right kind
        set list {}
        if {$left > 0} {lappend list [list $x1 [expr {min($x2, $x1 + 0.23)}] $left]}
        if {$right > 0} {lappend list [list [expr {max($x1, $x2 - 0.23)}] $x2 $right]}
        set widths {}
        foreach w [list $left $right] {if {$w > 0} {lappend widths $w}}
        if {$kind in {c d}} {
            set middle [tcl::mathfunc::min {*}$widths]
            if {$x2 - $x1 >= 0.46} {set middle [tcl::mathfunc::max {*}$widths]}
            if {$kind eq "d"} {set middle 0.30}
            set middle [expr {max($middle, 0.30)}]
            set a [expr {($left > 0 && $left < $middle) ? $x1 + 0.07 : $x1}]
            set b [expr {($right > 0 && $right < $middle) ? $x2 - 0.07 : $x2}]
            if {$kind eq "c" && $x2 - $x1 >= 0.46} {
                set a [expr {$left > 0 ? $x1 + 0.23 : $x1}]
                set b [expr {$right > 0 ? $x2 - 0.23 : $x2}]
            }
            lappend list [list $a $b $middle]
        } else {
            lappend list [list $x1 $x2 [tcl::mathfunc::min {*}$widths]]
        }
        foreach piece $list {
            lassign $piece a b w
            lappend pieces($layer) $piece
            if {$direction eq "up"} {
                rect $layer $a $y_ref $b [expr {$y_ref + $w}]
            } else {
                rect $layer $a [expr {$y_ref - $w}] $b $y_ref
            }
        }
    }
}

# Height of diffusion under a contact column whose left edge is at x
proc diff_height {layer x} {
    global pieces
    set height 10.0
    foreach probe [list $x [expr {$x + 0.08}] [expr {$x + 0.16}]] {
        set best 0.0
        foreach piece $pieces($layer) {
            lassign $piece a b w
            if {$a <= $probe + 1e-6 && $probe <= $b + 1e-6} {set best [expr {max($best, $w)}]}
        }
        set height [expr {min($height, $best)}]
    }
    return $height
}

# Column of contacts at x from the rail end of a diffusion. Returns the far
# edge of the last contact's Metal1.
proc contact_column {type x} {
    global n_bottom p_top
    set layer [dict get {ndc ndiff pdc pdiff} $type]
    set count [expr {max(1, int(floor(([diff_height $layer $x] - 0.30) / 0.34 + 1e-6)) + 1)}]
    for {set i 0} {$i < $count} {incr i} {
        if {$type eq "ndc"} {
            contact ndc $x [expr {$n_bottom + 0.07 + $i * 0.34}]
        } else {
            contact pdc $x [expr {$p_top - 0.23 - $i * 0.34}]
        }
    }
    set reach [expr {($count - 1) * 0.34}]
    if {$type eq "ndc"} {
        return [expr {$n_bottom + 0.28 + $reach}]
    }
    return [expr {$p_top - 0.28 - $reach}]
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
    global pitch rail_high nwell_low
    set top [expr {$rail_high + 0.36}]
    set edge [expr {$pitch - 0.10}]
    rect m1   0 0.00 $pitch 0.36
    rect m1   0 $rail_high $pitch $top
    rect m3   0 0.00 $pitch 0.36
    rect m3   0 $rail_high $pitch $top
    rect psd  0 0.00 $pitch 0.30
    rect psc  0.10 0.07 $edge 0.23
    rect nsd  0 [expr {$rail_high + 0.06}] $pitch $top
    rect nsc  0.10 [expr {$rail_high + 0.13}] $edge [expr {$rail_high + 0.29}]
    rect nwell 0 $nwell_low $pitch [expr {$top + 0.24}]
    foreach y [list 0.18 [expr {$rail_high + 0.18}]] {
        rect m2 3.25 [expr {$y - 0.10}] 3.97 [expr {$y + 0.10}]
        rect via1 3.30 [expr {$y - 0.10}] 3.50 [expr {$y + 0.10}]
        rect via2 3.72 [expr {$y - 0.10}] 3.92 [expr {$y + 0.10}]
    }
}

# Source contacts tied to VSS (n) or VVDD (p)
proc supply_contact {type x} {
    global rail_high
    set reach [contact_column $type $x]
    if {$type eq "ndc"} {
        rect m1 $x 0.30 [expr {$x + 0.16}] $reach
    } else {
        rect m1 $x $reach [expr {$x + 0.16}] [expr {$rail_high + 0.07}]
    }
}

# Vertical Metal1 strap between the n contacts and the p contacts at x
proc strap {x} {
    global n_bottom p_top
    contact_column ndc $x
    contact_column pdc $x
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
geometry 0.0
row_frame
set w6 $width(stop.XM6)
set w7 $width(stop.XM7)
set w8 $width(stop.XM8)
set w9 $width(stop.XM9)
set w10 $width(stop.XM10)

# Diffusion
strip ndiff $n_bottom up [list \
    [list 0.105 0.475 0 $w7 d] \
    [list 0.605 1.045 $w7 $w10 u] \
    [list 1.175 1.585 $w10 $width(stop.XM3) c] \
    [list 1.715 1.895 $width(stop.XM3) $width(stop.XM2) u] \
    [list 2.025 2.365 $width(stop.XM2) 0 d] \
    [list 2.575 2.945 0 $w9 d] \
    [list 3.075 3.485 $w9 $width(stop.XM5) c] \
    [list 3.615 3.955 $width(stop.XM5) 0 d]]
gates ndiff $n_bottom up [list g1 $w7 g2 $w10 g3 $width(stop.XM3) \
    g4 $width(stop.XM2) g6 $w9 g7 $width(stop.XM5)]
strip pdiff $p_top down [list \
    [list 0.105 0.475 0 $w6 d] \
    [list 0.605 1.895 $w6 $width(stop.XM1) c] \
    [list 2.025 2.365 $width(stop.XM1) 0 d] \
    [list 2.575 2.945 0 $w8 d] \
    [list 3.075 3.485 $w8 $width(stop.XM4) c] \
    [list 3.615 3.955 $width(stop.XM4) 0 d]]
gates pdiff $p_top down [list g1 $w6 g4 $width(stop.XM1) g6 $w8 g7 $width(stop.XM4)]

# Gates
set foot_top [expr {$track(t1) + 0.15}]
foreach col {g1 g4 g6 g7} {poly_line $col $poly_low $poly_high}
poly_line g2 $poly_low $foot_top
poly_line g3 $poly_low $foot_top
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
rect m3 1.00 $track(t1) 1.20 [expr {$rail_high + 0.27}]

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
set riser [expr {$p_top - 0.15}]
set crossing [expr {$row_height + 0.16}]
via via1 0.255 $riser
via via1 2.725 $riser
rect m2 0.155 [expr {$riser - 0.15}] 0.355 [expr {$crossing + 0.20}]
rect m2 0.155 $crossing 1.665 [expr {$crossing + 0.20}]
rect m2 2.625 [expr {$riser - 0.15}] 2.825 [expr {$crossing + 0.20}]
rect m2 2.625 $crossing 3.025 [expr {$crossing + 0.20}]

# -----------------------------------------------------------------------------
# Start stage (upper row)
# -----------------------------------------------------------------------------
set row $start_row
geometry $lift
row_frame
set w12 $width(start.XM12)
set w13 $width(start.XM13)

# Diffusion
strip ndiff $n_bottom up [list \
    [list 0.105 0.475 0 $w12 c] \
    [list 0.605 1.045 $w12 $w13 d] \
    [list 1.175 1.585 $w13 $width(start.XM3) c] \
    [list 1.715 1.895 $width(start.XM3) $width(start.XM2) u] \
    [list 2.025 2.405 $width(start.XM2) $width(start.XM8) d] \
    [list 2.535 2.945 $width(start.XM8) $width(start.XM9) u] \
    [list 3.075 3.485 $width(start.XM9) $width(start.XM5) c] \
    [list 3.615 3.955 $width(start.XM5) 0 d]]
gates ndiff $n_bottom up [list g1 $w12 g2 $w13 g3 $width(start.XM3) \
    g4 $width(start.XM2) g5 $width(start.XM8) g6 $width(start.XM9) g7 $width(start.XM5)]
strip pdiff $p_top down [list \
    [list 0.135 0.475 0 $width(start.XM11) d] \
    [list 0.605 1.045 $width(start.XM11) $width(start.XM10) u] \
    [list 1.175 1.895 $width(start.XM10) $width(start.XM1) c] \
    [list 2.025 2.405 $width(start.XM1) $width(start.XM7) d] \
    [list 2.535 2.945 $width(start.XM7) $width(start.XM6) u] \
    [list 3.075 3.485 $width(start.XM6) $width(start.XM4) c] \
    [list 3.615 3.955 $width(start.XM4) 0 d]]
gates pdiff $p_top down [list g1 $width(start.XM11) g2 $width(start.XM10) \
    g4 $width(start.XM1) g5 $width(start.XM7) g6 $width(start.XM6) g7 $width(start.XM4)]

# Gates
foreach col {g1 g2 g4 g5 g7} {poly_line $col $poly_low $poly_high}
poly_line g3 $poly_low [expr {$track(t1) + 0.15}]
poly_line g6 $poly_low [expr {$track(low) + 0.15}]
poly_line g6 [expr {$track(t1) - 0.15}] $poly_high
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

# N1 and YI
strap 2.135
strap 3.725

# T from both output branches, on Metal1 below the A track
contact_column pdc 0.205
rect m1 0.205 [expr {$t_y - 0.08}] 0.365 [expr {$p_top - 0.02}]
contact_column ndc 0.745
rect m1 0.745 [expr {$n_bottom + 0.02}] 0.905 [expr {$t_y + 0.08}]
rect m1 0.205 [expr {$t_y - 0.08}] 0.905 [expr {$t_y + 0.08}]

# F to footer and feedback PMOS, EN to feedback NMOS, both from the stop row
rect m2 1.465 -0.26 1.665 $track(t1)
pad_via $footer t1 down
pad_via $f_fb t1 side 3.40
hline m2 1.465 3.025 t1
rect m2 2.825 -0.26 3.025 $track(low)
pad_via $en_fb low side 2.48

# A in, YI to the feedback gate, N1 to both gates on Metal1
pad_via [expr {$a_main - 0.06}] t2 side 1.40
hline m2 0 [expr {$a_main + 0.04}] t2
pad_via [expr {$y_fb + 0.06}] t2 side 3.05
via via1 3.805 $track(t2)
hline m2 [expr {$y_fb - 0.04}] 3.95 t2
rect m1 [expr {$n1_nor - 0.08}] [expr {$track(t3) - 0.08}] [expr {$n1_inv + 0.08}] [expr {$track(t3) + 0.08}]

# Step resistor, YI at its foot and Y at its head
set res_top    [expr {$nwell_low - 0.30}]
set res_bottom [expr {$res_top - $res_span}]
rect ppolyres $res_x [expr {$res_bottom + 0.43}] [expr {$res_x + $res_width}] [expr {$res_top - 0.43}]
rect poly $res_x $res_bottom [expr {$res_x + $res_width}] [expr {$res_bottom + 0.43}]
rect poly $res_x [expr {$res_top - 0.43}] [expr {$res_x + $res_width}] $res_top
contact pc [expr {$res_c - 0.08}] [expr {$res_bottom + 0.07}]
contact pc [expr {$res_c - 0.08}] [expr {$res_top - 0.23}]

set foot_y [expr {$res_bottom + 0.15}]
rect m1 3.725 [expr {$foot_y - 0.13}] [expr {$res_c + 0.08}] [expr {$foot_y + 0.13}]
if {$foot_y < $n_bottom} {
    rect m1 3.725 [expr {$foot_y - 0.13}] 3.885 [expr {$n_bottom + 0.10}]
}
rect m1 [expr {$res_c - 0.105}] [expr {$res_top - 0.28}] [expr {$res_c + 0.105}] $track(t2)
via via1 $res_c $track(t2)
hline m2 [expr {$res_c - 0.145}] $pitch t2

# LRST along the row on Metal3, clear of N1
rect m1 [expr {$lrst - 0.08}] $track(t4) [expr {$lrst + 0.08}] $lrst_y
via via1 $lrst $lrst_y
rect m2 [expr {$lrst - 0.145}] [expr {$lrst_y - 0.10}] [expr {$lrst + 0.605}] [expr {$lrst_y + 0.10}]
via via2 [expr {$lrst + 0.46}] $lrst_y
rect m3 0 [expr {$lrst_y - 0.10}] $pitch [expr {$lrst_y + 0.10}]

set start_rail $rail_high
set start_nwell $nwell_low
set start_t2 [expr {$start_row + $track(t2)}]
set start_t_y [expr {$start_row + $t_y}]
set start_lrst [expr {$start_row + $lrst_y}]
set row 0.0
save pv_line_pair

# =============================================================================
# Line
# =============================================================================
geometry 0.0
load pv_line -silent
for {set i 0} {$i < $pairs} {incr i} {
    set x [expr {$i * $pitch}]
    box values ${x}um 0um ${x}um 0um
    getcell pv_line_pair
}
set length [expr {$pairs * $pitch}]
set top [expr {$start_row + $start_rail + 0.36}]

# -----------------------------------------------------------------------------
# Supply ends
# -----------------------------------------------------------------------------
# A Metal2 bar at each end joins the two VSS rails, and another the two VVDD
# rails, so that every strap is fed from both ends.
set rails [list 0.00 $rail_high $start_row [expr {$start_row + $start_rail}]]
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
    rect m2 [expr {$vdd - 0.20}] $rail_high [expr {$vdd + 0.20}] $top
    foreach {x y} [list $vss 0.18 $vss [expr {$start_row + 0.18}] \
                        $vdd [expr {$rail_high + 0.18}] $vdd [expr {$start_row + $start_rail + 0.18}]] {
        via via1 $x $y
        via via2 $x $y
    }
}
rect nwell -0.50 $nwell_low [expr {$length + 0.50}] [expr {$rail_high + 0.60}]
rect nwell -0.50 [expr {$start_row + $start_nwell}] [expr {$length + 0.50}] [expr {$top + 0.24}]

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

set stop_t2 $track(t2)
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
    pin T[expr {$i - 1}] m1 $x [expr {$start_t_y - 0.08}] [expr {$x + 0.20}] [expr {$start_t_y + 0.08}]
}
lassign [band $start_lrst] y1 y2
pin LRST m3 -0.50 $y1 0.20 $y2
foreach {outer sign} [list -2.00 1 [expr {$length + 2.00}] -1] {
    lassign [bars $outer $sign] vss vdd
    pin VSS  m2 [expr {$vss - 0.20}] 2.00 [expr {$vss + 0.20}] 2.40
    pin VVDD m2 [expr {$vdd - 0.20}] [expr {$start_row + 2.00}] [expr {$vdd + 0.20}] [expr {$start_row + 2.40}]
}

puts [format "pv_line: pitch %.3f um, rows %.3f and %.3f um, lift %.3f um" \
    $pitch $stop_height [expr {$top - $start_row}] $lift]
save pv_line
gds write pv_line.gds
quit -noprompt
