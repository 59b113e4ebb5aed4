# ============================================================================
# comp.tcl            Comparator cell comp with one trim_dac
# ============================================================================
# PMOS row above a routing channel, NMOS row below it. Every terminal drops a
# metal1 stub into the channel and every channel net has a metal2 track.

set comp_dir [file dirname [file normalize [info script]]]
source [file join $comp_dir common.tcl]
source [file join $comp_dir trim_dac.tcl]

# ============================================================================
# Grid
# ============================================================================
set comp_pitch    0.46   ;# channel track pitch
set comp_edge     0.60   ;# channel edge to the first track centre
set comp_gap      0.30   ;# between guard rings in a row
set comp_wellgap  1.75   ;# between guard rings of separate n-wells
set comp_feedw    1.20   ;# feed slot in a row
set comp_stub     0.26   ;# stub and via1 width
set comp_band     0.55   ;# pitch of the metal1 jogs above trim_dac

# ============================================================================
# Device generators
# ============================================================================
# PMOS have the gate contact on top and the well tap metal on top, so the
# drain and source strips run straight down into the channel. NMOS are the
# mirror image. The gate leaves on a bar to the right-hand ring side and down
# (or up) that side.
proc comp_gen {type} {
    switch $type {
        n    { return sky130_fd_pr__nfet_01v8 }
        nlvt { return sky130_fd_pr__nfet_01v8_lvt }
        p    { return sky130_fd_pr__pfet_01v8 }
        plvt { return sky130_fd_pr__pfet_01v8_lvt }
    }
}

proc comp_mkmos {cell type w l nf tie} {
    set params [list w $w l $l nf $nf]
    if {[string index $type 0] eq "p"} {
        lappend params topc 1 botc 0
        if {$tie eq "VRECT"} { lappend params viagt 100 } else { lappend params viagl 100 }
    } else {
        lappend params topc 0 botc 1 viagb 100
    }
    mkdev $cell [comp_gen $type] $params
}

# Contact columns, gate contacts and ring of a device cell, read back from its
# .mag in um
proc comp_geom {cell} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set layer ""
    set columns [dict create]
    set gate {}
    set ring {}
    set ends {}
    set well {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[lindex $line 0] ne "rect"} { continue }
        lassign [lmap v [lrange $line 1 4] {expr {$v * 0.005}}] x1 y1 x2 y2
        switch $layer {
            ndiffc - pdiffc {
                set xc [format %.3f [expr {($x1 + $x2) / 2.0}]]
                if {[dict exists $columns $xc]} {
                    lassign [dict get $columns $xc] lo hi
                    dict set columns $xc [list [expr {min($lo, $y1)}] [expr {max($hi, $y2)}]]
                } else {
                    dict set columns $xc [list $y1 $y2]
                }
            }
            polycont { set gate [comp_union $gate [list $x1 $y1 $x2 $y2]] }
            nwell { set well [comp_union $well [list $x1 $y1 $x2 $y2]] }
            psubdiff - nsubdiff - psubdiffcont - nsubdiffcont {
                set ring [comp_union $ring [list $x1 $y1 $x2 $y2]]
            }
            xpolycontact { lappend ends [list $x1 $y1 $x2 $y2] }
        }
    }
    set sorted {}
    foreach xc [lsort -real [dict keys $columns]] {
        lappend sorted [concat $xc [dict get $columns $xc]]
    }
    return [dict create columns $sorted gate $gate ring $ring ends $ends well $well]
}

proc comp_union {a b} {
    if {$a eq ""} { return $b }
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
                 [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

# ============================================================================
# Drawing helpers
# ============================================================================
proc comp_via1 {x y} {
    set h [expr {$::comp_stub / 2.0}]
    rect metal1 [expr {$x - $h}] [expr {$y - $h - 0.03}] [expr {$x + $h}] [expr {$y + $h + 0.03}]
    rect via1   [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect metal2 [expr {$x - $h - 0.03}] [expr {$y - $h}] [expr {$x + $h + 0.03}] [expr {$y + $h}]
}

# Vertical metal1 stub centred on x
proc comp_vstub {x y1 y2} {
    set h [expr {$::comp_stub / 2.0}]
    rect metal1 [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# Record a channel connection: net, x, side of the channel (top or bottom)
proc comp_pin {net x side} {
    lappend ::comp_pins [list $net [format %.3f $x] $side]
}

# ============================================================================
# Rows
# ============================================================================
# Each entry: name type w l nf {nets} [body], w per finger as the generator
# takes it (the schematic gives the total). nets are left strip, gate, right
# strip for one finger, and outer strips, gate, middle strip for two. FEED
# reserves a slot for a net that leaves the channel through the row, SPACE
# leaves room, WELLGAP separates n-wells of different bodies.
proc comp_row {side entries x0 yedge} {
    set x $x0
    foreach entry $entries {
        lassign $entry name type w l nf nets tie
        switch $name {
            FEED {
                set xc [expr {$x + $::comp_feedw / 2.0}]
                lappend ::comp_feeds [list $type $xc $side]
                comp_pin $type $xc $side
                set x [expr {$x + $::comp_feedw + $::comp_gap}]
                continue
            }
            SPACE {
                set x [expr {$x + $type}]
                continue
            }
            WELLGAP {
                set x [expr {$x + $::comp_wellgap - $::comp_gap}]
                continue
            }
        }
        if {$tie eq ""} { set tie [expr {$side eq "top" ? "VRECT" : "VSS"}] }
        set cell comp_[string tolower [string range $name 1 end]]
        comp_mkmos $cell $type $w $l $nf $tie
        set geom [comp_geom $cell]
        lassign [dict get $geom ring] rx1 ry1 rx2 ry2
        set ox [expr {$x - $rx1}]
        if {$side eq "top"} { set oy [expr {$yedge - $ry1}] } else { set oy [expr {$yedge - $ry2}] }
        load comp
        place $cell $name $ox $oy
        dict set ::comp_dev $name [dict create geom $geom ox $ox oy $oy nets $nets \
            side $side tie $tie]
        set x [expr {$ox + $rx2 + $::comp_gap}]
    }
    return $x
}

# Stubs of one placed device into the channel
proc comp_wire_device {name} {
    set d [dict get $::comp_dev $name]
    set geom [dict get $d geom]
    set ox [dict get $d ox]
    set oy [dict get $d oy]
    set side [dict get $d side]
    set tie [dict get $d tie]
    lassign [dict get $d nets] left gatenet right
    lassign [dict get $geom ring] rx1 ry1 rx2 ry2
    set columns [dict get $geom columns]
    set ncol [llength $columns]
    set index 0
    foreach column $columns {
        lassign $column xc ylo yhi
        if {$ncol == 2} {
            set net [expr {$index == 0 ? $left : $right}]
        } else {
            set net [expr {$index % 2 == 0 ? $left : $right}]
        }
        set x [expr {$ox + $xc}]
        if {$net eq "G"} {
            # driver output straight onto the wide G bus
            rect metal1 $::comp_gbus_x2 [expr {$oy + $ylo}] [expr {$x + 0.115}] [expr {$oy + $yhi}]
        } else {
            comp_stub $net $x [expr {$oy + ($ylo + $yhi) / 2.0}] $side
        }
        incr index
    }

    # gate bar to the right-hand ring side
    lassign [dict get $geom gate] gx1 gy1 gx2 gy2
    set xcol [expr {$ox + $rx2 - 0.085}]
    set ybar1 [expr {$oy + $gy1 - 0.03}]
    set ybar2 [expr {$oy + $gy2 + 0.03}]
    rect metal1 [expr {$ox + $gx1 - 0.03}] $ybar1 [expr {$xcol + 0.13}] $ybar2
    comp_stub $gatenet $xcol [expr {($ybar1 + $ybar2) / 2.0}] $side

    # well tap of the source-tied wells on the left-hand ring side
    if {$side eq "top" && $tie ne "VRECT"} {
        comp_stub $tie [expr {$ox + $rx1 + 0.085}] [expr {$oy + ($ry1 + $ry2) / 2.0}] $side
    }
}

# Metal1 from a device terminal at (x, y) to its channel track
proc comp_stub {net x y side} {
    comp_pin $net $x $side
    if {[info exists ::comp_dump] && ![dict exists $::comp_tracks $net]} { return }
    set ty [comp_track_y $net]
    comp_vstub $x $y $ty
    comp_extend $net $x

    # a stub of the same net from the other side lands close by: share its via
    if {[dict exists $::comp_vias $net]} {
        foreach xv [dict get $::comp_vias $net] {
            if {abs($x - $xv) < 0.45} {
                rect metal1 [expr {min($x, $xv) - 0.13}] [expr {$ty - 0.16}] \
                            [expr {max($x, $xv) + 0.13}] [expr {$ty + 0.16}]
                return
            }
        }
    }
    comp_via1 $x $ty
    dict lappend ::comp_vias $net $x
}

proc comp_track_y {net} {
    if {![dict exists $::comp_tracks $net]} { error "net $net has no channel track" }
    set index [dict get $::comp_tracks $net]
    switch $net {
        VRECT   { set index 0.5 }
        VSS     { set index [expr {$index + 1.5}] }
        default { set index [expr {$index + 1}] }
    }
    return [expr {$::comp_ytop - $::comp_edge - $index * $::comp_pitch}]
}

# Track extent, widened by every connection
proc comp_extend {net x} {
    if {[dict exists $::comp_span $net]} {
        lassign [dict get $::comp_span $net] lo hi
        dict set ::comp_span $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set ::comp_span $net [list $x $x]
    }
}

# ============================================================================
# Tail resistor and blanking capacitor
# ============================================================================
# XRS3, XRS2 and XRS1 stand in that order past the right-hand end of the NMOS
# row, heads level with the NMOS rings, and hang down beside trim_dac. SX
# enters at the head of XRS3, so the pair's tail node stays short, and SV
# comes down a metal1 column to the foot of XRS1.
proc comp_resistors {xleft ytop} {
    mkdev comp_rs sky130_fd_pr__res_high_po_0p35 {w 0.35 l 44 viagb 100}
    set geom [comp_geom comp_rs]
    lassign [dict get $geom ring] rx1 ry1 rx2 ry2
    set ends [lsort -real -index 1 [dict get $geom ends]]
    lassign [lindex $ends 0] ex1 bot1 ex2 bot2
    lassign [lindex $ends end] ex1 top1 ex2 top2
    set oy [expr {$ytop - $ry2}]
    set pitch [expr {$rx2 - $rx1 + 0.4}]
    load comp
    set xs {}
    foreach name {XRS3 XRS2 XRS1} index {0 1 2} {
        set ox [expr {$xleft - $rx1 + $index * $pitch}]
        place comp_rs $name $ox $oy
        lappend xs $ox
    }
    lassign $xs x1 x2 x3
    set yt [expr {$oy + ($top1 + $top2) / 2.0}]
    set yb [expr {$oy + ($bot1 + $bot2) / 2.0}]

    # SY at the foot, ST at the head
    rect metal1 [expr {$x1 - 0.125}] [expr {$yb - 0.4}] [expr {$x2 + 0.125}] [expr {$yb + 0.4}]
    rect metal1 [expr {$x2 - 0.125}] [expr {$yt - 0.4}] [expr {$x3 + 0.125}] [expr {$yt + 0.4}]

    comp_stub SX $x1 $yt bottom
    set xsv [expr {$x3 + $rx2 + 0.35}]
    rect metal1 [expr {$x3 - 0.125}] [expr {$yb - 0.4}] [expr {$xsv + 0.13}] [expr {$yb + 0.4}]
    comp_stub SV $xsv $yb bottom

    # rings to VSS: foot bar and a column up to the VSS track
    set yr [expr {$oy + $ry1}]
    set xvss [expr {$xsv + 0.7}]
    rect metal1 [expr {$x1 + $rx1}] [expr {$yr - 0.6}] [expr {$xvss + 0.13}] [expr {$yr + 0.1}]
    comp_stub VSS $xvss [expr {$yr - 0.3}] bottom
    return [expr {$xvss + 0.5}]
}

# ============================================================================
# trim_dac
# ============================================================================
# trim_dac is mirrored, so its top pins (VSS, ITR, VRECT, SREF, SIN, AC from
# left to right) come under the feeds at the right-hand end of the NMOS row.
# Each feed drops on metal2, crosses to its pin on a metal1 jog of its own
# and drops again on metal2.
proc comp_trim_pins {} {
    set file [open trim_dac.mag]
    set text [read $file]
    close $file
    set pins [dict create]
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "rlabel" && [lindex $line 1] eq "metal2"} {
            lassign [lrange $line 2 5] x1 y1 x2 y2
            dict lappend pins [lindex $line end] [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    foreach name {AC SIN SREF VRECT ITR VSS T0 T1 T2 T3 T4} {
        if {![dict exists $pins $name]} { error "trim_dac has no metal2 pin $name" }
    }
    return $pins
}

proc comp_trim {xright ytop} {
    draw_trim_dac
    set pins [comp_trim_pins]
    load trim_dac
    select top cell
    lassign [lmap v [box values] {expr {$v * 0.005}}] bx1 by1 bx2 by2
    set width [expr {$bx2 - $bx1}]
    set height [expr {$by2 - $by1}]
    set ox [expr {$xright - $width}]
    set oy [expr {$ytop - $height}]
    load comp
    place trim_dac XTRIM $ox $oy sideways
    set ::comp_trimbox [list $ox $oy $xright $ytop]

    # mirrored pin centre in comp coordinates: sideways flips the instance
    # about the middle of its drawn box
    set xpin [dict create]
    set bottom {}
    dict for {name boxes} $pins {
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            set xc [expr {$ox + $bx1 + $bx2 - ($x1 + $x2) / 2.0}]
            if {$y2 > $by2 - 0.01} {
                dict set xpin $name $xc
            } else {
                lappend bottom [list $name $xc [expr {$oy + $y1 - $by1}] [expr {$oy + $y2 - $by1}]]
            }
        }
    }
    set ::comp_trim_bottom $bottom
    return $xpin
}

# Feed at x to trim pin at xpin, jog at level y. The vias at the pins keep
# their metal2 within 0.26 um across, as the pins are on a 0.42 um pitch.
proc comp_trim_link {x xpin y ytop ybot} {
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] $ytop
    comp_via1 $x $y
    rect metal1 [expr {min($x, $xpin) - 0.16}] [expr {$y - 0.13}] [expr {max($x, $xpin) + 0.16}] [expr {$y + 0.13}]
    comp_narrow_via $xpin $y
    rect metal2 [expr {$xpin - 0.14}] $ybot [expr {$xpin + 0.14}] [expr {$y + 0.16}]
}

proc comp_narrow_via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# MIM capacitor over the channel. The bottom plate lands on the VSS track,
# the top plate reaches the EN track through a metal3 island on its left.
proc comp_capacitor {xen} {
    mkdev comp_cap sky130_fd_pr__cap_mim_m3_1 {w 3 l 3}
    set yvss [comp_track_y VSS]
    set yen [comp_track_y EN]
    set cx [expr {$xen + 4.3}]
    set cy [expr {$yvss + 1.45}]
    load comp
    place comp_cap XBDC $cx $cy

    # the island keeps 1.34 um from the capacitor and 0.4 um from the plate
    rect metal4 [expr {$cx - 4.6}] [expr {$cy - 0.3}] [expr {$cx - 1.9}] [expr {$cy + 0.3}]
    rect metal3 [expr {$cx - 4.6}] [expr {$cy - 0.4}] [expr {$cx - 3.6}] [expr {$yen + 0.3}]
    rect via3   [expr {$cx - 4.5}] [expr {$cy - 0.16}] [expr {$cx - 4.18}] [expr {$cy + 0.16}]
    rect via2   [expr {$cx - 4.24}] [expr {$yen - 0.14}] [expr {$cx - 3.96}] [expr {$yen + 0.14}]
    rect metal2 [expr {$cx - 4.4}] [expr {$yen - 0.18}] [expr {$cx - 3.8}] [expr {$yen + 0.18}]
    rect via2   [expr {$cx + 1.16}] [expr {$yvss - 0.14}] [expr {$cx + 1.44}] [expr {$yvss + 0.14}]
    comp_extend EN [expr {$cx - 4.1}]
    set ::comp_keepout [list [expr {$cx - 4.6}] [expr {$cy - 1.7}] [expr {$cx + 2.43}] [expr {max($cy + 1.7, $yen + 0.3)}]]
}

# ============================================================================
# Device lists
# ============================================================================
# Matching: the input pair and its cascodes sit in two wells (bodies SI and
# SR) mirrored about the gap between them. Each well holds a dummy on the gap
# side, so both input devices see a dummy on one side and their own cascode
# on the other. The second-stage pair has a well of its own on SX, between
# XCL and XCASI, so that node B stays short.
# The bias mirror devices share one row segment with a dummy at each end.
set comp_prow {
    {XDR3P   plvt 10   0.35 1 {G   F   VRECT}}
    {XDR2P   p    3    0.35 1 {F   E   VRECT}}
    {XDR1P   plvt 1    0.35 1 {E   D   VRECT}}
    {FEED    GT}
    {XNDAP   plvt 1    0.35 1 {VRECT ACB DA}}
    {XND1P   p    1    0.35 1 {DA  CC  D1}}
    {XNDZP   p    0.42 0.35 1 {D1  Z   DA}}
    {XND2P   plvt 1    0.35 1 {D1  BLK D2}}
    {XND3P   plvt 1    0.35 1 {D2  KK  D}}
    {XBD1P   p    0.42 0.35 1 {VRECT F EN}}
    {XBD2P   p    0.42 1    1 {VRECT EN EB}}
    {XBD3P   p    0.42 0.35 1 {VRECT EB ED}}
    {XZP1    p    0.42 0.35 1 {VRECT F Z}}
    {XZP2    p    0.42 0.35 1 {Z   ED  VRECT}}
    {XWSET   p    0.42 0.35 1 {VRECT ED W}}
    {XWIP    plvt 0.42 0.35 1 {VRECT W WB}}
    {XBSET1  p    0.42 0.35 1 {VRECT WB BS}}
    {XBSET2  p    0.42 0.35 1 {BS  CB  BLK}}
    {XSQ2P   plvt 1    0.35 1 {VRECT CB CC}}
    {XKB1P   plvt 0.42 0.35 1 {VRECT K KB}}
    {XKB2P   p    0.42 0.35 1 {VRECT KB KK}}
    {XKP1    plvt 0.42 4    1 {VRECT KP KP}}
    {XKP2    plvt 0.42 4    1 {VRECT KP K}}
    {FEED    ACB}
    {FEED    AC}
    {SPACE   21.7}
    {XCUP1   p    0.42 15   1 {VRECT AC CU}}
    {XCUP2   p    0.42 15   1 {CU  AC  C}}
    {XSQ1P   p    0.42 0.35 1 {VRECT C CB}}
    {XTAIL   p    1    0.35 1 {VRECT ACB SV}}
    {XCLR    plvt 1    0.35 1 {AL  AL  A}}
    {XCLA    plvt 0.84 0.5  1 {A   AL  VSS}}
    {XCL     plvt 0.84 0.5  1 {VSS AL  B}}
    {WELLGAP}
    {XAMPR   plvt 0.84 0.35 1 {DR  A   SX} SX}
    {XAMP    plvt 0.84 0.35 1 {SX  B   C}  SX}
    {WELLGAP}
    {XCASI   plvt 1    0.35 2 {XI  A   B}  SI}
    {XINPUT  plvt 2    2    1 {XI  A   SI} SI}
    {XDUMI   plvt 2    2    1 {SI  SI  SI} SI}
    {WELLGAP}
    {XDUMR   plvt 2    2    1 {SR  SR  SR} SR}
    {XINREF  plvt 2    2    1 {SR  A   XR} SR}
    {XCASR   plvt 1    0.35 2 {XR  A   A}  SR}
}

set comp_nrow {
    {XDR3N   nlvt 4    0.15 1 {G   F   VSS}}
    {XDR2N   nlvt 1.5  0.15 1 {F   E   VSS}}
    {XDR1N   nlvt 0.5  0.15 1 {E   D   VSS}}
    {XGT     n    1    0.15 1 {GT  F   VSS}}
    {XNDAN   n    0.42 0.15 1 {VSS ACB D}}
    {XND3N   nlvt 0.42 0.15 1 {D   KK  VSS}}
    {XND2N   nlvt 0.42 0.15 1 {VSS BLK D}}
    {XND1N   nlvt 0.84 0.15 1 {D   CC  DZ}}
    {XNDZN   nlvt 0.84 0.15 1 {DZ  Z   VSS}}
    {XZN1    nlvt 0.42 0.15 1 {Z   F   ZN}}
    {XZN2    nlvt 0.42 0.15 1 {ZN  ED  VSS}}
    {XBD3N   n    0.42 0.15 1 {VSS EB  ED}}
    {XBD2N   n    0.42 1    1 {VSS EN  EB}}
    {XBD1N   n    0.42 0.15 1 {EN  F   ES}}
    {XWCLR   n    0.42 0.15 1 {W   ACB VSS}}
    {XWIN    n    0.42 1    1 {VSS W   WB}}
    {XBCLR   n    0.42 0.15 1 {BLK ACB VSS}}
    {XSQ2N   nlvt 0.42 0.15 1 {VSS CB  CC}}
    {XKB1N   n    0.42 1    1 {KB  K   VSS}}
    {XKB2N   nlvt 0.42 0.15 1 {VSS KB  KK}}
    {XKSINK  n    0.5  20   1 {K   IB  VSS}}
    {XKN1    n    0.5  20   1 {KP  ITR KN}}
    {XKN2    n    0.5  20   1 {KN  ITR VSS}}
    {XSQ1N   nlvt 0.42 0.15 1 {VSS C   CB}}
    {XMD     n    1    1    1 {VSS DR  DR}}
    {XLOAD   n    1    1    1 {VSS DR  C}}
    {XALS    n    0.42 4    1 {AL  IB  VSS}}
    {XALI    n    0.42 4    1 {VSS IB  B}}
    {XBLK    nlvt 0.42 1    1 {B   ACB VSS}}
    {XDUMN1  n    1    2    1 {VSS VSS VSS}}
    {XSINKI  n    1    2    2 {VSS IB  B}}
    {XSINKR  n    1    2    2 {VSS IB  A}}
    {XBIAS   n    1    2    2 {VSS IB  IB}}
    {XBDS    n    1    2    2 {VSS IB  ES}}
    {XDUMN2  n    1    2    1 {VSS VSS VSS}}
    {FEED    ITR}
    {FEED    VRECT}
    {FEED    SR}
    {FEED    SI}
    {FEED    AC}
}

# ============================================================================
# Channel tracks
# ============================================================================
# Track numbers count down from the top of the channel. Where a top stub and a
# bottom stub share a column, the top stub's net has the lower number.
set comp_tracks {
    VRECT  0
    F      1  BS     1  KP     1  KN     1  CU     1  C      1  SI     1
    E      2  DA     2  D2     2  CB     2  SV     2
    D1     3  AC     3
    KK     4  ITR    4
    Z      5  DR     5  XI     5  SR     5
    D      6  EN     6  W      6  AL     6  SX     6
    GT     7  ZN     7  EB     7  IB     7
    ED     8  A      8
    ACB    9  XR     9
    ES    10
    WB    11  B     11
    CC    12
    BLK   13
    DZ    14  KB    14
    K     15
    VSS   16
}

# ============================================================================
# Cell
# ============================================================================
proc draw_comp {} {
    global comp_pitch comp_edge comp_tracks comp_dev
    set ::comp_pins {}
    set ::comp_feeds {}
    set ::comp_dev [dict create]
    set trimfeeds [dict create]
    set ::comp_span [dict create]
    set ::comp_vias [dict create]

    # supply tracks are 0.72 um wide and take one and a half pitches
    set last [tcl::mathfunc::max {*}[dict values $comp_tracks]]
    set height [expr {2 * $comp_edge + ($last + 1.5) * $comp_pitch}]
    set ::comp_ybot 0.0
    set ::comp_ytop $height
    set ::comp_gbus_x1 0.0
    set ::comp_gbus_x2 1.0

    # rows
    load comp
    set xp [comp_row top $::comp_prow 1.5 $::comp_ytop]
    set xn [comp_row bottom $::comp_nrow 1.5 $::comp_ybot]
    set xend [comp_resistors [expr {$xn + 1.2}] $::comp_ybot]
    set ::comp_xend $xend
    puts "ROWS pmos_end $xp nmos_end $xn block_end $xend"

    load comp
    dict for {name d} $comp_dev { comp_wire_device $name }
    # With comp_dump set, only the channel connections are written out, as the
    # input from which the track table was drawn up.
    if {[info exists ::comp_dump]} {
        set file [open comp_pins.txt w]
        foreach pin $::comp_pins { puts $file $pin }
        close $file
        return
    }

    # rails, ring straps and merged wells
    set ptop -1e9
    set nbot 1e9
    set wells [dict create]
    dict for {name d} $comp_dev {
        lassign [dict get $d geom ring] rx1 ry1 rx2 ry2
        set oy [dict get $d oy]
        if {[dict get $d side] eq "top"} {
            set ptop [expr {max($ptop, $oy + $ry2)}]
            set tie [dict get $d tie]
            lassign [dict get $d geom well] wx1 wy1 wx2 wy2
            set ox [dict get $d ox]
            dict set wells $tie [comp_union [expr {[dict exists $wells $tie] ? [dict get $wells $tie] : ""}] \
                [list [expr {$ox + $wx1}] [expr {$oy + $wy1}] [expr {$ox + $wx2}] [expr {$oy + $wy2}]]]
        } else {
            set nbot [expr {min($nbot, $oy + $ry1)}]
        }
    }
    set ::comp_rail_p [list [expr {$ptop + 0.5}] [expr {$ptop + 1.5}]]
    set ::comp_rail_n [list [expr {$nbot - 1.5}] [expr {$nbot - 0.5}]]
    set ::comp_ytopedge [expr {$ptop + 2.2}]
    lassign $::comp_rail_p yp1 yp2
    lassign $::comp_rail_n yn1 yn2
    rect metal1 1.5 $yp1 $xend $yp2
    rect metal1 0.0 $yn1 $xn $yn2
    dict for {tie box} $wells {
        # one n-well for each body net
        lassign $box x1 y1 x2 y2
        rect nwell $x1 $y1 $x2 $y2
    }
    dict for {name d} $comp_dev {
        lassign [dict get $d geom ring] rx1 ry1 rx2 ry2
        set ox [dict get $d ox]
        set oy [dict get $d oy]
        set xc [expr {$ox + ($rx1 + $rx2) / 2.0}]
        if {[dict get $d side] eq "top"} {
            if {[dict get $d tie] eq "VRECT"} {
                rect metal1 [expr {$xc - 0.25}] [expr {$oy + $ry2 - 0.1}] [expr {$xc + 0.25}] $yp1
            }
        } else {
            rect metal1 [expr {$xc - 0.25}] $yn2 [expr {$xc + 0.25}] [expr {$oy + $ry1 + 0.1}]
        }
    }

    # supply tracks to the rails past the row ends
    set xv [expr {$xp + 0.5}]
    comp_vstub $xv [comp_track_y VRECT] $yp1
    comp_via1 $xv [comp_track_y VRECT]
    comp_extend VRECT $xv
    set xs [expr {$xn + 0.5}]
    comp_vstub $xs [comp_track_y VSS] $yn2
    comp_via1 $xs [comp_track_y VSS]
    comp_extend VSS $xs
    rect metal1 [expr {$xn - 0.5}] $yn1 [expr {$xs + 0.13}] $yn2

    lassign [dict get $::comp_span EN] enlo enhi
    comp_capacitor $enlo

    # feeds through the rows, metal2 from the via to the block edge
    foreach feed $::comp_feeds {
        lassign $feed net x side
        set ty [comp_track_y $net]
        comp_extend $net $x
        if {$side eq "top"} {
            set yv [expr {$yp1 - 0.45}]
            comp_vstub $x $ty $yv
            comp_via1 $x $ty
            comp_via1 $x $yv
            rect metal2 [expr {$x - 0.16}] $yv [expr {$x + 0.16}] $::comp_ytopedge
        } else {
            set yv [expr {$yn2 + 0.45}]
            comp_vstub $x $ty $yv
            comp_via1 $x $ty
            comp_via1 $x $yv
            dict set trimfeeds $net $x
        }
    }

    # trim_dac below the VSS rail, its AC pin under the AC feed
    set nets {AC SI SR VRECT ITR}
    set ytrim [expr {$yn1 - 0.4 - ([llength $nets] + 1) * $::comp_band}]
    set mirrored [comp_trim 0 $ytrim]
    set shift [expr {[dict get $trimfeeds AC] - [dict get $mirrored AC]}]
    load comp
    select cell XTRIM
    move e ${shift}um
    select clear
    lassign $::comp_trimbox tx1 ty1 tx2 ty2
    set ::comp_trimbox [list [expr {$tx1 + $shift}] $ty1 [expr {$tx2 + $shift}] $ty2]
    set ::comp_trim_bottom [lmap pin $::comp_trim_bottom {
        lassign $pin name x y1 y2
        list $name [expr {$x + $shift}] $y1 $y2
    }]
    set level 0
    foreach net $nets pinnet {AC SIN SREF VRECT ITR} {
        set xpin [expr {[dict get $mirrored $pinnet] + $shift}]
        set y [expr {$yn1 - 0.4 - $level * $::comp_band}]
        comp_trim_link [dict get $trimfeeds $net] $xpin $y [expr {$yn2 + 0.45}] $ytrim
        incr level
    }
    set xpin [expr {[dict get $mirrored VSS] + $shift}]
    comp_narrow_via $xpin [expr {($yn1 + $yn2) / 2.0}]
    rect metal2 [expr {$xpin - 0.14}] $ytrim [expr {$xpin + 0.14}] [expr {($yn1 + $yn2) / 2.0}]

    # tracks
    foreach net {IB ITR} { comp_extend $net [expr {$xend - 0.2}] }
    dict for {net span} $::comp_span {
        lassign $span lo hi
        set ty [comp_track_y $net]
        set w [expr {$net eq "VRECT" || $net eq "VSS" ? 0.36 : 0.13}]
        rect metal2 [expr {$lo - 0.2}] [expr {$ty - $w}] [expr {$hi + 0.2}] [expr {$ty + $w}]
    }

    # G bus, 1 um of metal1 up the left side
    set gtop $::comp_ytopedge
    rect metal1 $::comp_gbus_x1 [expr {$nbot + 0.2}] $::comp_gbus_x2 $gtop
    rect via1 0.3 [expr {$gtop - 0.5}] 0.7 [expr {$gtop - 0.1}]
    rect metal2 0.0 [expr {$gtop - 0.6}] 1.0 $gtop

    comp_pins
    save comp
}

# Port labels on the outline
proc comp_pins {} {
    set top $::comp_ytopedge
    pin G metal2 0.0 [expr {$top - 0.4}] 1.0 $top
    foreach feed $::comp_feeds {
        lassign $feed net x side
        if {$side eq "top"} {
            pin $net metal2 [expr {$x - 0.16}] [expr {$top - 0.4}] [expr {$x + 0.16}] $top
        }
    }
    foreach pin $::comp_trim_bottom {
        lassign $pin net x y1 y2
        if {$net ne "VSS"} {
            pin $net metal2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
        }
    }
    foreach net {IB ITR} {
        set ty [comp_track_y $net]
        pin $net metal2 [expr {$::comp_xend - 0.4}] [expr {$ty - 0.13}] $::comp_xend [expr {$ty + 0.13}]
    }
    lassign $::comp_rail_p y1 y2
    pin VRECT metal1 [expr {$::comp_xend - 0.5}] $y1 $::comp_xend $y2
    lassign $::comp_rail_n y1 y2
    pin VSS metal1 0.0 $y1 0.5 $y2
}

if {[file tail [info script]] eq [file tail [lindex $::argv end]]} {
    # GDS before DRC: after drc style drc(full) Magic wrote the high-po
    # resistors as n-poly resistors
    draw_comp
    gds write comp
    drc_report comp
    quit -noprompt
}
