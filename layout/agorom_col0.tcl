# ----------------------------------------------------------------------------
# agorom_col0.tcl  draws the read column agorom_col0 in Magic
# ----------------------------------------------------------------------------

source scripts/rom.tcl
set words [rom::words rom/code.hex]

# ---- device sizes ----------------------------------------------------------
# Keyed by the schematic's names: sense devices bare, latch devices under XL.
# Cg is one entry for the eight units XCG0 to XCG7, which equal Ck.
# name          kind  w     l
array set size {
    XMPRE       {n    0.84  0.15}
    XCC         {c    6     6}
    XCK         {c    2     2}
    XCG         {c    2     2}
    XMP         {p    0.84  0.25}
    XMN         {n    0.42  0.25}
    XMF         {n    1.0   0.15}
    XTN         {n    4.0   0.15}
    XTP         {p    2.0   0.15}
    XMKL        {p    0.42  4.0}
    XMKA        {p    0.42  0.15}
    XMKS        {p    0.42  0.15}
    XNP1        {p    0.84  0.15}
    XNP2        {p    0.84  0.15}
    XNN1        {n    1.0   0.15}
    XNN2        {n    0.42  0.15}
    XL.XTN      {n    0.42  0.15}
    XL.XTP      {p    0.42  0.15}
    XL.XIP      {p    0.42  0.15}
    XL.XIN      {n    0.42  0.15}
    XL.XFP1     {p    0.42  0.15}
    XL.XFP2     {p    0.42  0.15}
    XL.XFN2     {n    0.42  0.15}
    XL.XFN1     {n    0.42  0.15}
    XL.XOP      {p    0.84  0.15}
    XL.XON      {n    0.42  0.15}
}
set cell_size {0.42 0.15}
set slice_width 8.0

drc off
snap internal
load agorom_col0

# ---- drawing helpers -------------------------------------------------------
proc fmt {value} { return [format %.3f $value]um }

# Coordinates are in um; the internal grid is 5 nm.
proc grid {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# wire of WIDTH between two points on one axis, square ends
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } else {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    }
}

# contacts with their minimum pads, centred on a point
proc cut {x y layers} {
    foreach {layer hx hy} $layers {
        rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
}
proc mcon {x y} { cut $x $y {locali 0.085 0.165 metal1 0.115 0.185 viali 0.085 0.085} }
proc li_m1 {x y} { cut $x $y {locali 0.085 0.085 metal1 0.145 0.115 viali 0.085 0.085} }
proc gate_via {x y} {
    cut $x $y {locali 0.085 0.085 metal1 0.16 0.13 metal2 0.16 0.13 viali 0.085 0.085 via1 0.13 0.13}
}
proc track_via {x y} { cut $x $y {metal1 0.16 0.13 metal2 0.16 0.13 via1 0.13 0.13} }
proc sd_via {x y} { cut $x $y {metal1 0.13 0.16 metal2 0.16 0.13 via1 0.13 0.13} }
# via2 onto metal3 that is already drawn (plates and straps)
proc via2 {x y} { cut $x $y {metal2 0.185 0.14 via2 0.14 0.14} }

# ---- devices ---------------------------------------------------------------
# Every device is placed with its centre at (x, y). ORIENT is 0, 90, 180 or
# 270 (clockwise, as Magic turns), optionally preceded by "mirror" (left and
# right swapped first).
proc place {name generator params x y {orient 0}} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$params
    select cell $name
    if {[lindex $orient 0] eq "mirror"} {
        sideways
        set orient [lindex $orient 1]
    }
    if {$orient ne "" && $orient != 0} { rotate $orient }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set w [expr {($x2 - $x1) * 0.005}]
    set h [expr {($y2 - $y1) * 0.005}]
    move to [fmt [expr {$x - $w / 2.0}]] [fmt [expr {$y - $h / 2.0}]]
    select clear
}

# point of a device terminal: d, s, gt (top gate contact), gb (bottom)
proc mos_point {kind w l terminal x y orient} {
    set gate [expr {$w / 2.0 + ($kind eq "p" ? 0.32 : 0.275)}]
    set side [expr {$l / 2.0 + 0.145}]
    switch $terminal {
        d  { set px [expr {-$side}]; set py 0 }
        s  { set px $side;          set py 0 }
        gt { set px 0;              set py $gate }
        gb { set px 0;              set py [expr {-$gate}] }
    }
    if {[lindex $orient 0] eq "mirror"} {
        set px [expr {-$px}]
        set orient [lindex $orient 1]
    }
    if {$orient eq ""} { set orient 0 }
    switch $orient {
        0   { set qx $px;             set qy $py }
        90  { set qx $py;             set qy [expr {-$px}] }
        180 { set qx [expr {-$px}];   set qy [expr {-$py}] }
        270 { set qx [expr {-$py}];   set qy $px }
    }
    return [list [expr {$x + $qx}] [expr {$y + $qy}]]
}

# A device drawn with one gate contact is centred on its bounding box, well
# included, so its channel is shifted back onto (x, y) here.
proc mos {name kind w l x y {orient 0} {extra {}}} {
    global device
    set generator [expr {$kind eq "p" ? "sky130_fd_pr__pfet_01v8" : "sky130_fd_pr__nfet_01v8"}]
    set params [dict merge [sky130::${generator}_defaults] \
        [list w $w l $l nf 1 guard 0 viagate 0] $extra]
    if {$kind eq "p"} {
        set contact [expr {$w / 2.0 + 0.5}]
        set bare    [expr {$w / 2.0 + 0.31}]
    } else {
        set contact [expr {$w / 2.0 + 0.44}]
        set bare    [expr {$w / 2.0 + 0.13}]
    }
    set top     [expr {[dict get $params topc] ? $contact : $bare}]
    set bottom  [expr {[dict get $params botc] ? $contact : $bare}]
    lassign [mos_point $kind 0 0 gt 0 0 $orient] ux uy
    set shift [expr {($top - $bottom) / 2.0}]
    set length [expr {hypot($ux, $uy)}]
    place $name $generator $params [expr {$x + $shift * $ux / $length}] \
        [expr {$y + $shift * $uy / $length}] $orient
    set device($name) [list $kind $w $l $x $y $orient]
}

proc dev {name x y {orient 0} {extra {}}} {
    global size
    lassign $size($name) kind w l
    mos $name $kind $w $l $x $y $orient $extra
}

proc pin {name terminal} {
    global device
    lassign $device($name) kind w l x y orient
    return [mos_point $kind $w $l $terminal $x $y $orient]
}

proc cap {name w l x y {orient 0}} {
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $w l $l nx 1 ny 1 bconnect 0]]
    place $name sky130_fd_pr__cap_mim_m3_1 $params $x $y $orient
}

# substrate (p) or well (n) tap, up to metal2
proc tap {kind x y} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    cut $x $y [list $diff 0.205 0.205 locali 0.085 0.165 $cont 0.085 0.085]
    gate_via $x $y
}

# An unprogrammed cell's drain is left as bare diffusion.
proc open_drain {parameters} { return [sky130::getbox] }

# ---- floor plan ------------------------------------------------------------
# The MIM stack runs from stack_y up: four Cg on one joined bottom plate, Ck,
# four more Cg, then Cc with its tab at the top. The generator
# draws a unit as a w + 1.86 by l + 0.4 um metal3 plate, the cap 0.73 um left
# of its centre. Units on one plate sit 0.84 um apart; unrelated plates keep
# 1.14 um of metal3 between them, which puts each cap 1.34 um from them.
lassign $size(XCG) kind unit_w unit_l
if {$size(XCK) ne $size(XCG)} { error "Ck must equal a Cg unit" }
lassign $size(XCC) kind cc_w cc_l
set stack_y     2.0
set unit_x      5.0
set unit_h      [expr {$unit_l + 0.4}]
set unit_pitch  [expr {$unit_l + 0.84}]
set unit_gap    1.14
set group_h     [expr {3 * $unit_pitch + $unit_h}]
set cap_x       [expr {$unit_x - 0.73}]
set strap_x     [list [expr {$cap_x - 0.2}] [expr {$cap_x + 0.2}]]
set cell_x      6.2
set cell_pitch  1.2

set group_a     $stack_y
set ck_y        [expr {$group_a + $group_h + $unit_gap}]
set group_b     [expr {$ck_y + $unit_h + $unit_gap}]
set cc_y        [expr {$group_b + $group_h + $unit_gap}]
set cc_top      [expr {$cc_y + 0.2 + $cc_w}]

# ---- capacitors ------------------------------------------------------------
set unit 0
foreach group [list $group_a $group_b] {
    for {set k 0} {$k < 4} {incr k} {
        cap XCG$unit $unit_w $unit_l $unit_x [expr {$group + $unit_h / 2.0 + $k * $unit_pitch}]
        incr unit
    }
    set half_w [expr {($unit_w + 1.86) / 2.0}]
    rect metal3 [expr {$unit_x - $half_w}] $group [expr {$unit_x + $half_w}] [expr {$group + $group_h}]
}
cap XCK $unit_w $unit_l $unit_x [expr {$ck_y + $unit_h / 2.0}]
cap XCC $cc_w $cc_l [expr {$slice_width / 2.0}] [expr {$cc_y + ($cc_w + 1.86) / 2.0}] 270

# X strap over the top plates, from the lowest unit into Cc
lassign $strap_x sx1 sx2
rect metal4 $sx1 [expr {$group_a + 0.4}] $sx2 [expr {$cc_y + 1.0}]

# ---- horizontal tracks -----------------------------------------------------
# Every track crosses the slice from edge to edge on metal2. Track heights
# follow from the device rows below them.
proc track {y {width 0.26}} {
    set h [expr {$width / 2.0}]
    rect metal2 0 [expr {$y - $h}] $::slice_width [expr {$y + $h}]
}

proc half {name} { return [expr {[lindex $::size($name) 1] / 2.0}] }

set track_y(VSS.latch)  1.0
set track_y(LE)         [expr {$track_y(VSS.latch) + [half XL.XTN] + 0.275}]
set track_y(LEB)        [expr {$track_y(LE) + 0.55}]
set track_y(VDDR.latch) [expr {$track_y(LEB) + [half XL.XTP] + 0.32}]
set s_y                 [expr {$track_y(VDDR.latch) + [half XL.XIP] + 0.32}]
set d_y                 [expr {$s_y + 0.325}]
set track_y(VDDR.nor)   [expr {$d_y + 0.21 + [half XNP1]}]
set nor_top             [expr {$track_y(VDDR.nor) + [half XNP1]}]
set nor_base            [expr {$nor_top + 0.31 + 0.34}]
set track_y(FOOT)       [expr {$nor_base - 0.275}]
set track_y(VSS.nor)    [expr {$nor_base + [half XNN2]}]
set track_y(AZ)         [expr {$track_y(VSS.nor) + [half XNN2] + 0.275}]
set yn5                 [expr {max($track_y(AZ) + 1.25, $nor_base + 2 * [half XNN1] + 0.945,
                                   $nor_base + 2 * [half XMF] + 0.6)}]
set yp6                 [expr {$yn5 + 1.25}]
set track_y(AZB)        [expr {$yp6 + 0.8}]
set track_y(VDDR.keep)  [expr {$track_y(AZB) + 0.96}]
set track_y(VSS.keep)   [expr {$track_y(VDDR.keep) - [half XMKL] - 0.32}]
set keep_top            [expr {$track_y(VDDR.keep) + [half XMKS] + 0.31}]
set track_y(VDDR.pre)   [expr {$keep_top + 0.34 + [half XMPRE]}]
set track_y(PRE)        [expr {$track_y(VDDR.pre) + [half XMPRE] + 0.275}]
set track_y(KICK)       [expr {$ck_y + $unit_h / 2.0}]
foreach name [array names track_y] {
    track $track_y($name) [expr {$name in {VSS.latch VDDR.latch VDDR.nor VSS.nor VDDR.keep VDDR.pre} ? 0.4 : 0.26}]
}

# ---- latch -----------------------------------------------------------------
# Two rows, NMOS under PMOS, one column for each gate pair. Sources sit under
# the rails and take a via straight up.
set latch_x {0.9 2.2 3.5 4.8 6.1}
lassign $latch_x x1 x2 x3 x4 x5
set yn $track_y(VSS.latch)
set yp $track_y(VDDR.latch)

dev XL.XTN  $x1 $yn 0        {botc 0}
dev XL.XFN2 $x2 $yn 0        {botc 0}
dev XL.XFN1 $x3 $yn 0        {botc 0}
dev XL.XIN  $x4 $yn 0        {botc 0}
dev XL.XON  $x5 $yn {mirror} {botc 0}
dev XL.XTP  $x1 $yp 0        {topc 0}
dev XL.XFP2 $x2 $yp 0        {topc 0}
dev XL.XFP1 $x3 $yp 0        {topc 0}
dev XL.XIP  $x4 $yp 0
dev XL.XOP  $x5 $yp {mirror} {topc 0}

# shared diffusion nets
foreach {a b} {XL.XTN XL.XFN2  XL.XFN2 XL.XFN1  XL.XTP XL.XFP2  XL.XFP2 XL.XFP1} {
    wire locali 0.17 {*}[pin $a s] [lindex [pin $b d] 0] [lindex [pin $b d] 1]
}
foreach {a b} {XL.XIN XL.XON  XL.XIP XL.XOP} {
    wire locali 0.17 {*}[pin $a s] [lindex [pin $b s] 0] [lindex [pin $b s] 1]
}

# rails
foreach name {XL.XFN1 XL.XIN XL.XFP1 XL.XIP} { sd_via {*}[pin $name s] }

# clocks: LE to XTN and XFP2, LEB to XTP and XFN2
gate_via {*}[pin XL.XTN gt]
gate_via {*}[pin XL.XTP gb]
lassign [pin XL.XFN2 gt] gx gy
wire locali 0.17 [expr {$gx - 0.25}] $gy $gx $gy
li_m1 [expr {$gx - 0.25}] $gy
wire metal1 0.14 [expr {$gx - 0.25}] $gy [expr {$gx - 0.25}] $track_y(LEB)
track_via [expr {$gx - 0.25}] $track_y(LEB)
lassign [pin XL.XFP2 gb] gx gy
wire locali 0.17 $gx $gy [expr {$gx + 0.25}] $gy
li_m1 [expr {$gx + 0.25}] $gy
wire metal1 0.14 [expr {$gx + 0.25}] $gy [expr {$gx + 0.25}] $track_y(LE)
track_via [expr {$gx + 0.25}] $track_y(LE)

# gate pairs, joined in poly and local interconnect
foreach {n p} {XL.XFN1 XL.XFP1  XL.XIN XL.XIP  XL.XON XL.XOP} {
    lassign [pin $n gt] gx gy
    set py [lindex [pin $p gb] 1]
    rect poly [expr {$gx - 0.165}] $gy [expr {$gx + 0.165}] $py
    wire locali 0.17 $gx $gy $gx $py
}

# S: both shared diffusions, then over the PMOS row to the inverter gate
set mid [expr {($x1 + $x2) / 2.0}]
li_m1 $mid $yn
li_m1 $mid $yp
wire metal1 0.14 $mid $yn $mid $yp
lassign [pin XL.XFP2 d] sx sy
lassign [pin XL.XIP gt] ix iy
wire metal1 0.23 $sx $sy $sx $iy
wire metal1 0.14 $sx $iy $ix $iy
li_m1 $ix $iy

# SB: inverter drains to both gate pairs
set sb_y [expr {($track_y(LE) + $track_y(LEB)) / 2.0}]
lassign [pin XL.XIN d] bx by
wire metal1 0.23 $bx $by $bx $yp
wire metal1 0.14 $x3 $sb_y $x5 $sb_y
li_m1 $x3 $sb_y
li_m1 $x5 $sb_y

# QL: output drains, then down to the bottom edge
lassign [pin XL.XON d] qx qy
set ql_x [expr {$qx + 0.38}]
wire metal1 0.23 $qx $yn $ql_x $yn
wire metal1 0.23 $ql_x $yn $ql_x $yp
wire metal1 0.23 $qx $yp $ql_x $yp
rect metal1 [expr {$qx - 0.115}] 0 [expr {$qx + 0.115}] $yn

# D: latch input column on the left edge
set d_x 0.45
foreach name {XL.XTN XL.XTP} {
    lassign [pin $name d] dx dy
    wire metal1 0.23 $d_x $dy $dx $dy
}
wire metal1 0.23 $d_x $yn $d_x $d_y

# ---- NOR and footer ----------------------------------------------------------
# NOR(Y, AZ): PMOS pair in series under the parallel NMOS pair. The NMOS
# gate contacts face down and are joined to the PMOS gates in poly.
set nor_x 2.0
set yp3 $track_y(VDDR.nor)
dev XNP1 $nor_x $yp3 {mirror} {topc 0 botc 0}
dev XNP2 [expr {$nor_x + 1.0}] $yp3 {mirror} {topc 0 botc 0}
dev XNN2 $nor_x [expr {$nor_base + [half XNN2]}] {mirror}
dev XNN1 [expr {$nor_x + 1.0}] [expr {$nor_base + [half XNN1]}] 0
dev XMF  0.75 [expr {$nor_base + [half XMF]}] 0 {topc 0}

wire locali 0.17 {*}[pin XNP1 d] [lindex [pin XNP2 s] 0] $yp3
sd_via {*}[pin XNP1 s]
foreach {p n} {XNP1 XNN2  XNP2 XNN1} {
    set gx [lindex [pin $p gt] 0]
    rect poly [expr {$gx - 0.075}] [expr {$nor_top + 0.1}] [expr {$gx + 0.075}] [expr {$nor_base - 0.3}]
}
gate_via {*}[pin XMF gb]
gate_via {*}[pin XNN2 gt]
foreach name {XMF XNN2 XNN1} { sd_via [lindex [pin $name s] 0] $track_y(VSS.nor) }

# D from the PMOS drain down to the latch and up to the NMOS drains
lassign [pin XNP2 d] dx dy
wire metal1 0.23 $dx $d_y $dx $track_y(FOOT)
wire metal1 0.14 $d_x $d_y $dx $d_y
lassign [pin XNN1 d] nx ny
wire metal1 0.14 $dx $track_y(FOOT) $nx $track_y(FOOT)
wire metal1 0.23 $nx $track_y(FOOT) $nx $ny
wire locali 0.17 {*}[pin XNN2 d] $nx [lindex [pin XNN2 d] 1]

# ---- inverter and auto-zero gate ---------------------------------------------
# The gate devices lie on their side with X on the facing contact rows, the
# inverter at their left end and the X drop between the two. Y closes around
# the right end, so nothing but X itself runs through the X region.
set tg_left 1.75
set xtn_w [lindex $size(XTN) 1]
set xtp_w [lindex $size(XTP) 1]
dev XTN [expr {$tg_left + $xtn_w / 2.0}] $yn5 90 {botc 0}
dev XTP [expr {$tg_left + $xtp_w / 2.0}] $yp6 90 {botc 0}
set inv_x 0.75
dev XMN $inv_x [expr {$yn5 + 0.1}] {mirror} {botc 0}
dev XMP $inv_x [expr {$yp6 + 0.135}] {mirror} {topc 0 botc 0}
set joint [expr {[lindex [pin XMN gt] 1] + 0.165}]
rect poly [expr {$inv_x - 0.125}] [expr {$joint - 0.05}] [expr {$inv_x + 0.125}] [expr {$joint + 0.14}]

# X: contact rows, inverter gate, and the drop to the strap
set x_top [lindex [pin XTP s] 1]
set x_bot [lindex [pin XTN d] 1]
rect metal1 $tg_left $x_bot [expr {$tg_left + $xtp_w}] $x_top
set drop_x 1.6
set drop_y [lindex [pin XMN gt] 1]
rect locali [expr {$inv_x - 0.165}] [expr {$drop_y - 0.085}] [expr {$drop_x + 0.085}] [expr {$drop_y + 0.085}]
li_m1 $drop_x $drop_y
rect metal1 [expr {$drop_x - 0.16}] [expr {$drop_y - 0.16}] $tg_left [expr {$drop_y + 0.16}]
cut $drop_x $drop_y {metal1 0.16 0.16 metal2 0.185 0.185 metal3 0.2 0.3 metal4 0.25 0.25
                     via1 0.13 0.13 via2 0.14 0.14 via3 0.16 0.16}
# The spur meets the strap halfway between two top plates.
set spur_y $drop_y
for {set k 0} {$k < 3} {incr k} {
    set gap_mid [expr {$group_a + $unit_h / 2.0 + ($k + 0.5) * $unit_pitch}]
    if {abs($gap_mid - $drop_y) < $unit_pitch / 2.0} { set spur_y $gap_mid }
}
wire metal4 0.3 $drop_x $drop_y $drop_x $spur_y
wire metal4 0.3 $drop_x $spur_y [lindex $strap_x 0] $spur_y

# Y: inverter drains to the far contact rows, closed on the right
lassign [pin XMP d] px py
set y_top [lindex [pin XTP d] 1]
set y_bot [lindex [pin XTN s] 1]
set y_x 6.4
wire metal1 0.23 $px $y_top $tg_left $y_top
wire metal1 0.23 $px $y_bot $px [lindex [pin XMN d] 1]
wire metal1 0.23 $px $y_bot $tg_left $y_bot
wire metal1 0.23 [expr {$tg_left + $xtp_w}] $y_top $y_x $y_top
wire metal1 0.23 [expr {$tg_left + $xtn_w}] $y_bot $y_x $y_bot

# F: inverter source down to the footer
lassign [pin XMF d] fx fy
lassign [pin XMN s] sx sy
rect metal1 [expr {$sx - 0.115}] $fy [expr {$fx + 0.115}] $sy

# gate clocks: AZ below, AZB above
lassign [pin XTN gt] gx gy
wire locali 0.17 $gx $gy $gx $track_y(AZ)
gate_via $gx $track_y(AZ)
lassign [pin XTP gt] gx gy
wire locali 0.17 $gx $gy $gx $track_y(AZB)
gate_via $gx $track_y(AZB)

# ---- keeper and pre-charge -------------------------------------------------
# Keeper chain in one PMOS row from the left edge: long device, AZ switch,
# Y switch, with the bitline on the last contact.
set yp7 $track_y(VDDR.keep)
set bl_x [expr {$cell_x - 0.22}]
set edge 0.4
foreach name {XMKL XMKA XMKS} {
    set half_length [expr {[lindex $size($name) 2] / 2.0 + 0.29}]
    dev $name [expr {$edge + $half_length}] $yp7 {mirror} {topc 0}
    set edge [expr {$edge + 2 * $half_length + 0.27}]
}
wire locali 0.17 {*}[pin XMKL d] [lindex [pin XMKA s] 0] $yp7
wire locali 0.17 {*}[pin XMKA d] [lindex [pin XMKS s] 0] $yp7
gate_via {*}[pin XMKL gb]
sd_via {*}[pin XMKL s]
lassign [pin XMP s] sx sy
wire metal1 0.23 $sx $sy $sx $yp7
wire metal1 0.23 $sx $yp7 [lindex [pin XMKL s] 0] $yp7

# AZ for the keeper switch rises in local interconnect beside the right end
# of XTN, clear of X and under the Y return.
lassign [pin XTN gt] ax ay
lassign [pin XMKA gb] gx gy
wire locali 0.17 $ax $ay $ax $gy
wire locali 0.17 $ax $gy $gx $gy

# Y up to the keeper switch gate, down to the NOR
lassign [pin XMKS gb] gx gy
li_m1 $gx $gy
wire metal1 0.14 $gx $gy $y_x $gy
lassign [pin XNN1 gt] nx ny
wire metal1 0.14 $y_x $ny $y_x $gy
li_m1 $nx $ny
wire metal1 0.14 $nx $ny $y_x $ny

dev XMPRE [expr {$bl_x - 0.22}] $track_y(VDDR.pre) 0 {botc 0}
sd_via {*}[pin XMPRE d]
lassign [pin XMPRE gt] gx gy
wire locali 0.17 $gx $gy [expr {$gx - 0.66}] $gy
gate_via [expr {$gx - 0.66}] $gy

# bitline across to the switch's drain
lassign [pin XMKS d] kx ky
set jog_y [expr {($ky + 0.21 + [lindex [pin XMPRE s] 1] - [half XMPRE]) / 2.0}]
wire metal1 0.23 $bl_x $jog_y $kx $jog_y
wire metal1 0.23 $kx $jog_y $kx $ky

# ---- cells -----------------------------------------------------------------
# Rows start just above the pre-charge device. No word line may run under
# the X strap between two capacitors or on the KICK track, so a row whose
# word line would is lifted clear. Sources reach the ground line through
# local interconnect, which keeps that line away from the bitline.
set keepout [lsort -real -index 0 [list \
    [list [expr {$ck_y - $unit_gap}] $ck_y] \
    [list [expr {$track_y(KICK) - 0.27}] [expr {$track_y(KICK) + 0.27}]] \
    [list [expr {$group_b - $unit_gap}] $group_b] \
    [list [expr {$cc_y - $unit_gap}] $cc_y]]]

proc clear_of_keepout {y half} {
    foreach band $::keepout {
        lassign $band g1 g2
        if {$y + $half > $g1 - 0.02 && $y - $half < $g2 + 0.02} {
            set y [expr {$g2 + 0.02 + $half}]
        }
    }
    return $y
}

lassign $cell_size cw cl
set gate_up [expr {$cw / 2.0 + 0.275}]
set row_y   [expr {[lindex [pin XMPRE gt] 1] + 0.165 + 0.21 + $cw / 2.0 + 0.13}]
for {set row 0} {$row < 16} {incr row} {
    set row_y [expr {[clear_of_keepout [expr {$row_y + $gate_up}] 0.13] - $gate_up}]
    set cell_row($row) $row_y
    set row_y [expr {$row_y + $cell_pitch}]
}

# Bit 0 of each word: a 1 is an unprogrammed cell with a bare drain.
set vss_x [expr {$cell_x + 0.95}]
for {set row 0} {$row < 16} {incr row} {
    set y $cell_row($row)
    set extra {botc 0 viasrc 0}
    if {[lindex $words $row] & 1} { lappend extra drain_proc open_drain }
    mos XC$row n $cw $cl $cell_x $y 0 $extra
    lassign [pin XC$row gt] gx gy
    rect locali [expr {$cell_x - 0.935}] [expr {$gy - 0.085}] $gx [expr {$gy + 0.085}]
    mcon [expr {$cell_x - 0.85}] $gy
    track_via [expr {$cell_x - 0.85}] $gy
    rect metal2 0 [expr {$gy - 0.13}] $slice_width [expr {$gy + 0.13}]
    wire locali 0.17 {*}[pin XC$row s] $vss_x $y
    li_m1 $vss_x $y
}
wire metal1 0.23 $vss_x $cell_row(0) $vss_x $cell_row(15)

# ---- wells, taps and supply straps -------------------------------------------
rect nwell 0 [expr {$track_y(LEB) - 0.4}] $slice_width [expr {$nor_top + 0.31}]
rect nwell 0 [expr {$yn5 + 0.705}] $slice_width $keep_top
set tap_x 7.5
foreach {kind name} {p VSS.latch  n VDDR.latch  n VDDR.nor  p VSS.nor  n VDDR.keep} {
    tap $kind $tap_x $track_y($name)
}

# Vertical straps on metal3 in the left lane join the rails; they stay 1.34 um
# clear of every capacitor.
set vss_strap  {0.12 0.46}
set vddr_strap {0.76 1.1}
foreach {strap name} [list $vss_strap VSS $vddr_strap VDDR] {
    lassign $strap sx1 sx2
    set ys {}
    foreach key [array names track_y $name.*] { lappend ys $track_y($key) }
    set ys [lsort -real $ys]
    rect metal3 $sx1 [expr {[lindex $ys 0] - 0.2}] $sx2 [expr {[lindex $ys end] + 0.2}]
    foreach y $ys { via2 [expr {($sx1 + $sx2) / 2.0}] $y }
}

# ---- bitline, cell ground and capacitor plates -----------------------------
set bl_top [expr {$cc_top + 0.44}]
wire metal1 0.14 $bl_x $jog_y $bl_x $bl_top
sd_via $bl_x $bl_top
via2 $bl_x $bl_top

# VSS rail across the cells, under group B's tabs and over the left strap
foreach row [lsort -integer [array names cell_row]] {
    set y [expr {$cell_row($row) - 0.115}]
    if {$y > $group_b + 0.3 && [clear_of_keepout $y 0.13] == $y} break
}
set track_y(VSS.cells) $y
track $track_y(VSS.cells) 0.26
sd_via $vss_x $track_y(VSS.cells)
rect metal3 [lindex $vss_strap 0] $track_y(VSS.keep) [lindex $vss_strap 1] [expr {$track_y(VSS.cells) + 0.2}]
via2 [expr ([join $vss_strap +]) / 2.0] $track_y(VSS.cells)

set tab_x [expr {$unit_x + 0.75}]
foreach y [list $track_y(VSS.nor) $track_y(VSS.keep) $track_y(VSS.cells) $track_y(KICK)] {
    via2 $tab_x $y
}

# substrate taps among the cells
foreach row {4 12} {
    set y $cell_row($row)
    wire locali 0.17 $vss_x $y [expr {$cell_x + 1.35}] $y
    cut [expr {$cell_x + 1.35}] $y {psd 0.205 0.205 psc 0.085 0.085 locali 0.085 0.165}
}

# ---- labels and ports -------------------------------------------------------
proc mark {name layer x y {index 0}} {
    box values [grid [expr {$x - 0.05}]] [grid [expr {$y - 0.05}]] [grid [expr {$x + 0.05}]] [grid [expr {$y + 0.05}]]
    label $name c $layer
    if {$index > 0} { port make $index }
}

set index 0
for {set row 0} {$row < 16} {incr row} {
    mark WL$row metal2 0.2 [expr {$cell_row($row) + $gate_up}] [incr index]
}
foreach name {AZ AZB KICK PRE FOOT LE LEB} {
    mark $name metal2 0.2 $track_y($name) [incr index]
}
mark QL metal1 [lindex [pin XL.XON d] 0] 0.1 [incr index]
mark VDDR metal2 0.2 $track_y(VDDR.latch) [incr index]
mark VSS metal2 0.2 $track_y(VSS.latch) [incr index]
mark BL metal1 $bl_x [expr {$cell_row(0) - 0.6}]
mark X metal4 [expr {([lindex $strap_x 0] + [lindex $strap_x 1]) / 2.0}] [expr {$ck_y - 0.5}]
mark Y metal1 $y_x [expr {$spur_y}]
mark D metal1 $d_x [expr {$track_y(LEB) + 0.25}]

# ---- output ----------------------------------------------------------------
select top cell
file mkdir build/layout
gds write build/layout/agorom_col0.gds
quit -noprompt
