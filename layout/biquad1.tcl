# ---------------------------------------------------------------------------
# biquad1.tcl  Magic layout of biquad1, four gm cells and MIMs
# ---------------------------------------------------------------------------

set root   [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build layout]
file mkdir $outdir
cd $outdir

# ---------------------------------------------------------------------------
# Cells as drawn
# ---------------------------------------------------------------------------

# gm devices: name model w l ng drain gate source bulk (w is the total width;
# an rppd has its ends as drain and source, its substrate as bulk)
set gm_devices {
    {M1  pmos 20   5  4  outn vbp  vdd inp}
    {M2  pmos 20   5  4  outp vbp  vdd inn}
    {M7  pmos 0.8  5  1  outp vbp  vdd outn}
    {M8  pmos 0.8  5  1  outn vbp  vdd outp}
    {M3a nmos 3.2  8  1  outp sn   vss vss}
    {M4a nmos 3.2  8  1  outn sn   vss vss}
    {M3b nmos 128  1  16 outp sn   slp vss}
    {M4b nmos 128  1  16 outn sn   sln vss}
    {M5  nmos 16   2  1  slp  vcmc vss vss}
    {M6  nmos 16   2  1  sln  vcmc vss vss}
    {S1  nmos 0.15 50 1  outp vdd  sp1 vss}
    {S2  nmos 0.15 50 1  sp1  vdd  sp2 vss}
    {S3  nmos 0.15 50 1  sp2  vdd  sp3 vss}
    {S4  nmos 0.15 50 1  sp3  vdd  sn  vss}
    {S5  nmos 0.15 50 1  outn vdd  sq1 vss}
    {S6  nmos 0.15 50 1  sq1  vdd  sq2 vss}
    {S7  nmos 0.15 50 1  sq2  vdd  sq3 vss}
    {S8  nmos 0.15 50 1  sq3  vdd  sn  vss}
    {H1  nmos 16   0.13 1 outp h   sn  vss}
    {H2  nmos 16   0.13 1 outn h   sn  vss}
    {H3  pmos 16   0.13 1 outp dn  sn  vdd}
    {H4  pmos 16   0.13 1 outn dn  sn  vdd}
    {HDP pmos 0.3  15 1  dn   vbp  vdd vdd}
    {HIN nmos 0.15 8  1  h    dn   vss vss}
    {HIP pmos 1    2  1  h    dn   vdd vdd}
    {HDR pmos 16   0.13 1 vss  vdd  dn  vdd}
}

# gm capacitors: name top bottom w l
set gm_caps {
    {CFP outp sn 10 10}
    {CFN outn sn 10 10}
    {CD  dn   vss 18 18}
}

# gm rows, top to bottom; the rows that hold the cell's ports stand nearest
# the bus, under the last one, so that their spines are short. Each row is
# split at the cell's spines into a left and a right part (|), drawn as
# mirror images for the pairs. halves: half of A then half of B, each in
# its own ring (and n-well); +dummies adds a tied-off gate at both ends of
# each half. one: a device. cap: a capacitor.
# HDR stands beside CD: there the extraction gives the whole vdd p-diffusion
# (ext_vdd_junction) to a dummy in x1's wells, on inp; at the row's end it
# went to x4's, on biquad1's outn, and THD at tt read 1.59%.
set gm_rows {
    {{one S4} | {one S8}}
    {{one S3} | {one S7}}
    {{one S2} | {one S6}}
    {{one S1} | {one S5}}
    {{one HIN} {one HIP} {one H1} {one H3} {cap CFP} | {cap CFN} {one HDR} {cap CD} {one H4} {one H2} {one HDP}}
    {{one M5} {one M3a} {halves M3b M4b} | {halves M4b M3b} {one M4a} {one M6}}
    {{halves M1 M2 +dummies} {one M7} | {one M8} {halves M2 M1 +dummies}}
}

# gm ports, and the instances of biquad1, left to right: x3 and x4 (the
# cells on node B) over the capacitor array
set gm_ports {inp inn outp outn vbp vcmc vdd vss}
set gm_instances {
    {x3  ap   an   outp outn vbp vcmc vdd vss}
    {x4  outn outp ap   an   vbp vcmc vdd vss}
    {x2  an   ap   ap   an   vbp vcmc vdd vss}
    {x1  inp  inn  ap   an   vbp vcmc vdd vss}
}

# biquad1 capacitors, each node to vss: name top bottom w l
set bq_caps {
    {C1P ap   vss 9.48 9.48}
    {C1N an   vss 9.48 9.48}
    {C2P outp vss 9.48 9.48}
    {C2N outn vss 9.48 9.48}
}
# biquad1 resistor: name end end substrate w l, drawn as segments side by
# side in one ring, joined in series at alternate ends
set bq_res {RD ap an vss 1 386}
set res_segments 16
set bq_ports {inp inn outp outn vbp vcmc vdd vss}

# ---------------------------------------------------------------------------
# Drawing rules of this script
# ---------------------------------------------------------------------------

set strap_w     0.20   ;# Metal2 drops
set track_w     0.24   ;# Metal3 tracks
set track_pitch 1.20
set bus_pitch   2.00   ;# wider: the bus tracks run the whole block
set spine_w     0.30   ;# Metal4 spines and capacitor drops
set spine_pitch 1.20
set gap_n       1.00   ;# between rings of NMOS
set gap_p       2.00   ;# between n-wells of different nets (NW.b1 1.8)
set row_clear   0.60   ;# device edge to first track
set tile_gap    3.00
set cap_gap     1.00   ;# Metal5 plate to plate
set unit_max    28.0   ;# Metal5 plate under 30 um (Slt.c.M5)

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return "[format %.3f [snap $v]]um" }
proc setbox {x1 y1 x2 y2} { box values [um $x1] [um $y1] [um $x2] [um $y2] }
proc rect {layer x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; paint $layer }
proc vwire {layer x y1 y2 w} {
    set x [snap $x]
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}
proc center_box {x y size} {
    set h [expr {$size / 2.0}]
    set x [snap $x]
    set y [snap $y]
    setbox [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# The kit's via procedures read the box in internal units.
proc kit_via {n args} {
    set saved [units]
    units internal
    sg13g2::via${n}_draw {*}$args
    units {*}$saved
}
proc via {n x y} {
    center_box $x $y 0.20
    kit_via $n
}
# A point label's box is one internal unit wide: its lower left is the point.
proc label_at {} {
    return [lrange [box values] 0 1]
}

# ---------------------------------------------------------------------------
# Device cells from the kit's generators
# ---------------------------------------------------------------------------

# One cell for each size. Returns its geometry: bbox, x of each diffusion
# column and gate, y of the lower gate contacts (the labels sit on the upper
# ones), and the ring's lower left corner. Gates are contacted at both ends,
# which also keeps the ring 0.3 um clear of the gate's select layer
# (pSD.i, pSD.j).
array set cellgeo {}
proc mos_cell {model wf l nf} {
    global cellgeo
    set name [string map {. p} "${model}_${wf}_${l}_${nf}"]
    if {[info exists cellgeo($name)]} { return $name }
    load $name
    box values 0 0 0 0
    set kit sg13_lv_$model
    # A long gate's contact covers only its middle 4 um: at full length it
    # comes within 0.1 um of a narrow device's diffusion contacts (M1.b).
    set polycov [expr {$l > 4.0 ? int(400.0 / $l) : 100}]
    # A short gate's one contact, at the top, stands too near its diffusion's
    # drops: its drop goes up to the channel above, and the diffusion's vias
    # cover only each column's middle.
    set short [expr {$l < 1.0}]
    set vsd [expr {$short ? 40 : 100}]
    set params [dict merge [sg13g2::${kit}_defaults] \
        [list w $wf l $l nf $nf guard 1 viagate 0 topc 1 botc 1 conn_gates 0 \
             doports 1 full_metal 1 viasrc $vsd viadrn $vsd polycov $polycov]]
    sg13g2::${kit}_draw $params
    if {$nf == 1} {
        findlabel D; set xd [lindex [label_at] 0]
        findlabel S; set xs [lindex [label_at] 0]
        findlabel G; set g [label_at]
        set cols [list $xd $xs]
        set gates [list [lindex $g 0]]
        set gy [expr {$short ? [lindex $g 1] : -[lindex $g 1]}]
        if {$short && $gy < 0} { error "$name: the kit put its one gate contact at the bottom" }
    } else {
        set gates {}
        for {set k 0} {$k < $nf} {incr k} {
            findlabel G$k
            set g [label_at]
            lappend gates [lindex $g 0]
            set gy [expr {-[lindex $g 1]}]
        }
        set dx [expr {[lindex $gates 1] - [lindex $gates 0]}]
        set cols {}
        for {set j 0} {$j <= $nf} {incr j} {
            lappend cols [expr {[lindex $gates 0] - $dx / 2.0 + $j * $dx}]
        }
    }
    findlabel B
    set by [lindex [label_at] 1]
    select top cell
    set bb [box values]
    erase labels
    set bx [expr {[lindex $bb 0] + ($by - [lindex $bb 1])}]
    set cellgeo($name) [dict create bbox $bb cols $cols gates $gates gy $gy bx $bx by $by up $short wf $wf]
    return $name
}

# A MIM unit. Where a drop leaves it, cap_tabs brings its plates out under
# it on Metal5: the top plate on a TopMetal1 tab and a TopVia1 at the left,
# the bottom plate on a tab at the right; units joined to a neighbour go
# without, which saves the tabs' 2 fF a unit.
proc cap_cell {w l} {
    global cellgeo
    set name [string map {. p} "mim_${w}_${l}"]
    if {[info exists cellgeo($name)]} { return $name }
    load $name
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
        [list w $w l $l nx 1 ny 1 doports 0]]
    lassign [cap_tab_points $w $l] top bot yv4
    set bb [list [expr {-$w / 2.0 - 0.6}] [expr {$yv4 - 0.3}] [expr {$w / 2.0 + 0.6}] [expr {$l / 2.0 + 0.6}]]
    set cellgeo($name) [dict create bbox $bb top $top bot $bot w $w l $l]
    return $name
}

proc cap_tab_points {w l} {
    set yb [expr {-$l / 2.0 - 0.6}]
    set yv4 [expr {$yb - 0.6 - 0.31 - 1.0}]
    set txc [expr {-$w / 2.0 + 0.2 + 0.82}]
    set bxc [expr {$w / 2.0 + 0.6 - 0.5}]
    return [list [list $txc $yv4] [list $bxc $yv4] $yv4]
}

proc cap_tabs {x y w l} {
    set hl [expr {$l / 2.0}]
    set yb [expr {$y - $hl - 0.6}]
    lassign [cap_tab_points $w $l] top bot yv4
    set txc [expr {$x + [lindex $top 0]}]
    set bxc [expr {$x + [lindex $bot 0]}]
    set yv4 [expr {$y + $yv4}]
    set yv5 [expr {$yv4 + 1.0}]

    # top plate
    rect m6 [expr {$txc - 0.82}] [expr {$yv5 - 0.82}] [expr {$txc + 0.82}] [expr {$y - $hl + 0.2}]
    center_box $txc $yv5 0.62
    kit_via 5
    rect m5 [expr {$txc - 0.31}] [expr {$yv4 - 0.2}] [expr {$txc + 0.31}] $yv5

    # bottom plate
    rect m5 [expr {$bxc - 0.5}] [expr {$yv4 - 0.2}] [expr {$bxc + 0.5}] $yb
}

# An rppd turned to lie along the row, its ends left and right. Its ring is
# the substrate tie.
proc res_cell {w l} {
    global cellgeo
    set name [string map {. p} "rppd_${w}_${l}"]
    if {[info exists cellgeo($name)]} { return $name }
    load ${name}_v
    box values 0 0 0 0
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] \
        [list w $w l $l bar 0 guard 1 doports 1]]
    findlabel R1
    set end [lindex [label_at] 1]
    findlabel B
    set by [lindex [label_at] 1]
    select top cell
    set bb [box values]
    erase labels
    load $name
    box values 0 0 0 0
    getcell ${name}_v 90 child 0 0 parent 0 0
    set ring [expr {$by - [lindex $bb 1]}]
    set bb [list [lindex $bb 1] [lindex $bb 0] [lindex $bb 3] [lindex $bb 2]]
    set cellgeo($name) [dict create bbox $bb cols [list [expr {-$end}] $end] gates {} gy 0.0 \
        bx [expr {[lindex $bb 0] + $ring}] by [expr {[lindex $bb 1] + $ring}]]
    return $name
}

# An rppd of n upright segments of one length in one ring, joined in series
# by Metal1 at alternate ends: the top ends in pairs from the left, the
# bottom ends between them, so that both ends of the chain are at the bottom,
# at its outer segments.
proc res_fold {w l n} {
    global cellgeo
    set name [string map {. p} "rppdf_${w}_${l}_${n}"]
    if {[info exists cellgeo($name)]} { return $name }
    if {$n % 2} { error "res_fold needs an even segment count" }
    load $name
    box values 0 0 0 0
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] \
        [list w $w l $l nx $n bar 0 guard 1 doports 1]]
    set xs {}
    for {set k 0} {$k < $n} {incr k} {
        findlabel R1_$k
        lassign [label_at] x yt
        lappend xs $x
        findlabel R2_$k
        set yb [lindex [label_at] 1]
    }
    findlabel B
    lassign [label_at] bx by
    select top cell
    set bb [box values]
    erase labels
    set hw [expr {$w / 2.0}]
    for {set k 0} {$k + 1 < $n} {incr k} {
        set y [expr {$k % 2 ? $yb : $yt}]
        rect m1 [expr {[lindex $xs $k] - $hw}] [expr {$y - 0.2}] [expr {[lindex $xs [expr {$k + 1}]] + $hw}] [expr {$y + 0.2}]
    }
    set cellgeo($name) [dict create bbox $bb cols [list [lindex $xs 0] [lindex $xs end]] coly $yb \
        gates {} gy 0.0 bx $bx by $by]
    return $name
}

# ---------------------------------------------------------------------------
# Rows of segments
# ---------------------------------------------------------------------------

# A segment is one device cell with a net on each column and gate:
# {cell model bulk cols gates}. Fingers alternate source and drain from a
# source at the left.
proc segment {dev fingers dummies} {
    lassign $dev name model w l ng d g s b
    if {$model eq "rppd"} {
        return [list kind res cell [res_cell $w $l] model $model bulk $b cols [list $d $s] gates {}]
    }
    set wf [expr {double($w) / $ng}]
    set cols {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend cols [expr {$j % 2 ? $d : $s}]
    }
    set gates [lrepeat $fingers $g]
    if {$dummies} {
        set cols  [concat [list [lindex $cols 0]] $cols [list [lindex $cols end]]]
        set gates [concat [list [lindex $cols 0]] $gates [list [lindex $cols end]]]
        set nf [expr {$fingers + 2}]
    } else {
        set nf $fingers
    }
    return [list kind mos cell [mos_cell $model $wf $l $nf] model $model bulk $b cols $cols gates $gates]
}

proc find_device {table name} {
    foreach dev $table {
        if {[lindex $dev 0] eq $name} { return $dev }
    }
    error "no device $name in the table"
}

proc find_cap {table name} {
    foreach cap $table {
        if {[lindex $cap 0] eq $name} { return $cap }
    }
    error "no capacitor $name in the table"
}

# The segments of one row item, left to right.
proc item_segments {item devices caps} {
    set kind [lindex $item 0]
    set dummies [expr {[lsearch $item +dummies] >= 0}]
    set names [lsearch -all -inline -not [lrange $item 1 end] +*]
    set out {}
    switch $kind {
        halves {
            foreach n $names {
                set dev [find_device $devices $n]
                lassign $dev dn m w l ng d g s bk
                if {$ng % 2} { error "halves needs an even finger count: $dev" }
                set half [expr {$ng / 2}]
                set halfdev [list $dn $m [expr {$w / 2.0}] $l $half $d $g $s $bk]
                lappend out [segment $halfdev $half $dummies]
            }
        }
        one {
            foreach n $names {
                set dev [find_device $devices $n]
                lappend out [segment $dev [lindex $dev 4] $dummies]
            }
        }
        cap {
            foreach n $names {
                lassign [find_cap $caps $n] cn top bot w l
                lappend out [list kind cap cell [cap_cell $w $l] top $top bot $bot]
            }
        }
        default { error "unknown row item $item" }
    }
    return $out
}

# Net names: a gm port takes the instance's net, an inner net gets a prefix.
proc net_of {net map prefix} {
    if {[dict exists $map $net]} { return [dict get $map $net] }
    return "${prefix}_$net"
}

# Segment geometry relative to its origin: width, height, the terminals
# {net x y layer} and the offset of its lower left corner.
proc seg_terms {seg map prefix} {
    global cellgeo
    set geo $cellgeo([dict get $seg cell])
    set terms {}
    if {[dict get $seg kind] ne "cap"} {
        set cy [expr {[dict exists $geo coly] ? [dict get $geo coly] : 0.0}]
        foreach x [dict get $geo cols] n [dict get $seg cols] {
            lappend terms [list [net_of $n $map $prefix] $x $cy m2 col]
        }
        foreach x [dict get $geo gates] n [dict get $seg gates] {
            set layer [expr {[dict exists $geo up] && [dict get $geo up] ? "m2up" : "m2"}]
            lappend terms [list [net_of $n $map $prefix] $x [dict get $geo gy] $layer gate]
        }
        lappend terms [list [net_of [dict get $seg bulk] $map $prefix] [dict get $geo bx] [dict get $geo by] m2 ring]
    } else {
        lassign [dict get $geo top] x y
        lappend terms [list [net_of [dict get $seg top] $map $prefix] $x $y m4 cap]
        lassign [dict get $geo bot] x y
        lappend terms [list [net_of [dict get $seg bot] $map $prefix] $x $y m4 cap]
    }
    return $terms
}

proc seg_gap {left right} {
    global gap_n gap_p
    if {[dict get $left kind] eq "cap" || [dict get $right kind] eq "cap"} { return 1.0 }
    if {[dict get $left model] eq "pmos" || [dict get $right model] eq "pmos"} { return $gap_p }
    return $gap_n
}

# ---------------------------------------------------------------------------
# Plan: the rows of the block
# ---------------------------------------------------------------------------

# Each placed segment: {row x_origin seg prefix map}; rows hold their height.
set placed {}
set row_count [llength $gm_rows]

# gm tiles: the segments of each row, left part then right part
set tile_rows {}
foreach inst $gm_instances {
    set prefix [lindex $inst 0]
    set map {}
    foreach p $gm_ports n [lrange $inst 1 end] { dict set map $p $n }
    set rows {}
    foreach row $gm_rows {
        set sides {{} {}}
        set side 0
        foreach item $row {
            if {$item eq "|"} { set side 1; continue }
            lset sides $side [concat [lindex $sides $side] [item_segments $item $gm_devices $gm_caps]]
        }
        lappend rows $sides
    }
    lappend tile_rows [list $prefix $map $rows]
}

proc side_width {segs} {
    global cellgeo
    set x 0.0
    set prev {}
    foreach seg $segs {
        set bb [dict get $cellgeo([dict get $seg cell]) bbox]
        if {$prev ne ""} { set x [expr {$x + [seg_gap $prev $seg]}] }
        set x [expr {$x + [lindex $bb 2] - [lindex $bb 0]}]
        set prev $seg
    }
    return $x
}

# biquad capacitors: unit arrays. C1 takes n1 units and C2 n2 of the same
# unit, whose area is fitted to both (least squares of the relative errors);
# the fewest units that keep both within 0.6% (lvs allows 1%).
lassign [find_cap $bq_caps C1P] - - - c1w c1l
lassign [find_cap $bq_caps C2P] - - - c2w c2l
set area1 [expr {$c1w * $c1l}]
set area2 [expr {$c2w * $c2l}]
set unit 0
foreach n1 {1 2 4 6 8} {
    set ratio [expr {$area2 / $area1 * $n1}]
    foreach n2 [list [expr {int(floor($ratio))}] [expr {int(ceil($ratio))}]] {
        set k1 [expr {$n1 / $area1}]
        set k2 [expr {$n2 / $area2}]
        set u [snap [expr {sqrt(($k1 + $k2) / ($k1 * $k1 + $k2 * $k2))}]]
        set e1 [expr {abs($n1 * $u * $u / $area1 - 1.0)}]
        set e2 [expr {abs($n2 * $u * $u / $area2 - 1.0)}]
        if {$u <= $unit_max && $e1 <= 0.006 && $e2 <= 0.006} {
            set unit $u
            break
        }
    }
    if {$unit > 0} { break }
}
if {$unit == 0} { error "no unit makes C1 and C2 within 0.6%" }

# Rows of the array, top to bottom: C2P, C2N, C1, C2N, C2P, an odd unit of C2
# in C2P's upper and C2N's lower row. C1's row is P..P N..N P..P. Units of one
# capacitor side by side are joined on their plates, and each such run has
# one pair of drops.
set upper2 [expr {($n2 + 1) / 2}]
set lower2 [expr {$n2 / 2}]
if {$n1 == 1} {
    set c1row {C1P C1N}
} else {
    set c1row [concat [lrepeat [expr {$n1 / 2}] C1P] [lrepeat $n1 C1N] [lrepeat [expr {$n1 / 2}] C1P]]
}
set cap_array [list [lrepeat $upper2 C2P] [lrepeat $lower2 C2N] $c1row [lrepeat $upper2 C2N] [lrepeat $lower2 C2P]]
set cap_rows [llength $cap_array]
set unit_cell [cap_cell $unit $unit]
set ubb [dict get $cellgeo($unit_cell) bbox]
set upitch [expr {[lindex $ubb 2] - [lindex $ubb 0] + $cap_gap}]

# ---------------------------------------------------------------------------
# Groups, spines and x placement
# ---------------------------------------------------------------------------

# Each gm cell is a tile of device rows, split by a column of vertical Metal4
# spines into mirrored halves; each row has a routing channel under it. Every
# terminal drops on Metal2 (devices) or Metal4 (capacitors) to one Metal3
# track of its net in that channel, and the net's spine joins its tracks. A net
# of several tiles or the capacitor array is joined on the bus, a channel of
# its own between the tiles and the array, where the ports are labelled.

# Channels: gm rows 0..R-1, the bus R, capacitor rows R+1.. . Nets of each
# tile by row first; x follows once the tiles' spines are known.
set bus_row $row_count
array set net_groups {}
array set group_rows {}
set t 0
foreach tile $tile_rows {
    lassign $tile prefix map rows
    set r 0
    foreach sides $rows {
        foreach seg [concat {*}$sides] {
            foreach term [seg_terms $seg $map $prefix] {
                set n [lindex $term 0]
                lappend net_groups($n) $t
                lappend group_rows($t,$n) [expr {[lindex $term 3] eq "m2up" ? $r - 1 : $r}]
            }
        }
        incr r
    }
    incr t
}
set terms_rel {}
set array_insts {}
set array_joins {}
set cap_drops {}
set widest [tcl::mathfunc::max {*}[lmap row $cap_array {llength $row}]]
for {set r 0} {$r < $cap_rows} {incr r} {
    set row [lindex $cap_array $r]
    set rr [expr {$bus_row + 1 + $r}]
    set shift [expr {($widest - [llength $row]) / 2.0 * $upitch}]
    set prev ""
    for {set c 0} {$c < [llength $row]} {incr c} {
        set owner [lindex $row $c]
        set ox [expr {$shift + $c * $upitch - [lindex $ubb 0]}]
        lappend array_insts [list $rr $ox]
        if {$owner eq $prev} {
            lappend array_joins [list $rr [expr {$ox - $upitch}] $ox]
        } else {
            lappend cap_drops [list A $rr $ox $unit_cell]
            lassign [find_cap $bq_caps $owner] - top bot
            lassign [dict get $cellgeo($unit_cell) top] x y
            lappend terms_rel [list A $rr $top [expr {$ox + $x}] $y m4]
            lassign [dict get $cellgeo($unit_cell) bot] x y
            lappend terms_rel [list A $rr $bot [expr {$ox + $x}] $y m4]
        }
        set prev $owner
    }
}

# The resistor stands in the array's first row, right of the array, with its
# own spines; its ends are at its outer segments' feet.
lassign $bq_res rname rp rn rb rw rl
set res_row [expr {$bus_row + 1}]
set res_seg_l [snap [expr {double($rl) / $res_segments}]]
set res_cellname [res_fold $rw $res_seg_l $res_segments]
set rgeo $cellgeo($res_cellname)
lassign [dict get $rgeo cols] x0 x1
set cy [dict get $rgeo coly]
lappend terms_rel [list R $res_row $rp $x0 $cy m2]
lappend terms_rel [list R $res_row $rn $x1 $cy m2]
lappend terms_rel [list R $res_row $rb [dict get $rgeo bx] [dict get $rgeo by] m2]

set total_rows [expr {$bus_row + 1 + $cap_rows}]
set groups {}
for {set t 0} {$t < [llength $tile_rows]} {incr t} { lappend groups $t }
lappend groups A R
foreach tr $terms_rel {
    lassign $tr g r n
    lappend net_groups($n) $g
    lappend group_rows($g,$n) $r
}

# A net of more than one group, or a port, is joined on the bus; each group
# brings it there on its own spine. A net of one group has a spine where it
# spans several channels.
set bus_nets {}
foreach n [array names net_groups] {
    if {[llength [lsort -unique $net_groups($n)]] > 1 || [lsearch $bq_ports $n] >= 0} {
        lappend bus_nets $n
    }
}
# Bus order: neither differential pair on neighbouring tracks.
set bus_order {inp vdd inn ap vbp an outp vss outn vcmc}
set ordered {}
foreach n [concat $bus_order [lsort $bus_nets]] {
    if {[lsearch $bus_nets $n] >= 0 && [lsearch $ordered $n] < 0} { lappend ordered $n }
}
set bus_nets $ordered

array set spines {}
foreach key [lsort [array names group_rows]] {
    lassign [split $key ,] g n
    if {[lsearch $bus_nets $n] >= 0 || [llength [lsort -unique $group_rows($key)]] > 1} {
        lappend spines($g) $n
    }
}

# Each tile: left parts right-aligned to its spines, right parts after them.
# The array's spines stand left of its units, inside the first tile's left
# part, where no tile spine runs.
array set spine_x {}
array set group_x {}
set tile_segs {}
set x 1.0
for {set t 0} {$t < [llength $tile_rows]} {incr t} {
    lassign [lindex $tile_rows $t] prefix map rows
    set wl 0.0
    set wr 0.0
    foreach sides $rows {
        set wl [expr {max($wl, [side_width [lindex $sides 0]])}]
        set wr [expr {max($wr, [side_width [lindex $sides 1]])}]
    }
    set group_x($t) $x
    set sx [expr {$x + $wl + 1.5}]
    foreach n $spines($t) {
        set spine_x($t,$n) $sx
        set sx [expr {$sx + $spine_pitch}]
    }
    set right0 [expr {$sx - $spine_pitch + 1.5 - $x}]

    set segs {}
    set r 0
    foreach sides $rows {
        set cx [expr {$wl - [side_width [lindex $sides 0]]}]
        foreach side {0 1} {
            if {$side == 1} { set cx $right0 }
            set prev {}
            foreach seg [lindex $sides $side] {
                set bb [dict get $cellgeo([dict get $seg cell]) bbox]
                if {$prev ne ""} { set cx [expr {$cx + [seg_gap $prev $seg]}] }
                lappend segs [list $r [expr {$cx - [lindex $bb 0]}] $seg $prefix $map]
                set cx [expr {$cx + [lindex $bb 2] - [lindex $bb 0]}]
                set prev $seg
            }
        }
        incr r
    }
    lappend tile_segs $segs
    set x [expr {$x + $right0 + $wr + $tile_gap}]
}
set x [expr {$group_x(0) + 2.0}]
foreach n $spines(A) {
    set spine_x(A,$n) $x
    set x [expr {$x + $spine_pitch}]
}
set group_x(A) [expr {$x + 1.0}]

# the resistor right of the array, its spines (ap vss an) over its middle,
# moved on until none meets a tile's spine on the bus
set rbb [dict get $rgeo bbox]
set rx [expr {$group_x(A) + $widest * $upitch + 3.0 - [lindex $rbb 0]}]
set rorder [lsort -command {apply {{a b} {
    set o {ap vss an}
    expr {[lsearch $o $a] - [lsearch $o $b]}
}}} $spines(R)]
while 1 {
    set clash 0
    set k 0
    foreach n $rorder {
        set sx [expr {$rx + ($k - ([llength $rorder] - 1) / 2.0) * $spine_pitch}]
        foreach key [array names spine_x] {
            if {[string match {[0-9]*} $key] && abs($spine_x($key) - $sx) < 0.9} { set clash 1 }
        }
        incr k
    }
    if {!$clash} { break }
    set rx [expr {$rx + 0.5}]
}
set group_x(R) $rx
set k 0
foreach n $rorder {
    set spine_x(R,$n) [expr {$rx + ($k - ([llength $rorder] - 1) / 2.0) * $spine_pitch}]
    incr k
}

# terminals of the tiles, x relative to the tile
set t 0
foreach segs $tile_segs {
    foreach ps $segs {
        lassign $ps r ox seg prefix map
        if {[dict get $seg kind] eq "cap"} { lappend cap_drops [list $t $r $ox [dict get $seg cell]] }
        foreach term [seg_terms $seg $map $prefix] {
            lassign $term n x y layer
            set tr [expr {$layer eq "m2up" ? $r - 1 : $r}]
            lappend terms_rel [list $t $tr $n [expr {$ox + $x}] $y $layer]
        }
    }
    incr t
}

# ---------------------------------------------------------------------------
# Tracks of each channel
# ---------------------------------------------------------------------------

# terminals: {row group net x_abs y_rel layer}
set terms {}
foreach tr $terms_rel {
    lassign $tr g r n x y layer
    lappend terms [list $r $g $n [expr {$group_x($g) + $x}] $y $layer]
}

# spans {row group net}: the net's terminals in the group's part of the
# channel and its spine; on the bus, all spines of the net
array set span {}
foreach tr $terms {
    lassign $tr r g n x
    set key "$r,$g,$n"
    if {![info exists span($key)]} { set span($key) [list $x $x] }
    lassign $span($key) lo hi
    set span($key) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}
foreach key [array names span] {
    lassign [split $key ,] r g n
    if {[info exists spine_x($g,$n)]} {
        lassign $span($key) lo hi
        set span($key) [list [expr {min($lo, $spine_x($g,$n))}] [expr {max($hi, $spine_x($g,$n))}]]
    }
}
foreach n $bus_nets {
    set xs {}
    foreach g $groups {
        if {[info exists spine_x($g,$n)]} { lappend xs $spine_x($g,$n) }
    }
    set span($bus_row,bus,$n) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# left-edge packing of each channel's spans onto tracks; the bus keeps its order
array set track_of {}
array set channel_tracks {}
for {set r 0} {$r < $total_rows} {incr r} {
    set spans {}
    foreach key [array names span "$r,*"] {
        lassign $span($key) lo hi
        lappend spans [list $lo $hi $key]
    }
    if {$r == $bus_row} {
        set k 0
        foreach n $bus_nets {
            set track_of($r,bus,$n) $k
            incr k
        }
        set channel_tracks($r) $k
        continue
    }
    set ends {}
    foreach s [lsort -real -index 0 $spans] {
        lassign $s lo hi key
        set k 0
        foreach e $ends {
            if {$e + 1.0 < $lo} { break }
            incr k
        }
        # a track is drawn at least 1 um long
        set hi [expr {max($hi, $lo + 1.0)}]
        if {$k == [llength $ends]} { lappend ends $hi } else { lset ends $k $hi }
        set track_of($key) $k
    }
    set channel_tracks($r) [llength $ends]
}

# ---------------------------------------------------------------------------
# y placement, top down
# ---------------------------------------------------------------------------

# instances: {row x_abs cell}
set instances {}
set t 0
foreach segs $tile_segs {
    foreach ps $segs {
        lassign $ps r ox seg
        lappend instances [list $r [expr {$group_x($t) + $ox}] [dict get $seg cell]]
    }
    incr t
}
foreach ai $array_insts {
    lassign $ai r ox
    lappend instances [list $r [expr {$group_x(A) + $ox}] $unit_cell]
}
lappend instances [list $res_row $group_x(R) $res_cellname]

array set row_mid {}
array set track_y0 {}
array set pitch_of {}
set y 0.0
for {set r 0} {$r < $total_rows} {incr r} {
    set top 0.0
    set bottom 0.0
    foreach inst $instances {
        lassign $inst ir ax cell
        if {$ir != $r} { continue }
        set bb [dict get $cellgeo($cell) bbox]
        set top [expr {max($top, [lindex $bb 3])}]
        set bottom [expr {min($bottom, [lindex $bb 1])}]
    }
    set pitch_of($r) [expr {$r == $bus_row ? $bus_pitch : $track_pitch}]
    set row_mid($r) [expr {$y - $top}]
    set track_y0($r) [expr {$row_mid($r) + $bottom - $row_clear - $track_w / 2.0}]
    set y [expr {$track_y0($r) - ($channel_tracks($r) - 1) * $pitch_of($r) - $track_w / 2.0 - $row_clear}]
}

proc track_y {key} {
    global track_of track_y0 pitch_of
    set r [lindex [split $key ,] 0]
    return [expr {$track_y0($r) - $track_of($key) * $pitch_of($r)}]
}

# An up drop shares its channel with the drops from the row above.
foreach up $terms {
    lassign $up r g n x y layer
    if {$layer ne "m2up"} { continue }
    foreach dn $terms {
        lassign $dn r2 g2 nb x2 y2 layer2
        if {$r2 == $r && $layer2 eq "m2" && abs($x2 - $x) < 0.45 && $nb ne $n} {
            error "up drop of $n at x $x meets the drop of $nb in channel $r"
        }
    }
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

load biquad1
box values 0 0 0 0

foreach inst $instances {
    lassign $inst r ax cell
    getcell $cell child 0 0 parent [um $ax] [um $row_mid($r)]
}

# plates of neighbouring units of one capacitor: TopMetal1 above the centre,
# Metal5 below it
set hu [expr {$unit / 2.0}]
foreach join $array_joins {
    lassign $join r x1 x2
    set x1 [expr {$group_x(A) + $x1}]
    set x2 [expr {$group_x(A) + $x2}]
    set ym $row_mid($r)
    rect m6 [expr {$x1 + $hu - 1.0}] [expr {$ym + $hu / 2.0 - 1.0}] [expr {$x2 - $hu + 1.0}] [expr {$ym + $hu / 2.0 + 1.0}]
    rect m5 [expr {$x1 + $hu}] [expr {$ym - $hu / 2.0 - 1.0}] [expr {$x2 - $hu}] [expr {$ym - $hu / 2.0 + 1.0}]
}

foreach drop $cap_drops {
    lassign $drop g r ox cell
    cap_tabs [expr {$group_x($g) + $ox}] $row_mid($r) [dict get $cellgeo($cell) w] [dict get $cellgeo($cell) l]
}

# drops to the tracks
foreach tr $terms {
    lassign $tr r g n x y layer
    set yt [track_y "$r,$g,$n"]
    if {$layer eq "m2up"} {
        # up from the row below
        set ya [expr {$row_mid([expr {$r + 1}]) + $y}]
        vwire m2 $x $ya [expr {$yt + 0.145}] $strap_w
        via 2 $x $yt
        continue
    }
    set ya [expr {$row_mid($r) + $y}]
    if {$layer eq "m2"} {
        vwire m2 $x [expr {$yt - 0.145}] $ya $strap_w
        via 2 $x $yt
    } else {
        vwire m4 $x [expr {$yt - 0.145}] $ya $spine_w
        via 3 $x $yt
        via 4 $x $ya
    }
}

# vias on the gate contacts and rings, Metal1 on the diffusion contacts
set t 0
foreach segs $tile_segs {
    foreach ps $segs {
        lassign $ps r ox seg
        if {[dict get $seg kind] eq "cap"} { continue }
        set geo $cellgeo([dict get $seg cell])
        set ax [expr {$group_x($t) + $ox}]
        set gy [expr {$row_mid($r) + [dict get $geo gy]}]
        foreach gx [dict get $geo gates] {
            center_box [expr {$ax + $gx}] $gy 0.20
            kit_via 1 horz 2
            # Metal1 area on a short gate's contacts (M1.d), clear of the columns
            if {[dict get $geo up]} {
                set ly [expr {2 * $row_mid($r) - $gy}]
                foreach y [list $gy $ly] {
                    rect m1 [expr {$ax + $gx - 0.4}] [expr {$y - 0.105}] [expr {$ax + $gx + 0.4}] [expr {$y + 0.105}]
                }
            }
        }
        center_box [expr {$ax + [dict get $geo bx]}] [expr {$row_mid($r) + [dict get $geo by]}] 0.20
        kit_via 1 horz 2
        # Metal1 area on a narrow device's contacts (M1.d)
        if {[dict get $seg kind] ne "mos" || [dict get $geo wf] >= 0.5} { continue }
        foreach cx [dict get $geo cols] {
            set cx [snap [expr {$ax + $cx}]]
            rect m1 [expr {$cx - 0.15}] [expr {$row_mid($r) - 0.2}] [expr {$cx + 0.15}] [expr {$row_mid($r) + 0.2}]
        }
    }
    incr t
}

center_box [expr {$group_x(R) + [dict get $rgeo bx]}] [expr {$row_mid($res_row) + [dict get $rgeo by]}] 0.20
kit_via 1 horz 2

# tracks
set ht [expr {$track_w / 2.0}]
foreach key [array names track_of] {
    lassign $span($key) lo hi
    set hi [expr {max($hi, $lo + 1.0)}]
    set yt [track_y $key]
    rect m3 [expr {[snap $lo] - 0.2}] [expr {$yt - $ht}] [expr {[snap $hi] + 0.2}] [expr {$yt + $ht}]
}

# spines
foreach key [array names spine_x] {
    lassign [split $key ,] g n
    set ys {}
    foreach tkey [array names track_of "*,$g,$n"] { lappend ys [track_y $tkey] }
    if {[lsearch $bus_nets $n] >= 0} { lappend ys [track_y "$bus_row,bus,$n"] }
    set x $spine_x($key)
    vwire m4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.145}] [expr {[tcl::mathfunc::max {*}$ys] + 0.145}] $spine_w
    foreach yt $ys { via 3 $x $yt }
}

# ports on the bus, at its left end
set k 1
foreach n $bq_ports {
    set key "$bus_row,bus,$n"
    set x [expr {[snap [lindex $span($key) 0]] - 0.2}]
    set yt [track_y $key]
    setbox $x [expr {$yt - $ht}] [expr {$x + 0.4}] [expr {$yt + $ht}]
    label $n c m3
    port make $k
    incr k
}

select top cell
puts "biquad1: [box values] (um), C1 $n1 and C2 $n2 units of $unit um in $cap_rows rows"
calma write biquad1.gds
quit -noprompt
