# Ovaleye CTLE layout

# Open the top cell, in um with x = 0 on the axis of symmetry
set out build/layout/ctle.gds

set xedge -49.7
cellname create ctle
load ctle
box 0 0 0 0

# ---- helpers

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

# Place a generated device centred at x y, turned by rot degrees
proc dev {inst gen x y rot args} {
    set g [magic::gencell_makecell sg13g2::$gen {*}$args]
    load ctle
    box ${x}um ${y}um ${x}um ${y}um
    if {$rot == 0} {
        getcell $g child 0 0 parent ${x}um ${y}um
    } else {
        getcell $g $rot child 0 0 parent ${x}um ${y}um
    }
    identify $inst
    select clear
}

# Drop one cut from metal n+1 to metal n at x y
# The landing pads reach 0.05 um past the cut along the axis given (h or v) and 0.005 um
# across it, so a pad fits on a 0.21 um gate bar or column.
set metal {0 metal1 metal2 metal3 metal4 metal5}
proc via {n x y {lo v} {hi v}} {
    global metal
    set h 0.1
    foreach {layer dir} [list [lindex $metal $n] $lo [lindex $metal [expr {$n + 1}]] $hi] {
        if {$dir eq "h"} {
            rect $layer [expr {$x - $h - 0.05}] [expr {$y - $h - 0.005}] [expr {$x + $h + 0.05}] [expr {$y + $h + 0.005}]
        } else {
            rect $layer [expr {$x - $h - 0.005}] [expr {$y - $h - 0.05}] [expr {$x + $h + 0.005}] [expr {$y + $h + 0.05}]
        }
    }
    rect via$n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Stack cuts from metal a up to metal b at x y
# The metals between two cuts get upright pads of 0.21 by 0.7 um to meet their minimum area.
proc stack {a b x y} {
    global metal
    for {set n $a} {$n < $b} {incr n} {
        via $n $x $y
        if {$n > $a} {
            rect [lindex $metal $n] [expr {$x - 0.105}] [expr {$y - 0.35}] [expr {$x + 0.105}] [expr {$y + 0.35}]
        }
    }
}

# Fill a box with cuts from metal n+1 to metal n
# Magic squares the via area into cuts of 0.19 um at 0.41 um, or 0.48 um in arrays over
# 1.42 um both ways. Both metals reach 0.05 um past the area, the end cap rule.
proc cuts {n x1 y1 x2 y2} {
    global metal
    foreach layer [list [lindex $metal $n] [lindex $metal [expr {$n + 1}]]] {
        rect $layer [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    }
    rect via$n $x1 $y1 $x2 $y2
}

# Cut one device column of 0.21 um up from metal n between y1 and y2
proc colcuts {n x y1 y2} {
    global metal
    foreach layer [list [lindex $metal $n] [lindex $metal [expr {$n + 1}]]] {
        rect $layer [expr {$x - 0.105}] [expr {$y1 - 0.05}] [expr {$x + 0.105}] [expr {$y2 + 0.05}]
    }
    rect via$n [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# Label a port on a shape already painted
set portindex 0
proc pin {name layer x y} {
    global portindex
    incr portindex
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $portindex
}

# Find the columns, gates, gate bars and ring of a generated MOS
# Its nf fingers lie at a pitch of l + 0.38 um. Even columns are drains, odd ones sources. The
# gate bars lie 0.22 um beyond the fingers' ends, and the ring's centre line 0.51 um beyond the
# outer columns.
proc col {xc nf l k} { expr {$xc + ($k - $nf / 2.0) * ($l + 0.38)} }
proc gate {xc nf l j} { expr {$xc + ($j + 0.5 - $nf / 2.0) * ($l + 0.38)} }
proc bar {w} { expr {$w / 2.0 + 0.22} }
proc half {nf l} { expr {$nf * ($l + 0.38) / 2.0 + 0.51} }

# Cut every column of one parity up to a metal3 strap
proc strap_cuts {xc nf l parity y} {
    for {set k $parity} {$k <= $nf} {incr k 2} { via 2 [col $xc $nf $l $k] $y }
}

# ---- devices

# Place the tails and the bias reference as a cross-quad
# Each tail is two halves of 31 fingers of 4 um by 1 um. The reference is two such fingers in
# the middle of the upper row, so both tails share one centroid on the axis and each finger
# carries half of what a reference finger carries. Rings in a row stand 1 um apart.
set yT2 20.5
set yT1 27.7
set xq [expr {[half 2 1] + 1.0 + [half 31 1]}]
dev xm2a sg13_lv_nmos [expr {-$xq}] $yT1 0 w 4 l 1 nf 31 guard 1 conn_gates 1 viagate 0
dev xm1  sg13_lv_nmos 0             $yT1 0 w 4 l 1 nf 2  guard 1 conn_gates 1 viagate 0
dev xm3a sg13_lv_nmos $xq           $yT1 0 w 4 l 1 nf 31 guard 1 conn_gates 1 viagate 0
dev xm3b sg13_lv_nmos [expr {-$xq}] $yT2 0 w 4 l 1 nf 31 guard 1 conn_gates 1 viagate 0
dev xm2b sg13_lv_nmos $xq           $yT2 0 w 4 l 1 nf 31 guard 1 conn_gates 1 viagate 0

# Place Rs turned so its ends lie under the two tail risers
# It keeps the 4 um width, and so the eleven contacts a head, and is twice as long as before.
set yR3 33.6
set lR3 8.54
dev xr3 rppd 0 $yR3 90 w 4 l $lR3 bar 0 guard 1
set xR3 [expr {$lR3 / 2.0 + 0.24}]

# Place the input pair in ABBA order
# Each side is two halves of four 6.25 um fingers, so both sides share one centroid and see
# both ends of the row.
set yin 41.6
set nin 4
set win 6.25
set xb [expr {0.5 + [half $nin 0.13]}]
set xa [expr {$xb + 2 * [half $nin 0.13] + 1.0}]
dev xm4a sg13_lv_nmos [expr {-$xa}] $yin 0 w $win l 0.13 nf $nin guard 1 conn_gates 1 viagate 0 viasrc 90 viadrn 90
dev xm5a sg13_lv_nmos [expr {-$xb}] $yin 0 w $win l 0.13 nf $nin guard 1 conn_gates 1 viagate 0 viasrc 90 viadrn 90
dev xm5b sg13_lv_nmos $xb           $yin 0 w $win l 0.13 nf $nin guard 1 conn_gates 1 viagate 0 viasrc 90 viadrn 90
dev xm4b sg13_lv_nmos $xa           $yin 0 w $win l 0.13 nf $nin guard 1 conn_gates 1 viagate 0 viasrc 90 viadrn 90

# Place a dummy at each end of the row
# Both outer halves then see a device beyond them, as the inner halves do. Every terminal is
# tied to vss, so LVS drops them.
set xdum [expr {$xa + [half $nin 0.13] + 1.0 + [half 2 0.13]}]
dev xdum1 sg13_lv_nmos [expr {-$xdum}] $yin 0 w $win l 0.13 nf 2 guard 1 conn_gates 1 viagate 0 viasrc 90 viadrn 90
dev xdum2 sg13_lv_nmos $xdum         $yin 0 w $win l 0.13 nf 2 guard 1 conn_gates 1 viagate 0 viasrc 90 viadrn 90

# Place the loads over their output risers
set yL 56.1
set lL 4.6
set xr 16.5
dev xr1 rppd [expr {-$xr}] $yL 0 w 4 l $lL bar 0 guard 1
dev xr2 rppd $xr           $yL 0 w 4 l $lL bar 0 guard 1
set hL [expr {$lL / 2.0}]

# Place the cal gate on the axis, its PMOS half between the loads and its NMOS half below
# Each half has an odd number of fingers, so its mirror image is itself with outp and outn
# exchanged, and both outputs see the same columns.
set yP $yL
set n7 5
set w7 4
set yN [expr {$yL - 5.5}]
set n6 1
set w6 2
dev xm7 sg13_lv_pmos 0 $yP 0 w $w7 l 0.13 nf $n7 guard 1 conn_gates 1 viagate 0 viasrc 90 viadrn 90
dev xm6 sg13_lv_nmos 0 $yN 0 w $w6 l 0.13 nf $n6 guard 1 conn_gates 1 viagate 0 viasrc 70 viadrn 70
# Widen the NMOS half's upper gate bar, which one finger leaves below the metal1 minimum area
rect metal1 -0.3 [expr {$yN + [bar $w6] - 0.08}] 0.3 [expr {$yN + [bar $w6] + 0.08}]

# Place Cs as two MIM units side by side under the tails
# The generator draws each unit's bottom plate 0.6 um past its MIM, the units 21.6 um apart.
set yC 0.0
set cw 20
set cl 20
set nC 2
dev xc1 cap_cmim 0 $yC 0 w $cw l $cl nx $nC ny 1
set yplate [expr {$cl / 2.0 + 0.6}]
set xplate [expr {$nC * ($cw + 1.6) / 2.0 - 0.4}]

puts "ctle: devices placed"

# ---- tails

# Run tailp, tailn and vss straps over each tail row
# A vss strap carries both halves of its row, so it is 2.2 um wide, over the gate drops, and
# runs on to the vss riser at the left edge.
set xend [expr {$xq + [half 31 1]}]
set xvss [expr {$xedge + 0.1}]
foreach y [list $yT1 $yT2] {
    rect metal3 [expr {-$xend}] [expr {$y + 0.7}] $xend [expr {$y + 1.5}]
    rect metal3 [expr {-$xend}] [expr {$y - 0.4}] $xend [expr {$y + 0.4}]
    rect metal3 $xvss [expr {$y - 2.9}] $xend [expr {$y - 0.7}]
}
# Cut the drains to their tail and the sources to vss
# The upper strap is tailp in the upper row and tailn in the lower one, so each tail takes one
# half on each diagonal.
strap_cuts [expr {-$xq}] 31 1 0 [expr {$yT1 + 1.1}]
strap_cuts $xq           31 1 0 $yT1
strap_cuts [expr {-$xq}] 31 1 0 [expr {$yT2 + 1.1}]
strap_cuts $xq           31 1 0 $yT2
foreach {xc y} [list [expr {-$xq}] $yT1 $xq $yT1 [expr {-$xq}] $yT2 $xq $yT2] {
    strap_cuts $xc 31 1 1 [expr {$y - 1.1}]
}
# Cut the reference's source to vss
via 2 [col 0 2 1 1] [expr {$yT1 - 1.1}]

# Drop the gates and the reference's drains onto the bias bus
set yb [expr {($yT1 + $yT2) / 2.0}]
rect metal2 $xedge [expr {$yb - 0.25}] $xend [expr {$yb + 0.25}]
foreach xc [list [expr {-$xq}] $xq] {
    foreach j {3 15 27} {
        set xg [gate $xc 31 1 $j]
        via 1 $xg [expr {$yT1 - [bar 4]}] h v
        rect metal2 [expr {$xg - 0.105}] $yb [expr {$xg + 0.105}] [expr {$yT1 - [bar 4]}]
        via 1 $xg [expr {$yT2 + [bar 4]}] h v
        rect metal2 [expr {$xg - 0.105}] $yb [expr {$xg + 0.105}] [expr {$yT2 + [bar 4]}]
    }
}
foreach j {0 1} {
    set xg [gate 0 2 1 $j]
    via 1 $xg [expr {$yT1 - [bar 4]}] h v
    rect metal2 [expr {$xg - 0.105}] $yb [expr {$xg + 0.105}] [expr {$yT1 - [bar 4]}]
}
foreach k {0 2} {
    set xd [col 0 2 1 $k]
    rect metal2 [expr {$xd - 0.105}] $yb [expr {$xd + 0.105}] [expr {$yT1 - 1.8}]
}

# Run the tail risers from Cs to the input row
# Each carries its whole tail, so it is 2.4 um wide, over the ends of Rs.
set xtp1 [expr {-$xR3 - 1.2}]
set xtp2 [expr {-$xR3 + 1.2}]
set xtn1 [expr {$xR3 - 1.2}]
set xtn2 [expr {$xR3 + 1.2}]
set ytp0 [expr {$yin - 0.35}]
set ytp1 [expr {$yin + 1.2}]
set ytn0 [expr {$yin - 2.15}]
set ytn1 [expr {$yin - 0.6}]
rect metal4 $xtp1 12.05 $xtp2 [expr {$ytp1 + 0.05}]
rect metal4 $xtn1 12.05 $xtn2 [expr {$ytn1 + 0.05}]
proc riser_cuts {x1 x2 y} { cuts 3 [expr {$x1 + 0.05}] [expr {$y - 0.35}] [expr {$x2 - 0.05}] [expr {$y + 0.35}] }
riser_cuts $xtp1 $xtp2 [expr {$yT1 + 1.1}]
riser_cuts $xtn1 $xtn2 $yT1
riser_cuts $xtp1 $xtp2 $yT2
riser_cuts $xtn1 $xtn2 [expr {$yT2 + 1.1}]

# Join both rows' vss straps at the left edge
set xvss2 [expr {$xvss + 3.0}]
rect metal4 $xvss [expr {$yT2 - 2.9}] $xvss2 [expr {$yT1 - 0.7}]
foreach y [list $yT1 $yT2] {
    cuts 3 [expr {$xvss + 0.05}] [expr {$y - 2.85}] [expr {$xvss2 - 0.05}] [expr {$y - 0.75}]
}

# ---- Rs

# Connect the ends of Rs to the tail risers
foreach {xh x1 x2} [list [expr {-$xR3}] $xtp1 $xtp2 $xR3 $xtn1 $xtn2] {
    cuts 2 [expr {$xh - 0.11}] [expr {$yR3 - 1.6}] [expr {$xh + 0.11}] [expr {$yR3 + 1.6}]
    rect metal3 $x1 [expr {$yR3 - 1.7}] $x2 [expr {$yR3 + 1.7}]
    cuts 3 [expr {$x1 + 0.05}] [expr {$yR3 - 1.6}] [expr {$x2 - 0.05}] [expr {$yR3 + 1.6}]
}

# ---- input pair

# Run outn, outp, tailp and tailn straps over the row
# The inner halves cut their drains up to outp and their sources to tailn inside the row. The
# outer halves' drains are raised on metal2 to an outn strap above the row and their sources
# cut to tailp between the other two, so both tail straps have the same width and length.
set xo 16.5
set wo 1.5
set yop0 [expr {$yin + 1.45}]
set yop1 [expr {$yin + 2.7}]
set yon0 [expr {$yin + 4.1}]
set yon1 [expr {$yin + 5.35}]
set xrow [expr {$xa + [half $nin 0.13] - 0.2}]
rect metal3 [expr {-$xo - $wo}] $yon0 $xrow $yon1
rect metal3 [expr {-$xrow}] $yop0 [expr {$xo + $wo}] $yop1
rect metal3 [expr {-$xrow}] $ytp0 $xrow $ytp1
rect metal3 [expr {-$xrow}] $ytn0 $xrow $ytn1
foreach xc [list [expr {-$xa}] $xa] {
    for {set k 0} {$k <= $nin} {incr k 2} {
        set x [col $xc $nin 0.13 $k]
        rect metal2 [expr {$x - 0.105}] [expr {$yin + 2.5}] [expr {$x + 0.105}] [expr {$yon1 - 0.05}]
        colcuts 2 $x [expr {$yon0 + 0.05}] [expr {$yon1 - 0.05}]
    }
    for {set k 1} {$k <= $nin} {incr k 2} { colcuts 2 [col $xc $nin 0.13 $k] [expr {$ytp0 + 0.05}] [expr {$ytp1 - 0.05}] }
}
foreach xc [list [expr {-$xb}] $xb] {
    for {set k 0} {$k <= $nin} {incr k 2} { colcuts 2 [col $xc $nin 0.13 $k] [expr {$yop0 + 0.05}] [expr {$yop1 - 0.05}] }
    for {set k 1} {$k <= $nin} {incr k 2} { colcuts 2 [col $xc $nin 0.13 $k] [expr {$ytn0 + 0.05}] [expr {$ytn1 - 0.05}] }
}
cuts 3 [expr {$xtp1 + 0.05}] [expr {$ytp0 + 0.05}] [expr {$xtp2 - 0.05}] [expr {$ytp1 - 0.05}]
cuts 3 [expr {$xtn1 + 0.05}] [expr {$ytn0 + 0.05}] [expr {$xtn2 - 0.05}] [expr {$ytn1 - 0.05}]

# Drop the gates onto the inp and inn buses
set yinp [expr {$yin - 4.6}]
set yinn [expr {$yin - 5.4}]
rect metal3 $xedge [expr {$yinp - 0.25}] [expr {$xa + 1.2}] [expr {$yinp + 0.25}]
rect metal3 $xedge [expr {$yinn - 0.25}] [expr {$xb + 1.2}] [expr {$yinn + 0.25}]
foreach {xc ybus} [list [expr {-$xa}] $yinp $xa $yinp [expr {-$xb}] $yinn $xb $yinn] {
    foreach j [list 0 [expr {$nin - 1}]] {
        set xg [gate $xc $nin 0.13 $j]
        via 1 $xg [expr {$yin - [bar $win]}] h v
        rect metal2 [expr {$xg - 0.105}] $ybus [expr {$xg + 0.105}] [expr {$yin - [bar $win]}]
        via 2 $xg $ybus
    }
}

# ---- outputs, loads and cal gate

# Run the output risers to the top edge
set ytopedge [expr {$yL + 8.1}]
rect metal4 [expr {-$xo - $wo}] [expr {$yon0 - 0.05}] [expr {-$xo + $wo}] $ytopedge
rect metal4 [expr {$xo - $wo}] [expr {$yop0 - 0.05}] [expr {$xo + $wo}] $ytopedge
cuts 3 [expr {-$xo - $wo + 0.05}] [expr {$yon0 + 0.05}] [expr {-$xo + $wo - 0.05}] [expr {$yon1 - 0.05}]
cuts 3 [expr {$xo - $wo + 0.05}] [expr {$yop0 + 0.05}] [expr {$xo + $wo - 0.05}] [expr {$yop1 - 0.05}]

# Connect the loads to their risers and to vdd
# Both heads of each load are cut along their whole width. The vdd bus spans both loads and
# is fed on the axis from the top edge, so each load sees the same length of bus.
set yvdd [expr {$yL + $hL + 1.85}]
rect metal3 -20.0 [expr {$yvdd - 2.0}] 20.0 [expr {$yvdd + 2.0}]
foreach x [list [expr {-$xr}] $xr] {
    cuts 2 [expr {$x - 1.88}] [expr {$yL - $hL - 0.43}] [expr {$x + 1.88}] [expr {$yL - $hL - 0.105}]
    rect metal3 [expr {$x - 2.0}] [expr {$yL - $hL - 0.75}] [expr {$x + 2.0}] [expr {$yL - $hL + 0.15}]
    cuts 3 [expr {$x - $wo + 0.05}] [expr {$yL - $hL - 0.7}] [expr {$x + $wo - 0.05}] [expr {$yL - $hL + 0.1}]
    cuts 2 [expr {$x - 1.88}] [expr {$yL + $hL + 0.105}] [expr {$x + 1.88}] [expr {$yL + $hL + 0.38}]
}
rect metal4 -1.5 [expr {$yvdd - 1.9}] 1.5 $ytopedge
cuts 3 -1.45 [expr {$yvdd - 1.85}] 1.45 [expr {$yvdd + 1.85}]

# Run the cal gate's outn and outp straps
# outn comes in from the left riser and outp from the right, one pair of straps for each half.
# Each strap lands on its riser through a pad of via3 cuts as wide as the riser, because a
# single cut there adds about 27 ohm a side at 125 C and raises the cal residual.
foreach {xc nf yc lo hi} [list 0 $n7 $yP 0.2 1.4 0 $n6 $yN 0.15 0.75] {
    set xs [expr {[half $nf 0.13] - 0.21}]
    rect metal3 [expr {-$xo - $wo}] [expr {$yc + $lo}] $xs [expr {$yc + $hi}]
    rect metal3 [expr {-$xs}] [expr {$yc - $hi}] [expr {$xo + $wo}] [expr {$yc - $lo}]
    for {set k 0} {$k <= $nf} {incr k 2} { colcuts 2 [col $xc $nf 0.13 $k] [expr {$yc + $lo + 0.05}] [expr {$yc + $hi - 0.05}] }
    for {set k 1} {$k <= $nf} {incr k 2} { colcuts 2 [col $xc $nf 0.13 $k] [expr {$yc - $hi + 0.05}] [expr {$yc - $lo - 0.05}] }
    cuts 3 [expr {-$xo - $wo + 0.1}] [expr {$yc + $lo + 0.05}] [expr {-$xo + $wo - 0.1}] [expr {$yc + $hi - 0.05}]
    cuts 3 [expr {$xo - $wo + 0.1}] [expr {$yc - $hi + 0.05}] [expr {$xo + $wo - 0.1}] [expr {$yc - $lo - 0.05}]
}

# Drop the cal gates onto the cal and calb buses
# The NMOS half drops on the axis to cal, and the PMOS half on both sides of it to calb below.
set ycal [expr {$yN - 2.3}]
set ycalb [expr {$yN - 3.1}]
rect metal3 $xedge [expr {$ycal - 0.25}] 0.3 [expr {$ycal + 0.25}]
rect metal2 $xedge [expr {$ycalb - 0.25}] 1.3 [expr {$ycalb + 0.25}]
set xg [gate 0 $n6 0.13 0]
via 1 $xg [expr {$yN - [bar $w6]}] h v
rect metal2 [expr {$xg - 0.105}] $ycal [expr {$xg + 0.105}] [expr {$yN - [bar $w6]}]
via 2 $xg $ycal
foreach j [list 0 [expr {$n7 - 1}]] {
    set xg [gate 0 $n7 0.13 $j]
    via 1 $xg [expr {$yP - [bar $w7]}] h v
    rect metal2 [expr {$xg - 0.105}] $ycalb [expr {$xg + 0.105}] [expr {$yP - [bar $w7]}]
}

# Tie the PMOS half's n-well ring to vdd on both sides
foreach xw [list [expr {-[half $n7 0.13]}] [half $n7 0.13]] {
    via 1 $xw [expr {$yP + $w7 / 2.0 - 0.5}]
    rect metal2 [expr {$xw - 0.105}] [expr {$yP + $w7 / 2.0 - 0.5}] [expr {$xw + 0.105}] $yvdd
    via 2 $xw $yvdd
}

# ---- Cs

# Join the bottom plates and take them to tailn
rect metal5 -0.4 [expr {$yC - $yplate}] 0.4 [expr {$yC + $yplate}]
rect metal5 $xtn1 [expr {$yC + $yplate - 0.6}] $xtn2 14.0
cuts 4 [expr {$xtn1 + 0.05}] 12.1 [expr {$xtn2 - 0.05}] 13.95
# Join the top plates and take them to tailp
# The TopMetal1 sheet comes down to metal5 through TopVia1 on a landing clear of the bottom plates.
rect metal6 [expr {-$xplate}] [expr {$yC - $yplate + 0.8}] $xplate [expr {$yC + $yplate - 0.8}]
rect metal6 [expr {$xtp1 - 0.5}] [expr {$yC + $yplate - 0.8}] [expr {$xtp2 + 0.5}] 16.8
rect metal5 $xtp1 12.05 $xtp2 16.2
rect via5 [expr {$xtp1 + 0.3}] 13.3 [expr {$xtp2 - 0.3}] 15.9
cuts 4 [expr {$xtp1 + 0.05}] 12.1 [expr {$xtp2 - 0.05}] 12.9

# ---- guard rings and vss

# Run the vss spines down both sides
set xsp1 [expr {$xend - 0.1}]
set xsp2 [expr {$xend + 1.5}]
rect metal1 [expr {-$xsp2}] 12.0 [expr {-$xsp1}] $yL
rect metal1 $xsp1 12.0 $xsp2 $yL
# Join the rings across the gaps in the tail rows
set hq [half 2 1]
foreach y [list $yT1 $yT2] {
    rect metal1 [expr {-$hq - 1.1}] [expr {$y - 2.0}] [expr {-$hq + 0.1}] [expr {$y + 2.0}]
    rect metal1 [expr {$hq - 0.1}] [expr {$y - 2.0}] [expr {$hq + 1.1}] [expr {$y + 2.0}]
}
# Take the vss straps down to the rings
foreach y [list $yT1 $yT2] {
    stack 1 3 [expr {-$xend}] [expr {$y - 1.1}]
    stack 1 3 $xend [expr {$y - 1.1}]
}
# Join the other rings to the spines
set xrs [expr {$lR3 / 2.0 + 0.87}]
rect metal1 [expr {-$xsp2}] [expr {$yR3 - 0.2}] [expr {-$xrs}] [expr {$yR3 + 0.2}]
set hin [expr {[half $nin 0.13] + 0.5}]
foreach x [list [expr {-$xb - $hin}] 0.0 [expr {$xb + $hin}]] {
    rect metal1 [expr {$x - 0.6}] [expr {$yin - 3.1}] [expr {$x + 0.6}] [expr {$yin + 3.1}]
}
set xpr [expr {$xa + [half $nin 0.13] - 0.1}]
rect metal1 [expr {-$xsp2}] [expr {$yin - 0.2}] [expr {-$xpr}] [expr {$yin + 0.2}]
rect metal1 $xpr [expr {$yin - 0.2}] $xsp2 [expr {$yin + 0.2}]
set xlr [expr {$xr + 2.5}]
rect metal1 [expr {-$xsp2}] [expr {$yL - 0.2}] [expr {-$xlr}] [expr {$yL + 0.2}]
rect metal1 $xlr [expr {$yL - 0.2}] $xsp2 [expr {$yL + 0.2}]
set xnr [expr {[half $n6 0.13] - 0.1}]
rect metal1 [expr {-$xsp2}] [expr {$yN - 0.2}] [expr {-$xnr}] [expr {$yN + 0.2}]
rect metal1 $xnr [expr {$yN - 0.2}] $xsp2 [expr {$yN + 0.2}]

# Tie the dummies' gates to their rings
# The link to the spine at the row's height already runs through their columns.
foreach x [list [expr {-$xdum}] $xdum] {
    rect metal1 [expr {$x - 0.15}] [expr {$yin - [bar $win] - 0.35}] [expr {$x + 0.15}] [expr {$yin - [bar $win] + 0.05}]
}

puts "ctle: wired"

# Surround the block with a substrate ring joined to both spines
set xring [expr {$xsp2 + 0.8}]
set yring0 -11.6
set yring1 [expr {$yL + 6.8}]
foreach {x1 y1 x2 y2} [list -$xring $yring0 $xring $yring0 -$xring $yring1 $xring $yring1 \
                           -$xring $yring0 -$xring $yring1 $xring $yring0 $xring $yring1] {
    rect psubdiff [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect psubdiffcont [expr {$x1 - 0.13}] [expr {$y1 - 0.13}] [expr {$x2 + 0.13}] [expr {$y2 + 0.13}]
    rect metal1 [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
}
rect metal1 [expr {-$xring}] 12.0 [expr {-$xsp2}] $yL
rect metal1 $xsp2 12.0 $xring $yL

# ---- ports

pin inp metal3 [expr {$xedge + 0.2}] $yinp
pin inn metal3 [expr {$xedge + 0.2}] $yinn
pin outp metal4 $xo [expr {$ytopedge - 0.3}]
pin outn metal4 [expr {-$xo}] [expr {$ytopedge - 0.3}]
pin ibias metal2 [expr {$xedge + 0.2}] $yb
pin cal metal3 [expr {$xedge + 0.2}] $ycal
pin calb metal2 [expr {$xedge + 0.2}] $ycalb
pin vdd metal4 0 [expr {$ytopedge - 0.3}]
pin vss metal4 [expr {$xvss + 0.2}] $yb

select top cell
# Print Magic's own rule check and write the GDS
# The kit's KLayout deck is the judge; this check is a first look.
drc check
drc catchup
foreach {why boxes} [drc listall why] {
    puts "magic drc: [llength $boxes] x $why at [lindex $boxes 0]"
}
file mkdir [file dirname $out]
calma write $out
puts "ctle: wrote $out"
quit -noprompt
