# ============================================================================
# strongarm.tcl                StrongARM slicer layout from sky130 generators
# ============================================================================
# The slicer's centre line is x = 0. The trim varactor rows sit at the
# bottom of the middle column with the core above them, between two MIM
# columns (tp lines left, tn lines right). Every length is in um.

set out [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/strongarm.gds"}]

# ----------------------------------------------------------------------------
# Drawing procs
# ----------------------------------------------------------------------------
proc um {v} { format %.3fum $v }

proc at {x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
               [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
}
proc r {layer x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; paint $layer }

# metal3 and metal4 wires get square ends so that their corners fill
proc hw {layer y x1 x2 {width 0.26}} {
    set e [expr {$layer in {m3 m4} ? $width/2 : 0}]
    r $layer [expr {min($x1,$x2)-$e}] [expr {$y-$width/2}] [expr {max($x1,$x2)+$e}] [expr {$y+$width/2}]
}
proc vw {layer x y1 y2 {width 0.26}} {
    set e [expr {$layer in {m3 m4} ? $width/2 : 0}]
    r $layer [expr {$x-$width/2}] [expr {min($y1,$y2)-$e}] [expr {$x+$width/2}] [expr {max($y1,$y2)+$e}]
}

# via stack between two of li, m1, m2, m3 and m4, flat pads for a gate contact
proc via {x y from to {flat 0}} {
    set x [expr {round($x*100)/100.0}]
    set y [expr {round($y*100)/100.0}]
    set layers {li m1 m2 m3 m4}
    set cuts   {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    set pads   {li 0.29 m1 0.32 m2 0.32 m3 0.5 m4 0.5}
    set lo [lsearch $layers $from]
    set hi [lsearch $layers $to]
    for {set i $lo} {$i <= $hi} {incr i} {
        set layer [lindex $layers $i]
        if {$layer eq "li"} continue
        set w [dict get $pads $layer]
        if {$layer eq "m1" && $lo == 0} { set w 0.29 }
        if {$layer eq "m2" && $hi >= 3} { set w 0.38 }
        set h $w
        if {$layer eq "m1" && $lo == 1} { set w 0.26 }
        if {$flat} { set w 0.32; set h 0.26 }
        r $layer [expr {$x-$w/2}] [expr {$y-$h/2}] [expr {$x+$w/2}] [expr {$y+$h/2}]
    }
    for {set i $lo} {$i < $hi} {incr i} {
        set half [expr {[lindex $cuts [expr {2*$i+1}]]/2}]
        r [lindex $cuts [expr {2*$i}]] [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
    }
}

proc pin {name layer x y {port 1}} {
    r $layer [expr {$x-0.05}] [expr {$y-0.05}] [expr {$x+0.05}] [expr {$y+0.05}]
    label $name center $layer
    if {$port} { port make }
}

# unused gate contact, grown away from the channel to the metal1 area rule
proc padfill {x y dir} {
    r m1 [expr {$x-0.145}] [expr {$y-0.115*$dir}] [expr {$x+0.145}] [expr {$y+0.205*$dir}]
}

# devices are listed first and placed after all generator cells exist
set devices {}
proc dev {name device x y orient args} { lappend ::devices [list $name $device $x $y $orient $args] }
proc nmos {name w nf x y {orient 0} args} { dev $name nfet_01v8 $x $y $orient w $w nf $nf l 0.15 guard 1 {*}$args }
proc pmos {name w nf x y {orient 0} args} { dev $name pfet_01v8 $x $y $orient w $w nf $nf l 0.15 guard 1 {*}$args }
proc varactor {name w x y {orient 0} args} { dev $name nfet_01v8 $x $y $orient w $w nf 1 l 0.2 guard 1 {*}$args }

# orientation of the mirrored half
proc flip {s} { expr {$s < 0 ? 0 : "h"} }

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The MIM sheets start at xin. The top plates face the block edges, where
# the line stacks keep the 1.34 um from capm that unrelated metal3 needs.
set xin    6.7
set capx   [expr {$xin + 5.93}]
set stackx [expr {$capx + 7.32}]
set edge   [expr {$stackx + 0.25}]
set pitch  11.2
set large  {0.635 0.85 1.345 2.05 3.8 3.59 3.485}

# varactor columns, drain node buses and guard ring edges
set xs     0.815
set xl     2.445
set xb     1.63
set xr     3.26

# Varactor rows are packed by size, each with its two lines below it. The
# upper line alternates between tp and tn, so that both drain nodes see
# the same lines on average.
set band {}
set tpy {}
set tny {}
set y 0
foreach wl $large {
    lappend band $y
    lappend tpy [expr {$y - ([llength $band] % 2 ? 0.6 : 1.2)}]
    lappend tny [expr {$y - ([llength $band] % 2 ? 1.2 : 0.6)}]
    set y [expr {$y + $wl + 2.4}]
}

# lines pass each other's cap rows under the MIM sheets on metal2
set capl 4.65
set capr 4.05
foreach yc [list $capl $capr] lines [list $tpy $tny] {
    for {set k 0} {$k < 7} {incr k} {
        foreach yb $lines {
            if {abs($yc + $k*$pitch - $yb) < 0.46} { error "cap row $k meets a line row" }
        }
    }
}

# row centres, and the ring lines either side of the latch channel
set yT     [expr {[lindex $band 6] + [lindex $large 6] + 5.63}]
set yI     [expr {$yT + 7.4}]
set yH     [expr {$yI + 3.57}]
set yR     [expr {$yH + 6.17}]
set yP     [expr {$yR + 5.35}]
set yPb    [expr {$yP - 1.58}]
set yD     [expr {$yP - 0.75}]
set yL     [expr {$yP + 5.68}]
set yN     [expr {$yL + 0.7}]
set yck    [expr {$yR + 3.03}]

# ----------------------------------------------------------------------------
# Trim varactors and line decoupling
# ----------------------------------------------------------------------------
for {set k 0} {$k < 7} {incr k} {
    set y [lindex $band $k]
    set wl [lindex $large $k]
    foreach s {-1 1} side {p n} {
        varactor vl_$side$k $wl  [expr {$s*$xl}] [list bottom $y] [flip $s] botc 0 viagl 100 viasrc +30 viadrn +30
        varactor vs_$side$k 0.42 [expr {$s*$xs}] [list bottom $y] [flip $s] botc 0
    }
    dev c_tp$k cap_mim_m3_1 [expr {-$capx}] [expr {$capl+$k*$pitch}] 0 w 10 l 10
    dev c_tn$k cap_mim_m3_1 $capx [expr {$capr+$k*$pitch}] h w 10 l 10
}

# ----------------------------------------------------------------------------
# Core devices
# ----------------------------------------------------------------------------
# Source and drain strips carry metal1 only over the part that holds their
# via, because full-length metal1 on facing strips couples the drain nodes
# to src and the outputs to the supplies. A signed viasrc or viadrn keeps
# that metal at the bottom (+) or top (-) of the strip.

# tail
nmos tail 5 2 0 $yT 0 viagr 100 viasrc +30 viadrn -30

# input pair ABBA and threshold pair CDDC, dummies at the row ends
foreach s {-1 1} i {0 2} {
    nmos in_p_$i     2 2 [expr {$s*3.15}] $yI [flip $s] viasrc +30 viadrn 30
    nmos in_n_$i     2 2 [expr {$s*1.05}] $yI [expr {$s < 0 ? "v" : "180"}] viasrc +30 viadrn 30
    nmos dummy_i$i   2 1 [expr {$s*4.99}] $yI [flip $s] viagl 100
    nmos th_n_$i     2 1 [expr {$s*2.37}] $yH [flip $s] viadrn +30 viasrc 30
    nmos th_p_$i     2 1 [expr {$s*0.79}] $yH [flip $s] viadrn -30 viasrc 30
    nmos dummy_h$i   2 1 [expr {$s*3.95}] $yH [flip $s] viagl 100
}

# regenerative pair, precharge and latch, p side left and n side right
# Where one gate contact is enough, the other is left out, which keeps its
# poly and metal off the gate's net. The cross-coupled pairs use opposite
# contacts on the two sides, so they are point-symmetric, and each is moved
# by half the dropped contact to keep its channel on the row. The drain
# node precharge is centred 0.75 um below the row, so its 3 um fingers keep
# the row's top ring line and grow towards the regenerative pair.
foreach s {-1 1} side {p n} {
    set f [flip $s]
    set g [flip [expr {-$s}]]
    nmos rn_$side        3    1 [expr {$s*0.79}] [expr {$yR-$s*0.155}] $f [expr {$s < 0 ? "botc" : "topc"}] 0 viasrc +35
    pmos rp_$side        1.5  1 [expr {$s*0.79}] [expr {$yP-$s*0.175}] $f [expr {$s < 0 ? "botc" : "topc"}] 0 viagr 100 viadrn +40 viasrc -30
    pmos pr_$side        2    1 [expr {$s*2.37}] [list bottom $yPb] $f viagr 100 topc 0 viadrn 40 viasrc -30
    pmos pd_$side        3.0  2 [expr {$s*4.21}] $yD               $g viagr 100 viasrc -20 viadrn 20
    pmos nand_pb_$side   2.0  1 [expr {$s*0.79}] [list top $yL]    $f viagr 100 botc 0 viadrn -40 viasrc +30
    pmos nand_pa_$side   2.0  1 [expr {$s*2.37}] [list top $yL]    $g viagr 100 botc 0 viadrn -40 viasrc +30
    pmos inv_b${side}_p  2.0  1 [expr {$s*3.95}] [list top $yL]    $g viagr 100 botc 0 viadrn -40 viasrc +30
    pmos inv_a${side}_p  1.89 1 [expr {$s*5.53}] [list top $yL]    $g viagr 100 viadrn -40
    nmos nand_nb_$side   2.0  1 [expr {$s*0.79}] [list bottom $yN] $f viagr 100 topc 0
    nmos nand_na_$side   2.0  1 [expr {$s*2.37}] [list bottom $yN] $g topc 0 viadrn +40 viasrc 30
    nmos inv_b${side}_n  1.0  1 [expr {$s*3.95}] [list bottom $yN] $g viagr 100 topc 0 viadrn +40 viasrc -30
    nmos inv_a${side}_n  0.63 1 [expr {$s*5.53}] [list bottom $yN] $g viagr 100 topc 0
}

# ----------------------------------------------------------------------------
# Generate and place
# ----------------------------------------------------------------------------
foreach d $devices {
    lassign $d name device x y orient params
    if {![info exists cell($device$params)]} {
        set cell($device$params) [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$params]
    }
}
load strongarm_tree
box values 0 0 0 0

# a device given by the bottom or top of its guard ring shares that ring
# line with the rest of its row whatever its width (FIXED_BBOX is in 5 nm)
foreach d $devices {
    lassign $d name device x y orient params
    if {[llength $y] == 2} {
        set half [expr {0.005*[lindex [cellname list property $cell($device$params) FIXED_BBOX] 3]}]
        set y [expr {[lindex $y 0] eq "bottom" ? [lindex $y 1]+$half : [lindex $y 1]-$half}]
    }
    box position [um $x] [um $y]
    getcell $cell($device$params) $orient child 0 0
    identify $name
}

# ----------------------------------------------------------------------------
# Trim varactor wiring
# ----------------------------------------------------------------------------
for {set k 0} {$k < 7} {incr k} {
    set y  [lindex $band $k]
    set wl [lindex $large $k]
    set tp [lindex $tpy $k]
    set tn [lindex $tny $k]
    set jog [expr {8.0+0.6*$k}]

    # tp runs from vs_n to the left MIM column and tn from vs_p to the right
    hw m2 $tp -$jog [expr {$xs+0.16}] 0.32
    hw m2 $tn [expr {-$xs-0.16}] $jog 0.32
    foreach x [list -$xl -$xs $xs $xl] line [list $tp $tn $tp $tn] {
        r m1 [expr {$x-0.36}] [expr {$line-0.16}] [expr {$x+0.36}] [expr {$y+0.575}]
        via $x $line m1 m2
    }

    # under the MIM sheet up or down to the cap row, then to its top plate
    foreach s {-1 1} line [list $tp $tn] yc [list [expr {$capl+$k*$pitch}] [expr {$capr+$k*$pitch}]] {
        set x [expr {$s*$jog}]
        via $x $line m1 m2
        vw m1 $x $line $yc
        via $x $yc m1 m2
        hw m2 $yc $x [expr {$s*$stackx}]
        via [expr {$s*$stackx}] $yc m2 m4
        hw m4 $yc [expr {$s*$stackx}] [expr {$s*($capx+5.2)}] 0.5
    }
    pin tp$k m2 [expr {0.6-$stackx}] [expr {$capl+$k*$pitch}]
    pin tn$k m2 [expr {$stackx-0.6}] [expr {$capr+$k*$pitch}]

    # varactor gates to the drain node buses
    # The large varactors' contact row is rounded up to 10 nm, away from
    # their strips.
    set gl [expr {ceil(($y+$wl+0.75)*100-1e-6)/100.0}]
    set gs [expr {$y+1.17}]
    foreach s {-1 1} {
        via [expr {$s*$xl}] $gl m1 m2 1
        via [expr {$s*$xs}] $gs m1 m2 1
        hw m2 $gl [expr {$s*$xl}] [expr {$s*$xb}]
        hw m2 $gs [expr {$s*$xs}] [expr {$s*$xb}]
        via [expr {$s*$xb}] $gs m2 m4

        # short rows keep a strap, taller ones take a second stack
        # The second stack sits 0.06 um low, so that its metal2 pad clears
        # the line of the row above.
        if {$gl - $gs < 0.9} {
            vw m2 [expr {$s*$xb}] $gs $gl 0.38
        } else {
            via [expr {$s*$xb}] [expr {$gl-0.06}] m2 m4
        }
    }

    # guard rings to the MIM sheets
    set yv [expr {$y+$wl/2+0.63}]
    foreach s {-1 1} {
        via [expr {$s*$xr}] $yv m1 m3
        hw m3 $yv [expr {$s*$xr}] [expr {$s*($xin+0.2)}] 0.4
    }
}

# MIM bottom plates, one vss sheet a side
r m3 -$xin [expr {$capl-5.2}] [expr {-$capx-5.93}] [expr {$capl+6*$pitch+5.2}]
r m3  $xin [expr {$capr-5.2}] [expr {$capx+5.93}] [expr {$capr+6*$pitch+5.2}]
pin vss m3 [expr {-$xin-0.5}] [expr {$yT}]

# drain node buses from the varactors to the precharge row
# metal4 over the varactor rows, away from their metal2 lines, and over the
# shielded input and threshold rows
set ytop [expr {[lindex $band 6] + [lindex $large 6] + 1.6}]
set yup  [expr {$yH + 4.6}]
foreach s {-1 1} {
    vw m4 [expr {$s*$xb}] 1.17 $ytop 0.3
    vw m4 [expr {$s*1.58}] $ytop $yup 0.3
    via [expr {$s*1.58}] $yup m3 m4
    vw m3 [expr {$s*1.58}] $yup [expr {$yP+0.3}] 0.3
}

# ----------------------------------------------------------------------------
# Shield over the input and threshold rows
# ----------------------------------------------------------------------------
# A vss metal3 sheet covers both pair rows and their gate tracks, joined to
# the MIM bottom plates. Without it the drain node buses and src crossed
# the inner input pieces only and gave in_n three times the coupling of
# in_p. Holes clear the via stacks.
r m3 -$xin [expr {$yT + 3.45}] $xin [expr {$yI - 1.5}]
r m3 -$xin [expr {$yH + 1.5}] $xin [expr {$yH + 4.0}]
set stacks [list \
    -0.75 $yI  0.75 $yI  -2.85 $yI  2.85 $yI \
    -0.75 $yH  0.75 $yH  -2.33 $yH  2.33 $yH \
    -1.58 [expr {$yI-0.7}]  3.68 [expr {$yI-0.7}] \
     1.58 [expr {$yI+0.7}] -3.68 [expr {$yI+0.7}] \
    -1.58 [expr {$yH-0.7}]  3.16 [expr {$yH-0.7}] \
     1.58 [expr {$yH+0.7}] -3.16 [expr {$yH+0.7}]]

pin di_p m4 -1.58 [expr {$yT}] 0
pin di_n m4  1.58 [expr {$yT}] 0

# ----------------------------------------------------------------------------
# Tail
# ----------------------------------------------------------------------------
# gate fingers joined around the left strip
r m1 -0.93 [expr {$yT-2.89}] -0.75 [expr {$yT+2.89}]
r m1 -0.93 [expr {$yT+2.66}] 0.385 [expr {$yT+2.89}]
r m1 -0.93 [expr {$yT-2.89}] -0.095 [expr {$yT-2.66}]

# src
via -0.48 [expr {$yT+1.5}] m1 m2
via  0.48 [expr {$yT+1.5}] m1 m2
hw m2 [expr {$yT+1.5}] -0.94 0.94
foreach s {-1 1} {
    via [expr {$s*0.75}] [expr {$yT+1.5}] m2 m4
    vw m4 [expr {$s*0.75}] [expr {$yT+1.5}] $yH 0.3
}

# source to guard ring
via 0 [expr {$yT-1.5}] m1 m2
via 1.05 [expr {$yT-1.5}] m1 m2
hw m2 [expr {$yT-1.5}] 0 1.05

# clock trunk up to the precharge row, on metal4 above src
# It leaves from the gate contacts of the tail, so that no clock stack
# comes up beside the input gate tracks.
via 0 [expr {$yT+2.775}] m1 m4
vw m4 0 [expr {$yT+2.775}] $yck 0.3
pin ck m4 0 [expr {$yT+4.5}]

# tail ring to input row ring
via -0.7 [expr {$yT+3.285}] li m1
via -0.7 [expr {$yI-1.785}] li m1
vw m1 -0.7 [expr {$yT+3.285}] [expr {$yI-1.785}] 0.29

# ----------------------------------------------------------------------------
# Input and threshold pairs
# ----------------------------------------------------------------------------
foreach s {-1 1} {
    # input pieces, gates joined around the outer strip
    # The middle strip is the drain, so that the drain node carries the
    # smaller diffusion, and src runs between the two drain tracks.
    foreach c {3.15 1.05} drain {-0.7 0.7} track {2.95 2.35} {
        set x [expr {$s*$c}]
        set m [expr {-$s}]
        set d [expr {$drain < 0 ? 1 : -1}]
        r m1 [expr {$x-0.93*$m}] [expr {$yI-1.39}] [expr {$x-0.75*$m}] [expr {$yI+1.39}]
        r m1 [expr {$x-0.93*$m}] [expr {$yI+1.275*$d-0.115}] [expr {$x+0.385*$m}] [expr {$yI+1.275*$d+0.115}]
        r m1 [expr {$x-0.93*$m}] [expr {$yI-1.275*$d-0.115}] [expr {$x-0.095*$m}] [expr {$yI-1.275*$d+0.115}]
        set g [expr {$x-0.24*$m}]
        r m1 [expr {$g-0.145}] [expr {$yI-$track-0.16}] [expr {$g+0.145}] [expr {$yI-1.16}]
        via $g [expr {$yI-$track}] m1 m2
        via $x [expr {$yI+$drain}] m1 m2
        via [expr {$x-0.48}] $yI m1 m2
        via [expr {$x+0.48}] $yI m1 m2
    }

    # threshold pieces
    foreach c {2.37 0.79} drain {-0.7 0.7} track {2.5 3.1} {
        set x [expr {$s*$c}]
        via [expr {$x+$s*0.22}] [expr {$yH+$drain}] m1 m2
        via [expr {$x-$s*0.22}] $yH m1 m2
        r m1 [expr {$x-0.145}] [expr {$yH+1.16}] [expr {$x+0.145}] [expr {$yH+$track+0.16}]
        via $x [expr {$yH+$track}] m1 m2
    }

    # src strip beside the outer input piece's gate loop
    # The inner pieces' loops face a src strip of the outer pieces, and this
    # gives the outer loops the same neighbour instead of the dummy.
    vw m1 [expr {$s*4.37}] [expr {$yI-0.3}] [expr {$yI+0.3}] 0.17
    via [expr {$s*4.37}] $yI m1 m2

    # dummies tied to their guard ring
    r m1 [expr {$s*5.78}] [expr {$yI-1.39}] [expr {$s*4.655}] [expr {$yI+1.39}]
    r m1 [expr {$s*4.74}] [expr {$yH-1.39}] [expr {$s*3.615}] [expr {$yH+1.39}]

    # src into both rows

    # input row guard ring to the vss sheet
    via [expr {$s*5.78}] $yI m1 m2
    hw m2 $yI [expr {$s*5.78}] [expr {$s*7.4}]
    via [expr {$s*7.4}] $yI m2 m3
}

# tracks over the pairs, each pair of tracks of equal length
hw m2 $yI -4.37 4.37
hw m2 [expr {$yI-0.7}] -4.2 4.2
hw m2 [expr {$yI+0.7}] -4.2 4.2

# di_n track widened over the outer pieces
# Without it the extracted di_p to in_n was 0.08 fF above di_n to in_p.
foreach s {-1 1} { r m2 [expr {$s*2.6}] [expr {$yI+0.57}] [expr {$s*4.1}] [expr {$yI+1.08}] }
hw m2 [expr {$yI-2.95}] -3.39 3.39
hw m2 [expr {$yI-2.35}] -3.39 3.39
hw m2 $yH -3.3 3.3
hw m2 [expr {$yH-0.7}] -3.3 3.3
hw m2 [expr {$yH+0.7}] -3.3 3.3
hw m2 [expr {$yH+2.5}] -2.37 2.37
hw m2 [expr {$yH+3.1}] -2.37 2.37

# drain node and src stacks through the shield
# The stacks that join the buses sit over the inner pieces. Each is
# repeated, unconnected above, at the same place over a piece of the other
# pair, so that both gates of a pair see the same stacks.
foreach {x y} $stacks { via $x $y m2 m4 }

# metal4 over the outer pieces, as the buses and src run over the inner ones
foreach s {-1 1} {
    vw m4 [expr {$s*2.85}] [expr {$yI-1.4}] [expr {$yI+1.4}] 0.3
    vw m4 [expr {$s*3.68}] [expr {$yI-1.4}] [expr {$yI+1.4}] 0.3
    vw m4 [expr {$s*2.33}] [expr {$yH-1.4}] $yH 0.3
    vw m4 [expr {$s*3.16}] [expr {$yH-1.4}] [expr {$yH+1.4}] 0.3
}

# vss tracks either side of each pair of gate tracks
# Without them the gate track next to a row took 0.2 fF from that row's
# drain node track and the other took none.
foreach y [list [expr {$yI-1.75}] [expr {$yI-3.55}] [expr {$yH+1.9}] [expr {$yH+3.7}]] {
    hw m2 $y -5.2 5.2
    via -5.0 $y m2 m3
    via  5.0 $y m2 m3
}
pin in_p m2 -3.39 [expr {$yI-2.95}]
pin in_n m2 -1.29 [expr {$yI-2.35}]
pin th_n m2 -2.37 [expr {$yH+2.5}]
pin th_p m2 -0.79 [expr {$yH+3.1}]

# threshold row guard ring to the regenerative pair's ring
via 0 [expr {$yH+1.785}] li m1
via 0 [expr {$yR-2.285}] li m1
vw m1 0 [expr {$yH+1.785}] [expr {$yR-2.285}] 0.29

# ----------------------------------------------------------------------------
# Regenerative pair and precharge
# ----------------------------------------------------------------------------
foreach s {-1 1} {
    # own drain to the output bus, source to the drain node bus
    via [expr {$s*1.01}] [expr {$yR+0.6}] m1 m2
    hw m2 [expr {$yR+0.6}] [expr {$s*2.8}] [expr {$s*1.01}]
    via [expr {$s*2.8}] [expr {$yR+0.6}] m2 m3
    via [expr {$s*0.57}] [expr {$yR-0.6}] m1 m2
    hw m2 [expr {$yR-0.6}] [expr {$s*1.58}] [expr {$s*0.57}]
    via [expr {$s*1.58}] [expr {$yR-0.6}] m2 m3

    # precharge drains and vdd
    # The drain node precharge takes its middle strip as drain, as the
    # schematic's ad assumes.
    via [expr {$s*4.21}] [expr {$yP+0.3}] m1 m2
    hw m2 [expr {$yP+0.3}] [expr {$s*4.21}] [expr {$s*1.58}]
    via [expr {$s*1.58}] [expr {$yP+0.3}] m2 m3
    via [expr {$s*2.59}] [expr {$yP-0.3}] m1 m2
    via [expr {$s*1.01}] [expr {$yP-0.3}] m1 m2
    hw m2 [expr {$yP-0.3}] [expr {$s*2.8}] [expr {$s*1.01}]
    via [expr {$s*2.8}] [expr {$yP-0.3}] m2 m3
    via [expr {$s*4.69}] $yD m1 m2
    via [expr {$s*3.73}] $yD m1 m2
    hw m2 $yD [expr {$s*4.69}] [expr {$s*3.73}]
    r m1 [expr {$s*4.69}] [expr {$yD-0.2}] [expr {$s*5.26}] [expr {$yD+0.2}]
    r m1 [expr {$s*2.15}] [expr {$yPb+2.435}] [expr {$s*1.58}] [expr {$yPb+2.835}]
    r m1 [expr {$s*0.57}] [expr {$yP+0.35}] 0 [expr {$yP+0.75}]

    # drain node precharge gates joined around the inner strip
    set x [expr {$s*4.21}]
    r m1 [expr {$x-0.93*$s}] [expr {$yD-1.935}] [expr {$x-0.75*$s}] [expr {$yD+1.935}]
    r m1 [expr {$x-0.93*$s}] [expr {$yD+1.705}] [expr {$x+0.385*$s}] [expr {$yD+1.935}]
    r m1 [expr {$x-0.93*$s}] [expr {$yD-1.935}] [expr {$x-0.095*$s}] [expr {$yD-1.705}]

    # clock from the trunk, same length to both sides
    foreach x [list [expr {$s*3.97}] [expr {$s*2.37}]] ytop [list [expr {$yD-1.705}] [expr {$yPb+0.63}]] {
        r m1 [expr {$x-0.145}] [expr {$yck-0.16}] [expr {$x+0.145}] $ytop
        via $x $yck m1 m2
    }

    # vdd from the precharge ring to the latch ring
    via [expr {$s*5.26}] [expr {$yP+0.9}] m1 m2
    hw m2 [expr {$yP+0.9}] [expr {$s*5.26}] [expr {$s*6.32}]
    vw m2 [expr {$s*6.32}] [expr {$yP+0.9}] [expr {$yL-1.46}]
    via [expr {$s*6.32}] [expr {$yL-1.46}] m1 m2
}
hw m2 $yck -3.97 3.97
via 0 $yck m2 m4
pin vdd m2 -6.32 [expr {$yP+2.0}]

# cross-coupled gates from the drain strips, one top and one bottom
# contact for each output
via -0.79 [expr {$yR+1.775}] m1 m2 1
via 1.01 [expr {$yR+1.35}] m1 m2
vw m2 1.01 [expr {$yR+1.35}] [expr {$yR+1.775}] 0.32
hw m2 [expr {$yR+1.775}] -0.79 1.01
via 0.79 [expr {$yR-1.775}] m1 m2 1
via -1.01 [expr {$yR-1.35}] m1 m2
vw m2 -1.01 [expr {$yR-1.35}] [expr {$yR-1.775}] 0.32
hw m2 [expr {$yR-1.775}] -1.01 0.79
via 0.79 [expr {$yP-1.07}] m1 m2 1
vw m2 -1.01 [expr {$yP-0.3}] [expr {$yP-1.07}] 0.32
hw m2 [expr {$yP-1.07}] -1.01 0.79
via -0.79 [expr {$yP+1.07}] m1 m2 1
vw m2 1.01 [expr {$yP-0.3}] [expr {$yP+1.07}] 0.32
hw m2 [expr {$yP+1.07}] -0.79 1.01

# output buses up to the latch
vw m3 -2.8 [expr {$yR+0.6}] [expr {$yL-3.04}] 0.3
vw m3  2.8 [expr {$yR+0.6}] [expr {$yL-3.04}] 0.3
pin ro_p m3 -2.8 [expr {$yR+1.2}] 0
pin ro_n m3  2.8 [expr {$yR+1.2}] 0

# ----------------------------------------------------------------------------
# Output latch
# ----------------------------------------------------------------------------
# The latch pfets sit in the row above the precharge and the nfets above
# them, each row lined up on the ring next to the channel between them.
# Gates and drains cross that channel. q crosses to the other NAND on
# metal2 and qb on metal3, so both fit one channel level.
set yhop   [expr {$yL+0.1}]
set yq     [expr {$yL+0.6}]
set offset 0.28
foreach s {-1 1} {
    # gates from the pfet's top contact to the nfet's bottom contact
    foreach c {0.79 2.37 3.95 5.53} wp {2.0 2.0 2.0 1.89} wn {2.0 2.0 1.0 0.63} {
        set x [expr {$s*$c}]
        r m1 [expr {$x-0.145}] [expr {$yL-0.625}] [expr {$x+0.145}] [expr {$yN+0.625}]
    }

    # supply strips to the guard rings
    # The pfets and the second inverter's nfet take their supply at the end
    # away from the drain via, where their supply strip has its metal1.
    foreach c  {0.57 2.59 4.17 5.75} ring {0 3.16 4.74 6.32} \
            wp {2.0 2.0 2.0 1.89}    barp {0.4 0.4 0.4 1.89} \
            wn {2.0 0 1.0 0.63}      barn {2.0 0 0.4 0.63} {
        r m1 [expr {$s*$c}] [expr {$yL-0.83-$wp}] [expr {$s*$ring}] [expr {$yL-0.83-$wp+$barp}]
        if {$wn > 0} { r m1 [expr {$s*$c}] [expr {$yN+0.785+$wn-$barn}] [expr {$s*$ring}] [expr {$yN+0.785+$wn}] }
    }

    # output bus to the first inverter's pfet, below its row
    hw m3 [expr {$yL-3.04}] [expr {$s*2.8}] [expr {$s*5.53}] 0.3
    via [expr {$s*5.53}] [expr {$yL-3.04}] m1 m3

    # drains of s, sb and the latch output across the channel
    # Each runs off its strip by the offset, away from the gate column of
    # its own stage, because the stage's gain multiplies that coupling.
    foreach c {5.31 3.73 2.15} gate {4.2 2.62 {}} {
        set x [expr {$s*($c-$offset)}]
        foreach y [list [expr {$yL-0.99}] [expr {$yN+0.945}]] {
            via [expr {$s*$c}] $y m1 m2
            hw m2 $y $x [expr {$s*$c}]
        }
        vw m2 $x [expr {$yL-0.99}] [expr {$yN+0.945}]
        if {$gate ne ""} {
            hw m2 $yhop $x [expr {$s*$gate}]
            r m1 [expr {$s*($gate-0.25)}] [expr {$yhop-0.16}] [expr {$s*$gate}] [expr {$yhop+0.16}]
            via [expr {$s*$gate}] $yhop m1 m2
        }
    }

    # NAND output to the other NAND's second gate
    set y [expr {$s < 0 ? $yq : $yhop}]
    set top [expr {$s < 0 ? "m2" : "m3"}]
    set x [expr {$s*(2.15-$offset)}]
    if {$s > 0} { via $x $y m2 m3 }
    hw $top $y $x [expr {-$s*0.54}] [expr {$s < 0 ? 0.26 : 0.4}]
    r m1 [expr {-$s*0.79}] [expr {$y-0.16}] [expr {-$s*0.54}] [expr {$y+0.16}]
    via [expr {-$s*0.54}] $y m1 $top

    # second pfet of the NAND and the nfet stack
    via [expr {$s*1.01}] [expr {$yL-0.99}] m1 m2
    hw m2 [expr {$yL-0.99}] [expr {$s*1.01}] [expr {$s*2.15}]
    via [expr {$s*1.01}] [expr {$yN+1.9}] m1 m2
    via [expr {$s*2.59}] [expr {$yN+1.9}] m1 m2
    hw m2 [expr {$yN+1.9}] [expr {$s*1.01}] [expr {$s*2.59}]

    # nfet ring to the vss sheet
    via [expr {$s*6.32}] [expr {$yN+1.0}] m1 m2
    hw m2 [expr {$yN+1.0}] [expr {$s*6.32}] [expr {$s*7.4}]
    via [expr {$s*7.4}] [expr {$yN+1.0}] m2 m3
}
pin q m2 -1.3 $yq
pin qb m3 1.3 $yhop

# ----------------------------------------------------------------------------
# Unused gate contacts and the pfet well
# ----------------------------------------------------------------------------
foreach s {-1 1} {
    padfill [expr {$s*2.37}] [expr {$yH-1.275}] -1
    padfill [expr {$s*0.79}] [expr {$yH-1.275}] -1
}
r nwell -6.6 [expr {$yP-1.845}] 6.6 [expr {$yL+0.265}]

# well extended under the taller drain node precharge
foreach s {-1 1} { r nwell [expr {$s*2.895}] [expr {$yD-2.7}] [expr {$s*6.6}] [expr {$yP-1.845}] }

# ----------------------------------------------------------------------------
# Flatten and write
# ----------------------------------------------------------------------------
# Flattening merges the contact areas of abutted guard rings before the cuts
# are generated, so shared ring sides get one set of cuts.
flatten strongarm
load strongarm

# The generator centres a device, so it rounds a width to 10 nm. The odd
# varactor widths lose the bottom 5 nm of their diffusion, and the gate
# keeps its poly there.
foreach k {0 2 6} {
    set y [expr {[lindex $band $k] + 0.475}]
    foreach s {-1 1} {
        set x [expr {$s*$xl}]
        at [expr {$x-0.39}] $y [expr {$x+0.39}] [expr {$y+0.005}]
        erase ndiff
        erase nfet
        r poly [expr {$x-0.1}] $y [expr {$x+0.1}] [expr {$y+0.005}]
    }
}
file mkdir [file dirname $out]
gds write $out
puts "strongarm.tcl: wrote $out"
quit -noprompt
