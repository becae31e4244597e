load integrator1

# SHAPES
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc label_point {name} {
    findlabel $name
    return [lrange [box values] 0 1]
}

proc bounds {instance} {
    select cell $instance
    set b [box values]
    select clear
    return $b
}

# CHANNEL
# Every net owns one horizontal Metal3 track; devices reach it on Metal2 risers, capacitors on Metal4.
set pitch 0.5
set drops {}

proc drop {net x y} {
    global drops
    lappend drops [list $net $x $y]
}

# DEVICE ROW
set row_y 0.0
set cursor 0.0
set flip 0
set risers {}

proc riser {net x y} {
    global risers
    lappend risers [list $net $x $y]
}

proc span_rect {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

# The N half is drawn flipped, so every wire near a device has its mirror image in the P half
proc mos {name type w l drain gate source} {
    global cursor row_y well_top flip
    box $cursor $row_y $cursor $row_y
    if {$type eq "n"} {
        magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf 1 guard 0 topc 0 viagate 0
    } else {
        magic::gencell sg13g2::sg13_lv_pmos $name w $w l $l nf 1 guard 0 viagate 0
    }
    set side [expr {$flip ? -1 : 1}]
    select cell $name
    if {$flip} { sideways }
    set b [box values]
    lassign [label_point $name/S] xs ys
    set shift [expr {max($cursor - [lindex $b 0], $cursor - ($xs + 0.45 * $side - 0.1))}]
    move e $shift
    select clear
    set b [bounds $name]
    lassign [label_point $name/D] xd yd
    lassign [label_point $name/S] xs ys
    lassign [label_point $name/G] xg yg
    riser $drain $xd $yd
    riser $source $xs $ys

    # Narrow contacts are under Metal1 minimum area; the PMOS has gate pads above and below
    if {$w < 0.5} {
        if {$type eq "n"} {
            rect metal1 [expr {$xd - 0.15}] [expr {$yd - 0.1}] [expr {$xd + 0.15}] [expr {$yd + 0.35}]
            rect metal1 [expr {$xs - 0.15}] [expr {$ys - 0.1}] [expr {$xs + 0.15}] [expr {$ys + 0.35}]
        } else {
            span_rect metal1 [expr {$xd - 0.25 * $side}] [expr {$yd - 0.25}] [expr {$xd - 0.08 * $side}] [expr {$yd + 0.25}]
            span_rect metal1 [expr {$xs + 0.08 * $side}] [expr {$ys - 0.25}] [expr {$xs + 0.25 * $side}] [expr {$ys + 0.25}]
        }
    }

    # Gate taken from the lower pad, below the source and drain vias, and run up beside the source.
    # The PMOS keeps its upper gate pad for pSD enclosure, grown to Metal1 minimum area.
    if {$type eq "p"} {
        set ytop $yg
        set yg [expr {[lindex $b 1] + [lindex $b 3] - $ytop}]
        rect metal1 [expr {$xg - 0.13}] [expr {$ytop - 0.08}] [expr {$xg + 0.13}] [expr {$ytop + 0.3}]
    }
    set xr [expr {$xs + 0.45 * $side}]
    set yj [expr {$yg - 0.7}]
    rect metal1 [expr {$xg - 0.15}] [expr {$yg - 0.55}] [expr {$xg + 0.15}] [expr {$yg + 0.08}]
    rect via1 [expr {$xg - 0.1}] [expr {$yg - 0.5}] [expr {$xg + 0.1}] [expr {$yg - 0.3}]
    rect metal2 [expr {$xg - 0.1}] [expr {$yj - 0.1}] [expr {$xg + 0.1}] [expr {$yg - 0.25}]
    span_rect metal2 [expr {$xg - 0.1 * $side}] [expr {$yj - 0.1}] [expr {$xr + 0.1 * $side}] [expr {$yj + 0.1}]
    riser $gate $xr [expr {$yj - 0.1}]

    if {$type eq "p"} {
        set well_top [expr {max($well_top, [lindex $b 3])}]
    }
    set cursor [expr {max([lindex $b 2], $xr + 0.1)}]
}

# Substrate tie to VSS
proc tap {} {
    global cursor row_y
    set x [expr {$cursor + 0.2}]
    rect psd $x [expr {$row_y + 0.2}] [expr {$x + 0.6}] [expr {$row_y + 2.2}]
    rect psc [expr {$x + 0.15}] [expr {$row_y + 0.35}] [expr {$x + 0.45}] [expr {$row_y + 2.05}]
    rect metal1 [expr {$x + 0.15}] [expr {$row_y + 0.3}] [expr {$x + 0.45}] [expr {$row_y + 2.6}]
    rect via1 [expr {$x + 0.2}] [expr {$row_y + 2.3}] [expr {$x + 0.4}] [expr {$row_y + 2.5}]
    riser VSS [expr {$x + 0.3}] [expr {$row_y + 2.25}]
    set cursor [expr {$x + 1.8}]
}

# N-well ties of a PMOS group, whose wells are joined by one rectangle
proc well_begin {} {
    global cursor row_y well_start well_top
    set well_start $cursor
    set well_top [expr {$row_y + 1.1}]
}

proc well_tap {net} {
    global cursor row_y
    set x [expr {$cursor + 0.3}]
    rect nsd $x [expr {$row_y + 0.15}] [expr {$x + 0.5}] [expr {$row_y + 0.85}]
    rect nsc [expr {$x + 0.1}] [expr {$row_y + 0.3}] [expr {$x + 0.4}] [expr {$row_y + 0.7}]
    rect metal1 [expr {$x + 0.1}] [expr {$row_y + 0.25}] [expr {$x + 0.4}] [expr {$row_y + 1.25}]
    rect via1 [expr {$x + 0.15}] [expr {$row_y + 0.95}] [expr {$x + 0.35}] [expr {$row_y + 1.15}]
    riser $net [expr {$x + 0.25}] [expr {$row_y + 0.9}]
    set cursor [expr {$x + 1.3}]
}

proc well_end {} {
    global cursor row_y well_start well_top
    rect nwell $well_start [expr {$row_y - 0.1}] $cursor $well_top
}

proc gap {width} {
    global cursor
    set cursor [expr {$cursor + $width}]
}

proc rppd {name a b} {
    global cursor row_y
    box $cursor $row_y $cursor $row_y
    magic::gencell sg13g2::rppd $name w 0.5 l 2 bar 0
    set bb [bounds $name]
    set shift [expr {$cursor - [lindex $bb 0]}]
    select cell $name
    move e $shift
    move n [expr {$row_y - [lindex $bb 1]}]
    select clear
    set bb [bounds $name]
    lassign [label_point $name/R1] x1 y1
    lassign [label_point $name/R2] x2 y2
    riser $a $x1 $y1
    set xr [expr {[lindex $bb 2] + 0.3}]
    set yj [expr {[lindex $bb 1] - 0.4}]
    rect metal2 [expr {$x2 - 0.1}] [expr {$yj - 0.1}] [expr {$x2 + 0.1}] $y2
    rect metal2 [expr {$x2 - 0.1}] [expr {$yj - 0.1}] [expr {$xr + 0.1}] [expr {$yj + 0.1}]
    riser $b $xr $yj
    set cursor [expr {$xr + 0.1}]
}

# P HALF, OUTER TO CENTRE
tap
mos XMGHD n 0.3 0.13 GHX D VSS
gap 1.0
mos XMGHC n 0.3 0.13 HPB P2D GHX
gap 1.0
mos XMGIB n 0.15 0.13 LNN HPB VSS
gap 1.0
mos XMRNP n 1 0.13 BP LPN VREFN
gap 1.0
mos XMQP n 1 0.13 BP P1T VCM
gap 1.0
mos XMPM n 0.3 0.13 BPT P2 VM
gap 1.0
mos XMPT n 0.3 0.13 BPT P1 VT
gap 1.0
mos XMTP n 0.5 0.13 TP P1A VCMI
gap 1.0
mos XMSP n 0.5 0.13 TP P2 SP
gap 1.0
mos XMGP n 0.3 0.13 GP P1 X2N
gap 1.0
tap
mos XM16 n 0.5 0.13 samplen P1 VOCM
gap 1.0
mos XM13 n 0.5 0.13 samplen P2 X1P
gap 1.0
tap
gap 2.0
well_begin
well_tap VDD
mos XM13P p 0.5 0.13 samplen P2B X1P
gap 1.0
mos XMGHA p 0.3 0.13 HPB P2D VDD
gap 1.0
mos XMGHB p 0.3 0.13 HPB D VDD
gap 1.0
mos XMGIA p 0.3 0.13 LNN HPB VDD
gap 1.0
mos XMGPP p 0.3 0.13 GP P1B X2N
gap 1.0
mos XM10 p 9.6 8 srcn cmfbgate VDD
gap 1.0
mos XM8 p 6 2 X1P VCP srcn
gap 0.5
well_tap VDD
well_end
gap 3.0
well_begin
well_tap VREFP
mos XMRPP p 2 0.13 BP HPB VREFP
gap 0.5
well_tap VREFP
well_end
gap 3.0
mos XM6a n 7 6 X1P VCN foldn
gap 1.0
mos XM6b n 7 6 X1P VCN foldn
gap 1.0
tap

# CENTRE
mos XM4a n 7.3 10 foldn VBN VSS
gap 1.0
mos XM5a n 7.3 10 foldp VBN VSS
gap 1.0
# The centre tie keeps all of the four folding-node sinks' N+Activ within the 20 um of LU.b from a substrate tie
tap
mos XM5b n 7.3 10 foldp VBN VSS
gap 1.0
mos XM4b n 7.3 10 foldn VBN VSS
gap 1.0
tap
mos XM14 n 0.5 0.13 sample_bottom P2 cmfb
gap 1.0
mos XM17 n 0.5 0.13 sample_bottom P1 VBP
gap 1.0
mos XMGS n 0.3 0.13 GP P2 GN
gap 1.0
rppd XR1 cmfb cmfbgate
gap 1.0
tap
gap 3.0
well_begin
well_tap VDD
mos XM1a p 9.2 4 tail VBP VDD
gap 0.5
well_tap VDD
well_end
gap 3.0
well_begin
well_tap tail
foreach {finger half} {a 2 a 3 b 3 b 2 tie tail c 2 c 3 d 3 d 2} {
    if {$finger eq "tie"} {
        well_tap tail
    } elseif {$half == 2} {
        mos XM2$finger p 10 4 foldn SP tail
    } else {
        mos XM3$finger p 10 4 foldp SN tail
    }
}
gap 0.5
well_tap tail
well_end
gap 3.0
well_begin
well_tap VDD
mos XM1b p 9.2 4 tail VBP VDD
gap 0.5
well_tap VDD
well_end
gap 3.0

# N HALF, CENTRE TO OUTER
set flip 1
tap
mos XM7a n 7 6 X1N VCN foldp
gap 1.0
mos XM7b n 7 6 X1N VCN foldp
gap 3.0
well_begin
well_tap VREFP
mos XMRPN p 2 0.13 BN HNB VREFP
gap 0.5
well_tap VREFP
well_end
gap 3.0
well_begin
well_tap VDD
mos XM9 p 6 2 X1N VCP srcp
gap 1.0
mos XM11 p 9.6 8 srcp cmfbgate VDD
gap 1.0
mos XMGNP p 0.3 0.13 GN P1B X2P
gap 1.0
mos XMGLA p 0.3 0.13 LPN HNB VDD
gap 1.0
mos XMGKB p 0.3 0.13 HNB DB VDD
gap 1.0
mos XMGKA p 0.3 0.13 HNB P2D VDD
gap 1.0
mos XM12P p 0.5 0.13 samplep P2B X1N
gap 0.5
well_tap VDD
well_end
gap 2.0
tap
mos XM12 n 0.5 0.13 samplep P2 X1N
gap 1.0
mos XM15 n 0.5 0.13 samplep P1 VOCM
gap 1.0
tap
mos XMGN n 0.3 0.13 GN P1 X2P
gap 1.0
mos XMSN n 0.5 0.13 TN P2 SN
gap 1.0
mos XMTN n 0.5 0.13 TN P1A VCMI
gap 1.0
mos XMNM n 0.3 0.13 BNT P1 VM
gap 1.0
mos XMNT n 0.3 0.13 BNT P2 VT
gap 1.0
mos XMQN n 1 0.13 BN P1T VCM
gap 1.0
mos XMRNN n 1 0.13 BN LNN VREFN
gap 1.0
mos XMGLB n 0.15 0.13 LPN HNB VSS
gap 1.0
mos XMGKC n 0.3 0.13 HNB P2D GKX
gap 1.0
mos XMGKD n 0.3 0.13 GKX DB VSS
gap 1.0
tap
set row_end $cursor

# TRACK ORDER
# Tracks from the devices up: clocks and logic, OTA 1's inner nets, then the signal nets, each
# between two quiet ones. The summing nodes lie next to supplies and bias lines only.
# The CMFB sense plates samplep and samplen lie between two VSS shields (shield_a, shield_b). Beside
# sample_bottom, samplen alone took 22.5 fF onto it against 1.1 fF for samplep, which weighted
# X1P 35% above X1N in the sensed common mode: the common mode moved 0.08 V a volt of differential.
set nets {P1 P1B P1A P2 P2B P2D P1T D DB HPB HNB LPN LNN GHX GKX X2P X2N GP GN
    shield_a samplep samplen shield_b sample_bottom cmfb cmfbgate srcn srcp foldn foldp tail
    VCP X1P VREFP X1N VREFN BP VCM BN VOCM TP VCMI TN VBP SP VSS SN VDD VBN VCN VT BPT BNT VM}
foreach r $risers {
    if {[lsearch -exact $nets [lindex $r 0]] < 0} { error "no track for [lindex $r 0]" }
}
select top cell
set channel_y [expr {[lindex [box values] 3] + 1.5}]
set track_y {}
foreach net $nets {
    dict set track_y $net [expr {$channel_y + $pitch * [llength [dict keys $track_y]]}]
}
set array_y [expr {$channel_y + $pitch * [llength $nets] + 8.0}]

# CAPACITORS
# The bottom plate drops through Via4 in its Metal5 margin; the top plate leaves on TopMetal1,
# down through TopVia1 onto a Metal5 island and Via4 to Metal4, clear of the MIM.
proc bottom_drop {net x y} {
    rect via4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    drop $net $x $y
}

proc top_drop {net x y} {
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect metal5 [expr {$x - 0.5}] [expr {$y - 1.9}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    bottom_drop $net $x [expr {$y - 1.6}]
}

# dir -1 draws the mirror image: bottom drop on the right, top strap leaving to the left
proc mim {name size x y top bottom {dir 1}} {
    set plate [expr {$size + 1.2}]
    if {$size >= 2.0} {
        box $x $y $x $y
        magic::gencell sg13g2::cap_cmim $name w $size l $size
    } else {
        # The generator stops at 2 um; a smaller MIM is drawn as its plate and one contact
        rect metal5 $x $y [expr {$x + $plate}] [expr {$y + $plate}]
        rect mimcc [expr {$x + 0.6}] [expr {$y + 0.6}] [expr {$x + 0.6 + $size}] [expr {$y + 0.6 + $size}]
    }
    set cy [expr {$y + $plate / 2.0}]
    if {$dir > 0} {
        bottom_drop $bottom [expr {$x + 0.3}] [expr {$y + 0.3}]
        set xt [expr {$x + $plate + 1.8}]
        rect metal6 [expr {$x + $plate / 2.0 - 0.82}] [expr {$cy - 0.82}] $xt [expr {$cy + 0.82}]
    } else {
        bottom_drop $bottom [expr {$x + $plate - 0.3}] [expr {$y + 0.3}]
        set xt [expr {$x - 1.8}]
        rect metal6 $xt [expr {$cy - 0.82}] [expr {$x + $plate / 2.0 + 0.82}] [expr {$cy + 0.82}]
    }
    top_drop $top $xt $cy
    return [expr {$x + $plate + 5.0}]
}

# Cs1 AND Ci1 ARRAY
# Ten by six units at 14.66 um; the outer ring is dummies on VSS. Columns belong to one half each,
# the P half in columns 2, 3, 6 and 7, and hold one Cs unit and three Ci units, so both ratios share
# the array's centre. Each column has TopMetal2 straps for its two top-plate nets and Metal4 straps
# for its two bottom-plate nets; the straps of the right half mirror the left.
set unit 14.66
set array_x [expr {($row_end - 10 * $unit) / 2.0}]
array set side {1 N 2 P 3 P 4 N 5 N 6 P 7 P 8 N}
array set cs_row {1 2 2 2 3 3 4 3 5 2 6 2 7 3 8 3}

proc unit_origin {column row} {
    global array_x array_y unit
    return [list [expr {$array_x + $column * $unit}] [expr {$array_y + $row * $unit}]]
}

for {set column 0} {$column < 10} {incr column} {
    for {set row 0} {$row < 6} {incr row} {
        lassign [unit_origin $column $row] x y
        box $x $y $x $y
        magic::gencell sg13g2::cap_cmim C${column}_${row} w 12.86 l 12.86
    }
}

# Dummy ring on VSS, both plates
proc dummy {column row} {
    return [expr {$column == 0 || $column == 9 || $row == 0 || $row == 5}]
}
for {set column 0} {$column < 10} {incr column} {
    for {set row 0} {$row < 6} {incr row} {
        if {![dummy $column $row]} continue
        lassign [unit_origin $column $row] x y
        if {$column < 9 && [dummy [expr {$column + 1}] $row]} {
            rect metal5 [expr {$x + 14.0}] $y [expr {$x + $unit + 0.06}] [expr {$y + 14.06}]
            rect metal6 [expr {$x + 7.0}] [expr {$y + 5.0}] [expr {$x + $unit + 7.0}] [expr {$y + 9.06}]
        }
        if {$row < 5 && [dummy $column [expr {$row + 1}]]} {
            rect metal5 $x [expr {$y + 14.0}] [expr {$x + 14.06}] [expr {$y + $unit + 0.06}]
            rect metal6 [expr {$x + 5.0}] [expr {$y + 7.0}] [expr {$x + 9.06}] [expr {$y + $unit + 7.0}]
        }
    }
}
# Tie to VSS: top plates onto the bottom sheet between the first two dummies, then one drop
lassign [unit_origin 0 0] x y
rect via5 [expr {$x + 13.86}] [expr {$y + 6.53}] [expr {$x + 14.86}] [expr {$y + 7.53}]
bottom_drop VSS [expr {$x + 7.03}] [expr {$y + 0.3}]

# Active columns
set strap_bottom [expr {$array_y - 4.0}]
set strap_top [expr {$array_y + 5 * $unit}]
for {set column 1} {$column <= 8} {incr column} {
    set half $side($column)
    set mirror [expr {$column <= 4 ? 1 : -1}]
    lassign [unit_origin $column 0] x0 y0
    set xc [expr {$x0 + 7.03}]
    set straps [list T$half [expr {$xc - 3.5 * $mirror}] S$half [expr {$xc + 3.5 * $mirror}]]
    set sheets [list B$half [expr {$xc - 1.0 * $mirror}] X1$half [expr {$xc + 1.0 * $mirror}]]
    foreach {net xs} $straps {
        rect metal7 [expr {$xs - 1.0}] [expr {$strap_bottom - 1.0}] [expr {$xs + 1.0}] $strap_top
        rect via6 [expr {$xs - 0.95}] [expr {$strap_bottom - 0.95}] [expr {$xs + 0.95}] [expr {$strap_bottom + 0.95}]
        rect metal6 [expr {$xs - 0.95}] [expr {$strap_bottom - 2.5}] [expr {$xs + 0.95}] [expr {$strap_bottom + 0.95}]
        top_drop $net $xs [expr {$strap_bottom - 2.0}]
    }
    foreach {net xs} $sheets {
        rect metal4 [expr {$xs - 0.15}] [expr {$strap_bottom - 4.0}] [expr {$xs + 0.15}] [expr {$strap_top - $unit + 1.0}]
        drop $net $xs [expr {$strap_bottom - 4.0}]
    }
    for {set row 1} {$row <= 4} {incr row} {
        lassign [unit_origin $column $row] x y
        set yc [expr {$y + 7.03}]
        if {$row == $cs_row($column)} {
            set top [lindex $straps 1]
            set bottom [lindex $sheets 1]
        } else {
            set top [lindex $straps 3]
            set bottom [lindex $sheets 3]
        }
        rect via6 [expr {$top - 0.95}] [expr {$yc - 0.95}] [expr {$top + 0.95}] [expr {$yc + 0.95}]
        rect via4 [expr {$bottom - 0.15}] [expr {$y + 0.15}] [expr {$bottom + 0.15}] [expr {$y + 0.45}]
    }
}

# Trim capacitors on Cs1's top plates, one each side of the array at the same distance, mirrored
set trim_plate [expr {6.27 + 1.2}]
mim XCTP 6.27 [expr {$array_x - 0.6 - 5.0 - $trim_plate}] [expr {$array_y + $unit}] TP BPT -1
set x [mim XCTN 6.27 [expr {$array_x + 10 * $unit + 5.0}] [expr {$array_y + $unit}] TN BNT]

# OTA and NTF zero capacitors, right of the array
set x [mim XC1 11.5 $x [expr {$array_y + $unit}] cmfb X1N]
set x [mim XC2 11.5 $x [expr {$array_y + $unit}] cmfb X1P]
set x [mim XC3 5.7 $x [expr {$array_y + $unit}] sample_bottom samplep]
set x [mim XC4 5.7 $x [expr {$array_y + $unit}] sample_bottom samplen]
set x [mim XCGP 1.18 $x [expr {$array_y + $unit}] TP GP]
set x [mim XCGN 1.18 $x [expr {$array_y + $unit}] TN GN]

# WIRING
set span {}
foreach r $risers {
    lassign $r net x y
    set yt [dict get $track_y $net]
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$yt + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
    dict lappend span $net $x
}
foreach d $drops {
    lassign $d net x y
    set yt [dict get $track_y $net]
    rect metal4 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] $y
    rect via3 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
    dict lappend span $net $x
}
# Shields run the length of the sense tracks and reach the VSS track on Metal4 left of every device
set shields {shield_a shield_b}
set all_x {}
foreach net [dict keys $span] { set all_x [concat $all_x [dict get $span $net]] }
set x_tie [expr {[lindex [lsort -real $all_x] 0] - 1.0}]
set sense_x [lsort -real [concat [dict get $span samplep] [dict get $span samplen] [dict get $span sample_bottom]]]
set x_end [expr {[lindex $sense_x end] + 0.3}]
foreach shield $shields {
    set ys [dict get $track_y $shield]
    set yv [dict get $track_y VSS]
    rect metal3 [expr {$x_tie - 0.3}] [expr {$ys - 0.1}] $x_end [expr {$ys + 0.1}]
    rect via3 [expr {$x_tie - 0.15}] [expr {$ys - 0.15}] [expr {$x_tie + 0.15}] [expr {$ys + 0.15}]
    rect metal4 [expr {$x_tie - 0.15}] [expr {$ys - 0.15}] [expr {$x_tie + 0.15}] [expr {$yv + 0.15}]
    rect via3 [expr {$x_tie - 0.15}] [expr {$yv - 0.15}] [expr {$x_tie + 0.15}] [expr {$yv + 0.15}]
}
dict lappend span VSS $x_tie
foreach net $nets {
    if {[lsearch -exact $shields $net] >= 0} continue
    set xs [lsort -real [dict get $span $net]]
    set yt [dict get $track_y $net]
    rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$yt - 0.1}] [expr {[lindex $xs end] + 0.3}] [expr {$yt + 0.1}]
}

# PORTS
set index 0
foreach port {VDD VSS BP BN X1P X1N VT VM X2P X2N D DB P1 P1B P1A P2 P2B P2D P1T VCMI VCM VREFP VREFN VOCM VBP VBN VCP VCN} {
    set xs [lsort -real [dict get $span $port]]
    set yt [dict get $track_y $port]
    set xl [expr {[lindex $xs 0] - 0.3}]
    box $xl [expr {$yt - 0.1}] [expr {$xl + 0.2}] [expr {$yt + 0.1}]
    label $port c metal3
    select area label
    port make [incr index]
    select clear
}

cellname delete (UNNAMED)
writeall force
quit -noprompt
