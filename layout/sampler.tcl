load sampler

proc rect {layer x1 y1 x2 y2} {
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

proc device {name x y flip parameters} {
    box [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    magic::gencell sg13g2::[lindex $parameters 0] $name {*}[lrange $parameters 1 end]
    if {$flip} {
        select cell $name
        sideways
    }
    foreach terminal {D S G} {
        findlabel $name/$terminal
        set ::at($name.$terminal) [lrange [box values] 0 1]
    }
}

proc x {name terminal} { return [lindex $::at($name.$terminal) 0] }
proc y {name terminal} { return [lindex $::at($name.$terminal) 1] }

proc tag {name layer x y {port 0}} {
    box [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    label $name c $layer
    if {$port} {
        select area label
        port make
    }
}

# Centre of the lower gate contact, mirrored from the upper one
proc bottom_pad {name} { return [expr {2 * [y $name D] - [y $name G]}] }

proc widen_pad {name y} {
    rect m2 [expr {[x $name G] - 0.26}] [expr {$y - 0.145}] [expr {[x $name G] + 0.26}] [expr {$y + 0.145}]
}

# Metal2 jumper 0.3 um tall between two drain or source strips
proc jumper {from to low} {
    rect m2 [expr {$from - 0.1}] $low [expr {$to + 0.1}] [expr {$low + 0.3}]
}

proc stack {layers x y} {
    foreach layer $layers {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

proc pad {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# PLACEMENT
# Every device sits under the boot capacitor. Its bottom plate is Metal5 over the whole cell, so
# the wiring below stays on Metal1 to Metal4, and the top plate leaves on TopMetal1 to the left.
# The lower row is the signal path, the upper row the gate drive, with BOOST short between them:
# each femtofarad on BOOST or TOP takes from the gate drive of the switch.
# Rings of equal height share a tap bar at a pitch of 1.53 um. Rings of different heights stand
# 0.21 um apart, because shared bars of unequal length break the contact bar rules.
set cap_left 2.0
set left 2.6
set low_row 1.3
set low_top [expr {$low_row + 5.18}]
set high_row [expr {$low_top + 1.0}]

box $cap_left 0 $cap_left 0
magic::gencell sg13g2::cap_cmim xcb w 14.1 l 14.1

set column(xms) [expr {$left + 2.2}]
set column(xmb2) [expr {$column(xms) + 2.04}]
device xms $column(xms) $low_row 1 {sg13_lv_nmos w 4 l 0.13 nf 1 guard 1}
device xmb2 $column(xmb2) [expr {$low_top - 3.18}] 0 {sg13_lv_nmos w 2 l 0.13 nf 1 guard 1}

# Inside a ring, the Metal2 gate pads of a 0.5 um device come 0.12 um from its drain and source
# strips. XMC goes without a ring, and its gate leaves on Metal1.
set column(xmt) [expr {$left + 1.9}]
set column(xmgc) [expr {$column(xmt) + 2.6}]
set column(xmg) [expr {$column(xmgc) + 1.53}]
set column(xmb1) [expr {$column(xmg) + 1.53}]
device xmc $left [expr {$high_row + 0.27}] 1 {sg13_lv_nmos w 0.5 l 0.13 nf 1 guard 0 viagate 0}
device xmt $column(xmt) $high_row 1 {sg13_lv_pmos w 1 l 0.13 nf 1 guard 1}
device xmgc $column(xmgc) $high_row 0 {sg13_lv_nmos w 1 l 0.13 nf 1 guard 1}
device xmg $column(xmg) $high_row 0 {sg13_lv_nmos w 1 l 0.13 nf 1 guard 1}
device xmb1 $column(xmb1) $high_row 1 {sg13_lv_nmos w 1 l 0.13 nf 1 guard 1}

set jumper_bottom [expr {$high_row + 0.74}]
set jumper_middle [expr {$high_row + 0.89}]
# CKB runs above the n-well of XMT, which is TOP, since CKB steps by VDD on every edge
set clock_y [expr {$high_row + 3.0}]

# GATE PADS
# A pad left alone is under the Metal2 minimum area, so each unused one is widened in place.
foreach name {xms xmb2 xmt xmg xmb1} {
    widen_pad $name [bottom_pad $name]
}
widen_pad xmgc [y xmgc G]
set gate_x [x xmc G]
rect m1 [expr {$gate_x - 0.15}] [expr {[bottom_pad xmc] - 0.4}] [expr {$gate_x + 0.15}] [bottom_pad xmc]

# BOOST
set link_x [expr {([x xmt D] + [x xmgc D]) / 2.0}]
set band_y [y xms G]
rect m2 [expr {[x xms G] - 0.1}] [expr {$band_y - 0.145}] [expr {[x xmb2 G] + 0.1}] [expr {$band_y + 0.145}]
rect via2 [expr {$link_x - 0.15}] [expr {$band_y - 0.145}] [expr {$link_x + 0.15}] [expr {$band_y + 0.145}]
jumper [x xmt D] [x xmgc D] $jumper_bottom
stack {via2} $link_x $jumper_middle
rect m3 [expr {$link_x - 0.15}] [expr {$band_y - 0.145}] [expr {$link_x + 0.15}] [expr {$jumper_middle + 0.15}]

# TOP
# The n-well of XMT is tied to TOP through its own ring, since TOP rises above VDD.
set top_x [expr {$left + 1.2}]
jumper [x xmc D] [x xmt S] $jumper_bottom
rect m1 $column(xmt) [expr {$high_row + 0.8}] [expr {[x xmt S] + 0.13}] [expr {$high_row + 1.38}]
stack {via2 via3} $top_x $jumper_middle
pad m3 $top_x $jumper_middle
rect m4 1.35 [expr {$jumper_middle - 0.15}] [expr {$top_x + 0.15}] [expr {$jumper_middle + 0.15}]
rect via4 1.4 [expr {$jumper_middle - 0.15}] 1.7 [expr {$jumper_middle + 0.15}]
# TopVia1 as a 1 um square under a 1.64 um TopMetal1 strap, on Metal5 clear of the bottom plate
rect m5 0.25 [expr {$jumper_middle - 0.65}] 1.75 [expr {$jumper_middle + 0.65}]
rect via5 0.3 [expr {$jumper_middle - 0.5}] 1.3 [expr {$jumper_middle + 0.5}]
rect m6 0 [expr {$jumper_middle - 0.82}] [expr {$cap_left + 1.5}] [expr {$jumper_middle + 0.82}]

# CASCODE
jumper [x xmgc S] [x xmg D] $jumper_bottom

# BOTTOM
foreach {name terminal y} [list xmb2 S [expr {$low_top - 1.58}] xmb1 D $jumper_middle] {
    set strip_x [x $name $terminal]
    rect via2 [expr {$strip_x - 0.1}] [expr {$y - 0.15}] [expr {$strip_x + 0.1}] [expr {$y + 0.15}]
    pad m3 $strip_x $y
    pad m4 $strip_x $y
    stack {via3 via4} $strip_x $y
}

# VSS
# XMG and XMB1 have their sources on either side of the bar they share.
foreach name {xmg xmb1} {
    set strip_x [x $name S]
    rect m1 [expr {min($strip_x, $column(xmb1))}] [expr {$high_row + 0.8}] [expr {max($strip_x, $column(xmb1))}] [expr {$high_row + 1.38}]
}
# The rings are joined in metal, not only through the substrate
rect m1 [expr {$column(xms) + 1.53}] [expr {$low_top - 1.5}] $column(xmb2) [expr {$low_top - 1.2}]
rect m1 [expr {$column(xmb2) + 1.16}] $low_top [expr {$column(xmb2) + 1.46}] $high_row
set vss_x [expr {$column(xms) + 1.1}]
rect m1 [expr {$vss_x - 0.15}] [expr {$low_row - 0.6}] [expr {$vss_x + 0.15}] $low_row
stack {via1 via2} $vss_x [expr {$low_row - 0.45}]
pad m2 $vss_x [expr {$low_row - 0.45}]
rect m3 [expr {$vss_x - 0.15}] 0 [expr {$vss_x + 0.15}] [expr {$low_row - 0.3}]

# VDD
set gate_x [x xmgc G]
set vdd_x [expr {$left + 6.6}]
set vdd_y [expr {$low_top + 0.5}]
rect m2 [expr {$gate_x - 0.1}] [expr {$vdd_y - 0.15}] [expr {$gate_x + 0.1}] [bottom_pad xmgc]
stack {via2} $gate_x $vdd_y
rect m3 [expr {$gate_x - 0.15}] [expr {$vdd_y - 0.15}] [expr {$vdd_x + 0.15}] [expr {$vdd_y + 0.15}]
rect m3 [expr {$vdd_x - 0.15}] 0 [expr {$vdd_x + 0.15}] [expr {$vdd_y + 0.15}]

# IN
set in_x [expr {$column(xms) + 1.785}]
set in_y [expr {$low_top - 2.29}]
jumper [x xms D] [x xmb2 D] [expr {$in_y - 0.15}]
stack {via2} $in_x $in_y
rect m3 [expr {$in_x - 0.15}] 0 [expr {$in_x + 0.15}] [expr {$in_y + 0.15}]

# OUT
set strip_x [x xms S]
set out_y [expr {$low_row + 0.89}]
rect via2 [expr {$strip_x - 0.1}] [expr {$out_y - 0.15}] [expr {$strip_x + 0.1}] [expr {$out_y + 0.15}]
rect m3 [expr {$strip_x - 0.15}] 0 [expr {$strip_x + 0.15}] [expr {$out_y + 0.15}]

# VCM
set strip_x [x xmc S]
set vcm_x [expr {$strip_x - 0.35}]
rect m2 [expr {$strip_x - 0.55}] [expr {[y xmc S] - 0.22}] [expr {$strip_x + 0.1}] [expr {[y xmc S] + 0.22}]
stack {via2} $vcm_x [y xmc S]
rect m3 [expr {$vcm_x - 0.15}] 0 [expr {$vcm_x + 0.15}] [expr {[y xmc S] + 0.15}]

# CKB
set gate_x [x xmc G]
rect m1 [expr {$gate_x - 0.15}] [y xmc G] [expr {$gate_x + 0.15}] [expr {[y xmc G] + 0.55}]
stack {via1} $gate_x [expr {[y xmc G] + 0.4}]
foreach name {xmc xmt xmg xmb1} {
    set gate_x [x $name G]
    rect m2 [expr {$gate_x - 0.1}] [y $name G] [expr {$gate_x + 0.1}] [expr {$clock_y + 0.15}]
    stack {via2} $gate_x $clock_y
}
set gate_x [x xmc G]
set ckb_x [expr {$column(xmb1) + 1.7}]
rect m3 [expr {$gate_x - 0.15}] [expr {$clock_y - 0.15}] [expr {$ckb_x + 0.15}] [expr {$clock_y + 0.15}]
rect m3 [expr {$ckb_x - 0.15}] 0 [expr {$ckb_x + 0.15}] [expr {$clock_y + 0.15}]

# CK
# The switch itself runs on CKB alone; CK is a pin for the level above.
set ck_x [expr {$left + 7.6}]
rect m3 [expr {$ck_x - 0.15}] 0 [expr {$ck_x + 0.15}] 0.8

# LABELS
tag VDD m3 $vdd_x 0.2 1
tag VSS m3 $vss_x 0.2 1
tag IN m3 $in_x 0.2 1
tag OUT m3 [x xms S] 0.2 1
tag CK m3 $ck_x 0.2 1
tag CKB m3 $ckb_x 0.2 1
tag VCM m3 $vcm_x 0.2 1
tag BOOST m3 $link_x [expr {$band_y + 1.0}]
tag TOP m4 [expr {$top_x - 1.0}] $jumper_middle
tag BOTTOM m4 [x xmb2 S] [expr {$low_top - 1.58}]
tag CASCODE m2 [expr {[x xmgc S] + 0.3}] $jumper_middle

select top cell
cellname delete (UNNAMED)
writeall force
gds write sampler
quit -noprompt
