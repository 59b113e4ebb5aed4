# ============================================================================
# rect_core.tcl       Rectifier core: switches, NMOS pair, two comparators
# ============================================================================

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir common.tcl]
source [file join $layout_dir comp.tcl]

# ----------------------------------------------------------------------------
# Vias and taps
# ----------------------------------------------------------------------------
proc core_via1 {x y} {
    rect metal1 [expr {$x-0.15}] [expr {$y-0.2}] [expr {$x+0.15}] [expr {$y+0.2}]
    rect via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect metal2 [expr {$x-0.15}] [expr {$y-0.2}] [expr {$x+0.15}] [expr {$y+0.2}]
}

proc core_via2 {x y} {
    rect metal2 [expr {$x-0.15}] [expr {$y-0.2}] [expr {$x+0.15}] [expr {$y+0.2}]
    rect via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect metal3 [expr {$x-0.2}]  [expr {$y-0.3}] [expr {$x+0.2}]  [expr {$y+0.3}]
}

# Tap strip along a box: diffusion, contacts, li, mcon and metal1
proc tap_strip {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diffusion psubstratepdiff
        set contact psubstratepcontact
    } else {
        set diffusion nsubstratendiff
        set contact nsubstratencontact
    }
    rect $diffusion $x1 $y1 $x2 $y2
    set cx1 [expr {$x1+0.165}]
    set cy1 [expr {$y1+0.165}]
    set cx2 [expr {$x2-0.165}]
    set cy2 [expr {$y2-0.165}]
    rect $contact $cx1 $cy1 $cx2 $cy2
    rect locali [expr {$x1+0.08}] [expr {$y1+0.08}] [expr {$x2-0.08}] [expr {$y2-0.08}]
    rect viali $cx1 $cy1 $cx2 $cy2
    rect metal1 [expr {$x1+0.1}] [expr {$y1+0.1}] [expr {$x2-0.1}] [expr {$y2-0.1}]
}

proc tap_ring {kind x1 y1 x2 y2 width} {
    tap_strip $kind $x1 $y1 $x2 [expr {$y1+$width}]
    tap_strip $kind $x1 [expr {$y2-$width}] $x2 $y2
    tap_strip $kind $x1 $y1 [expr {$x1+$width}] $y2
    tap_strip $kind [expr {$x2-$width}] $y1 $x2 $y2
}

# Second instance of CELL mirrored about x = AXIS. Magic refuses a second
# getcell on top of the first, so it is placed aside and moved back.
proc place_mirrored {cell name xmin xmax axis} {
    set aside [expr {abs($xmax) + abs($xmin) + 100}]
    select clear
    place $cell $name $aside 0
    sideways
    move w [expr {$xmin + $aside - 2*$axis + $xmax}]um
}

# ----------------------------------------------------------------------------
# Power stage
# ----------------------------------------------------------------------------
# Switch and pair as multi-finger devices, well-bias devices beside the
# switch. Every ring carries metal on its left side only (full_metal 0), so
# the gate bars can leave the devices above and below.
mkdev core_sw   sky130_fd_pr__pfet_01v8 {w 6 l 0.18 nf 8 viagb 0 viagt 0 viagl 100 viagr 0 full_metal 0}
mkdev core_wb   sky130_fd_pr__pfet_01v8 {w 2 l 0.35 nf 1 viagb 0 viagt 0 viagl 100 viagr 0 full_metal 0}
mkdev core_pair sky130_fd_pr__nfet_01v8 {w 3.5 l 0.15 nf 4 viagb 0 viagt 0 viagl 100 viagr 0 full_metal 0}

set xn -3.0
set xp -9.0
set xa -14.5
set xb -18.5
set yac -0.725
set yvs  0.725

load core_half
place core_pair MN $xn 0
place core_sw   P  $xp 0
place core_wb   WA $xa 0
place core_wb   WB $xb 0

# rows: AC and VSW on metal2, the well on metal3
rect metal2 -19.2 -1.0 [expr {$xn+1.3}] -0.45
rect metal2 -19.2  0.45 [expr {$xp+2.8}] 1.0
rect metal3 -19.2 -0.2 [expr {$xp-2.3}] 0.2

# switch: odd strips AC, even strips VSW
for {set i 0} {$i < 9} {incr i} {
    set x [expr {$xp - 1.92 + 0.48*$i}]
    if {$i % 2} { core_via1 $x $yac } else { core_via1 $x $yvs }
}
# switch gate bars, brought out above and below and joined on metal3
rect metal1 [expr {$xp-1.345}] 3.205 [expr {$xp+1.825}] 3.435
rect metal1 [expr {$xp-1.825}] -3.435 [expr {$xp+1.345}] -3.205
rect metal1 [expr {$xp+1.53}] 3.205 [expr {$xp+1.83}] 4.7
rect metal1 [expr {$xp+1.05}] -4.7 [expr {$xp+1.35}] -3.205
core_via1 [expr {$xp+1.68}] 4.5
core_via2 [expr {$xp+1.68}] 4.5
core_via1 [expr {$xp+1.2}] -4.5
core_via2 [expr {$xp+1.2}] -4.5
rect metal3 [expr {$xp+1.0}] -4.8 [expr {$xp+1.9}] 6.0
# switch well ring
core_via1 [expr {$xp-2.49}] 0
core_via2 [expr {$xp-2.49}] 0

# well devices: WA s=AC d=W g=VSW, WB s=VSW d=W g=AC
core_via1 [expr {$xa-0.32}] $yac
core_via1 [expr {$xb-0.32}] $yvs
foreach x [list $xa $xb] {
    core_via1 [expr {$x+0.32}] 0
    core_via2 [expr {$x+0.32}] 0
    core_via1 [expr {$x-0.89}] 0
    core_via2 [expr {$x-0.89}] 0
}
rect metal1 [expr {$xa-0.155}] 1.205 [expr {$xa+0.155}] 2.3
core_via1 $xa 2.1
rect metal2 [expr {$xa-0.15}] 0.45 [expr {$xa+0.15}] 2.3
rect metal1 [expr {$xb-0.155}] -2.3 [expr {$xb+0.155}] -1.205
# unused gate pads grown to the minimum metal area
rect metal1 [expr {$xa-0.155}] -1.5 [expr {$xa+0.155}] -1.205
rect metal1 [expr {$xb-0.155}] 1.205 [expr {$xb+0.155}] 1.5
core_via1 $xb -2.1
rect metal2 [expr {$xb-0.15}] -2.3 [expr {$xb+0.15}] -0.45

# pair: odd strips AC, even strips VSS
for {set i 0} {$i < 5} {incr i} {
    set x [expr {$xn - 0.96 + 0.48*$i}]
    if {$i % 2} { core_via1 $x $yac } else { core_via1 $x $yvs }
}
rect metal2 [expr {$xn-1.83}] 0.45 [expr {$xn+1.1}] 1.0
core_via1 [expr {$xn-1.53}] $yvs
# pair gate bars joined outside the ring on the centre side
rect metal1 [expr {$xn-0.385}] 1.91 [expr {$xn+1.95}] 2.14
rect metal1 [expr {$xn-0.865}] -2.14 [expr {$xn+1.95}] -1.91
rect metal1 [expr {$xn+1.65}] 1.82 [expr {$xn+1.95}] 2.22
rect metal1 [expr {$xn+1.65}] -2.22 [expr {$xn+1.95}] -1.82
rect via1   [expr {$xn+1.67}] 1.89 [expr {$xn+1.93}] 2.15
rect via1   [expr {$xn+1.67}] -2.15 [expr {$xn+1.93}] -1.89
rect metal2 [expr {$xn+1.65}] -2.22 [expr {$xn+1.95}] 2.22
save core_half

# two halves, mirrored about x = 0, cross-coupled on metal3
load core_power
place core_half H1 0 0
place_mirrored core_half H2 -19.655 -1.05 0
core_via2 -1.85 $yac
rect metal3 -2.05 -0.925 1.4 -0.525
core_via2 1.2 $yac
core_via2 2.3 $yac
rect metal3 2.1 -0.925 2.5 1.7
rect metal3 -1.4 1.3 2.5 1.7
core_via2 -1.2 1.5
save core_power

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------
# The comparators sit side by side as mirror images, each with its switch
# gate output next to the centre line, and the power stage above them in a
# guard ring of its own. The AC nodes swing a junction drop beyond the rails
# at every edge, so the ring collects what they inject before it reaches
# the comparators.
draw_comp

set comp_width 181.86
set comp_top   22.93
set comp_bottom -125.07
set gap        7.1
set yp         37.0

load rect_core
place_mirrored comp XCMPA 0 $comp_width [expr {-$gap / 2.0}]
place comp XCMPB $gap 0
place core_power XPOWER 0 $yp

# guard ring round the power stage
set ring_x 22.0
set ring_bottom [expr {$yp - 7.4}]
set ring_top    [expr {$yp + 8.0}]
tap_ring p [expr {-$ring_x}] $ring_bottom $ring_x $ring_top 0.6

# switch gates: metal3 down from the power stage, metal2 through the band
foreach side {-1 1} gs {GS1 GS2} {
    set x [expr {$side * 7.8}]
    rect metal2 [expr {$x - 0.2}] [expr {$comp_top - 0.4}] [expr {$x + 0.2}] [expr {$yp - 4.3}]
    box values [expr {$x - 0.2}]um [expr {$yp - 6.0}]um [expr {$x + 0.2}]um [expr {$yp - 5.8}]um
    label $gs c metal2
}

# VSS: both halves of the pair and the ring to metal4, then a metal2 trunk down the centre
set yvss [expr {$ring_bottom + 0.3}]
foreach side {-1 1} {
    set x [expr {$side * 3.8}]
    core_via2 $x [expr {$yp + 0.725}]
    rect via3   [expr {$x - 0.16}] [expr {$yp + 0.565}] [expr {$x + 0.16}] [expr {$yp + 0.885}]
    rect metal4 [expr {$x - 0.3}] $yvss [expr {$x + 0.3}] [expr {$yp + 1.0}]
    core_via1 $x $yvss
    core_via2 $x $yvss
    rect via3   [expr {$x - 0.16}] [expr {$yvss - 0.16}] [expr {$x + 0.16}] [expr {$yvss + 0.16}]
}
rect metal4 -4.1 [expr {$yvss - 0.3}] 4.1 [expr {$yvss + 0.3}]
core_via2 0 $yvss
rect via3 -0.16 [expr {$yvss - 0.16}] 0.16 [expr {$yvss + 0.16}]
rect metal2 -1.0 [expr {$comp_bottom}] 1.0 [expr {$yvss + 0.2}]
foreach side {-1 1} {
    set x [expr {$side * ($gap + 0.25)}]
    core_via1 $x -6.43
    if {$side < 0} {
        rect metal2 $x -6.73 -1.0 -6.13
    } else {
        rect metal2 1.0 -6.73 $x -6.13
    }
}

# ----------------------------------------------------------------------------
# Band above the comparators
# ----------------------------------------------------------------------------
# Comparator pins, in the cell's own coordinates
set pin_ac    62.55
set pin_acb   61.05
set pin_gt    8.85
set pin_y     22.73
set rail_y    21.73
set tap_x     100.0
proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
set y_ac1  24.3
set y_ac2  25.8
set y_vcmp 27.6
set y_top  [expr {$ring_top + 1.0}]

# AC1 to comparator A's AC and comparator B's ACB, AC2 the other way round.
# Only the drop from A's ACB crosses the AC1 bus, on metal4.
set a_ac  [expr {-$gap - $pin_ac}]
set a_acb [expr {-$gap - $pin_acb}]
set b_ac  [expr {$gap + $pin_ac}]
set b_acb [expr {$gap + $pin_acb}]
rect metal3 [expr {$a_ac - 0.2}] [expr {$y_ac1 - 0.3}] [expr {$b_acb + 0.2}] [expr {$y_ac1 + 0.3}]
rect metal3 [expr {$a_acb - 0.2}] [expr {$y_ac2 - 0.3}] [expr {$b_ac + 0.2}] [expr {$y_ac2 + 0.3}]
foreach x [list $a_ac $b_acb] {
    core_via2 $x $pin_y
    rect metal3 [expr {$x - 0.2}] $pin_y [expr {$x + 0.2}] $y_ac1
}
core_via2 $b_ac $pin_y
rect metal3 [expr {$b_ac - 0.2}] $pin_y [expr {$b_ac + 0.2}] $y_ac2
core_via2 $a_acb $pin_y
via3 $a_acb $pin_y
rect metal4 [expr {$a_acb - 0.3}] $pin_y [expr {$a_acb + 0.3}] $y_ac2
via3 $a_acb $y_ac2

# power stage AC and VSW rows out past the well devices; AC on metal4 down
# to its bus and up to the top edge, VSW on metal3 up to the top edge
foreach side {-1 1} ybus [list $y_ac1 $y_ac2] {
    set xa [expr {$side * 20.3}]
    set xv [expr {$side * 21.3}]
    rect metal2 [expr {min($side * 19.0, $side * 20.6)}] [expr {$yp - 1.0}] [expr {max($side * 19.0, $side * 20.6)}] [expr {$yp - 0.45}]
    rect metal2 [expr {min($side * 19.0, $side * 21.6)}] [expr {$yp + 0.45}] [expr {max($side * 19.0, $side * 21.6)}] [expr {$yp + 1.0}]
    core_via2 $xa [expr {$yp - 0.725}]
    via3 $xa [expr {$yp - 0.725}]
    rect metal4 [expr {$xa - 0.3}] $ybus [expr {$xa + 0.3}] $y_top
    via3 $xa $ybus
    core_via2 $xv [expr {$yp + 0.725}]
    rect metal3 [expr {$xv - 0.2}] [expr {$yp + 0.725}] [expr {$xv + 0.2}] $y_top
}

# VCMP: the comparator rails to a metal3 bus and up the left-hand side
set x_vcmp -27.0
rect metal3 [expr {-$tap_x - 0.2}] [expr {$y_vcmp - 0.3}] [expr {$tap_x + 0.2}] [expr {$y_vcmp + 0.3}]
foreach x [list [expr {-$tap_x}] $tap_x] {
    core_via1 $x $rail_y
    core_via2 $x $rail_y
    rect metal3 [expr {$x - 0.2}] $rail_y [expr {$x + 0.2}] $y_vcmp
}
rect metal3 [expr {$x_vcmp - 0.3}] $y_vcmp [expr {$x_vcmp + 0.3}] $y_top

# test outputs on metal2, out past the guard ring and up
foreach side {-1 1} {
    set xg [expr {$side * ($gap + $pin_gt)}]
    set xo [expr {$side * 25.0}]
    rect metal2 [expr {$xg - 0.16}] [expr {$pin_y - 0.2}] [expr {$xg + 0.16}] 29.2
    rect metal2 [expr {min($xg, $xo) - 0.16}] 28.8 [expr {max($xg, $xo) + 0.16}] 29.2
    rect metal2 [expr {$xo - 0.2}] 28.8 [expr {$xo + 0.2}] $y_top
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# each port on top-cell metal over the wire it names
proc port_pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    pin $name $layer $x1 $y1 $x2 $y2
}

set yt1 [expr {$y_top - 0.4}]
port_pin AC1  metal4 -20.6 $yt1 -20.0 $y_top
port_pin AC2  metal4  20.0 $yt1  20.6 $y_top
port_pin VSW1 metal3 -21.5 $yt1 -21.1 $y_top
port_pin VSW2 metal3  21.1 $yt1  21.5 $y_top
port_pin VCMP metal3 [expr {$x_vcmp - 0.3}] $yt1 [expr {$x_vcmp + 0.3}] $y_top
port_pin G1   metal2 -25.2 $yt1 -24.8 $y_top
port_pin G2   metal2  24.8 $yt1  25.2 $y_top
port_pin VSS  metal2 -1.0 $comp_bottom 1.0 [expr {$comp_bottom + 0.6}]

# bias inputs on the outer sides, trim pins on the bottom edge
set xedge [expr {$gap + $comp_width}]
foreach side {-1 1} channel {1 2} {
    set x1 [expr {$side > 0 ? $xedge - 0.4 : -$xedge}]
    set x2 [expr {$side > 0 ? $xedge : -$xedge + 0.4}]
    port_pin IB$channel  metal2 $x1 4.84 $x2 5.10
    port_pin ITR$channel metal2 $x1 6.22 $x2 6.48
    foreach bit {4 3 2 1 0} index {0 1 2 3 4} {
        set xc [expr {$side * ($gap + 168.26 + 0.42 * $index)}]
        port_pin T${channel}_$bit metal2 [expr {$xc - 0.14}] $comp_bottom [expr {$xc + 0.14}] [expr {$comp_bottom + 0.6}]
    }
}

save rect_core

# GDS before the full DRC, which leaves the resistor implant out of a later
# GDS written in the same session
gds write rect_core
drc_report rect_core
quit -noprompt
