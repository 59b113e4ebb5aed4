# ============================================================================
# rect_core.tcl       Rectifier core: switches, NMOS pair, two comparators
# ============================================================================

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir common.tcl]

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

