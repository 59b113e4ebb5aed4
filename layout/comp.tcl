# ============================================================================
# comp.tcl            Comparator cell comp with one trim_dac
# ============================================================================
# PMOS row above a routing channel, NMOS row below it, and the fast path in a
# cluster of two rows above the PMOS row line with a short channel of its own.
# Every terminal drops a metal1 stub into its channel and every channel net
# has a metal2 track.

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
# A device faces down (gate contact on top, drain and source strips running
# down) in the PMOS row and in the upper cluster row, and faces up in the NMOS
# row and in the lower cluster row. The gate leaves on a bar to one ring side
# and runs along that side to its channel.
proc comp_gen {type} {
    switch $type {
        n    { return sky130_fd_pr__nfet_01v8 }
        nlvt { return sky130_fd_pr__nfet_01v8_lvt }
        p    { return sky130_fd_pr__pfet_01v8 }
        plvt { return sky130_fd_pr__pfet_01v8_lvt }
    }
}

proc comp_faces_down {side} {
    return [expr {$side eq "top" || $side eq "hi"}]
}

# Ring metal: a supply ring beside its rail takes a strap to the rail, every
# other ring a column on the side named by the tie option. A strapped ring
# given a tie option gets a half-length column as well, because full-length
# contacts on two sides meet at the ring corner (mcon spacing).
proc comp_mkmos {cell type w l nf tie side opts} {
    set params [list w $w l $l nf $nf viagb 0 viagt 0 viagl 0 viagr 0]
    if {[comp_faces_down $side]} {
        lappend params topc 1 botc 0
    } else {
        lappend params topc 0 botc 1
    }
    set pmos [expr {[string index $type 0] eq "p"}]
    set tieside [comp_opt $opts tie l]
    if {$pmos && $tie eq "VRECT" && [comp_faces_down $side]} {
        lappend params viagt 100
        if {[dict exists $opts tie]} { lappend params viag$tieside 50 }
    } elseif {!$pmos && $side eq "bottom"} {
        lappend params viagb 100
    } elseif {$tieside eq "l"} {
        lappend params viagl 100
    } elseif {$tieside eq "r"} {
        lappend params viagr 100
    }
    mkdev $cell [comp_gen $type] $params
}

proc comp_opt {opts key default} {
    if {[dict exists $opts $key]} { return [dict get $opts $key] }
    return $default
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

# Record a channel connection: channel, net, x, side of the channel
proc comp_pin {channel net x side} {
    lappend ::comp_pins [list $channel $net [format %.3f $x] $side]
}

# ============================================================================
# Rows
# ============================================================================
# Each entry: name type w l nf {nets} [body] [options], w per finger as the
# generator takes it (the schematic gives the total). nets are left strip,
# gate, right strip for one finger, and outer strips, gate, middle strip for
# two. Options: gate l or r (ring side of the gate column, r by default) and
# tie l, r or none (ring side of the ring column, l by default).
# FEED reserves a slot for a net that leaves the channel through the row,
# RISER a slot in the lower cluster row that joins a cluster track to the main
# channel, SPACE leaves room, GAP sets the next ring gap, WELLGAP separates
# n-wells of different bodies and starts a new well group.
proc comp_row {side entries x0 yedge} {
    set x $x0
    set group 0
    foreach entry $entries {
        lassign $entry name type w l nf nets tie opts
        switch $name {
            FEED {
                set xc [expr {$x + $::comp_feedw / 2.0}]
                lappend ::comp_feeds [list $type $xc $side]
                comp_pin main $type $xc $side
                set x [expr {$x + $::comp_feedw + $::comp_gap}]
                continue
            }
            RISER {
                set xc [expr {$x + $::comp_feedw / 2.0}]
                lappend ::comp_risers [list $type $xc]
                set x [expr {$x + $::comp_feedw + $::comp_gap}]
                continue
            }
            SPACE {
                set x [expr {$x + $type}]
                continue
            }
            GAP {
                set x [expr {$x + $type - $::comp_gap}]
                incr group
                continue
            }
            WELLGAP {
                set x [expr {$x + $::comp_wellgap - $::comp_gap}]
                incr group
                continue
            }
        }
        if {$tie eq ""} {
            set pmos [expr {[string index $type 0] eq "p"}]
            set tie [expr {$pmos ? "VRECT" : "VSS"}]
        }
        set cell comp_[string tolower [string range $name 1 end]]
        comp_mkmos $cell $type $w $l $nf $tie $side $opts
        set geom [comp_geom $cell]
        lassign [dict get $geom ring] rx1 ry1 rx2 ry2
        set ox [expr {$x - $rx1}]
        if {$side eq "top" || $side eq "hi"} {
            set oy [expr {$yedge - $ry1}]
        } else {
            set oy [expr {$yedge - $ry2}]
        }
        load comp
        place $cell $name $ox $oy
        dict set ::comp_dev $name [dict create geom $geom ox $ox oy $oy nets $nets \
            side $side tie $tie type $type opts $opts well $side.$group.$tie]
        set x [expr {$ox + $rx2 + $::comp_gap}]
    }
    return $x
}

# Channel of a device terminal. Cluster devices wire to the cluster channel,
# except gates from the main channel (comp_exits).
proc comp_channel {side net gate} {
    if {$side eq "top" || $side eq "bottom"} { return main }
    if {$gate && $side eq "lo" && $net in $::comp_exits} { return main }
    return local
}

# Side of the channel that a terminal comes from
proc comp_role {side channel} {
    if {$channel eq "main"} {
        return [expr {$side eq "bottom" ? "bottom" : "top"}]
    }
    return [expr {$side eq "hi" ? "top" : "bottom"}]
}

# Stubs of one placed device into its channels
proc comp_wire_device {name} {
    set d [dict get $::comp_dev $name]
    set geom [dict get $d geom]
    set ox [dict get $d ox]
    set oy [dict get $d oy]
    set side [dict get $d side]
    set tie [dict get $d tie]
    set opts [dict get $d opts]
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
            set channel [comp_channel $side $net 0]
            comp_stub $net $x [expr {$oy + ($ylo + $yhi) / 2.0}] $channel [comp_role $side $channel]
        }
        incr index
    }

    # gate bar to one ring side
    lassign [dict get $geom gate] gx1 gy1 gx2 gy2
    set ybar1 [expr {$oy + $gy1 - 0.03}]
    set ybar2 [expr {$oy + $gy2 + 0.03}]
    if {[comp_opt $opts gate r] eq "l"} {
        set xcol [expr {$ox + $rx1 + 0.085}]
        rect metal1 [expr {$xcol - 0.13}] $ybar1 [expr {$ox + $gx2 + 0.03}] $ybar2
    } else {
        set xcol [expr {$ox + $rx2 - 0.085}]
        rect metal1 [expr {$ox + $gx1 - 0.03}] $ybar1 [expr {$xcol + 0.13}] $ybar2
    }
    set channel [comp_channel $side $gatenet 1]
    comp_stub $gatenet $xcol [expr {($ybar1 + $ybar2) / 2.0}] $channel [comp_role $side $channel]

    # ring column of every ring without a strap to its rail
    set pmos [expr {[string index [dict get $d type] 0] eq "p"}]
    set strap [expr {($pmos && $tie eq "VRECT" && [comp_faces_down $side]) || (!$pmos && $side eq "bottom")}]
    set tieside [comp_opt $opts tie l]
    if {(!$strap || [dict exists $opts tie]) && $tieside ne "none"} {
        set x [expr {$tieside eq "l" ? $ox + $rx1 + 0.085 : $ox + $rx2 - 0.085}]
        set channel [expr {$side eq "top" || $side eq "bottom" ? "main" : "local"}]
        comp_stub $tie $x [expr {$oy + ($ry1 + $ry2) / 2.0}] $channel [comp_role $side $channel]
    }
}

# Metal1 from a terminal at (x, y) to its track in the channel
proc comp_stub {net x y channel side} {
    comp_pin $channel $net $x $side
    if {[info exists ::comp_dump] && ![dict exists [comp_table $channel] $net]} { return }
    set ty [comp_track_y $net $channel]
    comp_vstub $x $y $ty
    comp_extend $net $x $channel

    # a stub of the same net from the other side lands close by: share its via
    set key $channel.$net
    if {[dict exists $::comp_vias $key]} {
        foreach xv [dict get $::comp_vias $key] {
            if {abs($x - $xv) < 0.45} {
                rect metal1 [expr {min($x, $xv) - 0.13}] [expr {$ty - 0.16}] \
                            [expr {max($x, $xv) + 0.13}] [expr {$ty + 0.16}]
                return
            }
        }
    }
    comp_via1 $x $ty
    dict lappend ::comp_vias $key $x
}

proc comp_table {channel} {
    return [expr {$channel eq "main" ? $::comp_tracks : $::comp_ltracks}]
}

proc comp_track_y {net channel} {
    set table [comp_table $channel]
    if {![dict exists $table $net]} { error "net $net has no $channel track" }
    set index [dict get $table $net]
    if {$channel eq "local"} {
        return [expr {$::comp_lytop - $::comp_edge - $index * $::comp_pitch}]
    }
    switch $net {
        VRECT   { set index 0.5 }
        VSS     { set index [expr {$index + 1.5}] }
        default { set index [expr {$index + 1}] }
    }
    return [expr {$::comp_ytop - $::comp_edge - $index * $::comp_pitch}]
}

# Track extent, widened by every connection
proc comp_extend {net x channel} {
    set key $channel.$net
    if {[dict exists $::comp_span $key]} {
        lassign [dict get $::comp_span $key] lo hi
        dict set ::comp_span $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set ::comp_span $key [list $x $x]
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

    comp_stub SX $x1 $yt main bottom
    set xsv [expr {$x3 + $rx2 + 0.35}]
    rect metal1 [expr {$x3 - 0.125}] [expr {$yb - 0.4}] [expr {$xsv + 0.13}] [expr {$yb + 0.4}]
    comp_stub SV $xsv $yb main bottom

    # rings to VSS: foot bar and a column up to the VSS track
    set yr [expr {$oy + $ry1}]
    set xvss [expr {$xsv + 0.7}]
    rect metal1 [expr {$x1 + $rx1}] [expr {$yr - 0.6}] [expr {$xvss + 0.13}] [expr {$yr + 0.1}]
    comp_stub VSS $xvss [expr {$yr - 0.3}] main bottom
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
    set yvss [comp_track_y VSS main]
    set yen [comp_track_y EN main]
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
    comp_extend EN [expr {$cx - 4.1}] main
    set ::comp_keepout [list [expr {$cx - 4.6}] [expr {$cy - 1.7}] [expr {$cx + 2.43}] [expr {max($cy + 1.7, $yen + 0.3)}]]
}

# ============================================================================
# Device lists
# ============================================================================
# The logic and the driver stand in the PMOS and NMOS rows on both sides of
# the main channel. The fast path (nodes B, A, AL, SX, DR and C) stands in a
# cluster of two rows above the main channel, the lower one facing up and the
# upper one facing down into a short channel of their own. Only nets that
# leave the cluster reach the main channel, through gate columns or risers.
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
    {XTAIL   p    1    0.35 1 {VRECT ACB SV}}
}

# The bias mirror shares one row segment with a dummy at each end. The
# pull-up stack of C stands in a well of its own at the right-hand end, so
# its drain rises straight into the cluster. The gap before it keeps the
# feeds, trim_dac and its pins where they were.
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
    {XDUMN1  n    1    2    1 {VSS VSS VSS}}
    {XBIAS   n    1    2    2 {VSS IB  IB}}
    {XBDS    n    1    2    2 {VSS IB  ES}}
    {XDUMN2  n    1    2    1 {VSS VSS VSS}}
    {GAP     1.43}
    {XCUP1   p    0.42 15   1 {VRECT AC CU}}
    {XCUP2   p    0.42 15   1 {CU  AC  C}  VRECT {tie none}}
    {FEED    ITR}
    {FEED    VRECT}
    {FEED    SR}
    {FEED    SI}
    {FEED    AC}
}

# Lower cluster row. The sinks stand side by side between two dummies, and
# XALI beside XALS, so each matched pair shares its surroundings. The row
# starts where the drain of XSINKI comes under the drain of XCASI. The space
# before XALS keeps its gate column clear of the SR and SI feeds below.
set comp_lrow_x 136.2
set comp_lrow_h 2.43   ;# tallest ring of the lower cluster row
set comp_lrow {
    {RISER   SR}
    {RISER   SI}
    {XDUMN3  n    1    2    1 {VSS VSS VSS}}
    {XSINKR  n    1    2    2 {VSS IB  A}}
    {XSINKI  n    1    2    2 {VSS IB  B}}
    {XDUMN4  n    1    2    1 {VSS VSS VSS}}
    {XBLK    nlvt 0.42 1    1 {B   ACB VSS}}
    {RISER   C}
    {XALI    n    0.42 4    1 {B   IB  VSS} VSS {gate l tie r}}
    {SPACE   0.5}
    {XALS    n    0.42 4    1 {AL  IB  VSS} VSS {gate l tie r}}
    {RISER   VSS}
    {RISER   SX}
    {RISER   CB}
}

# Upper cluster row. The input devices and their cascodes sit in two wells
# (bodies SR and SI) drawn as translated copies, so each input device has a
# dummy on its left and its own cascode on its right. One ring ties each well.
# The second-stage pair has a well of its own on SX between the clamp and its
# load. The row ends at the block edge.
set comp_urow_x 131.4
set comp_urow {
    {XDUMR   plvt 2    2    1 {SR  SR  SR}  SR}
    {XINREF  plvt 2    2    1 {SR  A   XR}  SR {tie none}}
    {XCASR   plvt 1    0.35 2 {XR  A   A}   SR {tie none}}
    {WELLGAP}
    {XDUMI   plvt 2    2    1 {SI  SI  SI}  SI}
    {XINPUT  plvt 2    2    1 {SI  A   XI}  SI {tie none}}
    {XCASI   plvt 1    0.35 2 {XI  A   B}   SI {tie none}}
    {WELLGAP}
    {XCLR    plvt 1    0.35 1 {AL  AL  A}}
    {XCLA    plvt 0.84 0.5  1 {A   AL  VSS}}
    {XCL     plvt 0.84 0.5  1 {VSS AL  B}}
    {WELLGAP}
    {XAMP    plvt 0.84 0.35 1 {SX  B   C}   SX {gate l tie none}}
    {XAMPR   plvt 0.84 0.35 1 {DR  A   SX}  SX}
    {WELLGAP}
    {XLOAD   n    1    1    1 {C   DR  VSS} VSS {gate l tie r}}
    {XMD     n    1    1    1 {DR  DR  VSS} VSS {tie none}}
    {XSQ1N   nlvt 0.42 0.15 1 {VSS C   CB}  VSS {gate l tie r}}
    {WELLGAP}
    {XSQ1P   p    0.42 0.35 1 {CB  C   VRECT} VRECT {gate l tie r}}
}

# Gate nets that the lower cluster row takes from the main channel
set comp_exits {IB ACB AC}

# ============================================================================
# Channel tracks
# ============================================================================
# Track numbers count down from the top of each channel. Where a top stub and
# a bottom stub share a column, the top stub's net has the lower number.
set comp_tracks {
    VRECT  0
    F      1  BS     1  KP     1  KN     1  SR     1  SX     1
    E      2  DA     2  D2     2  CB     2
    D1     3  CU     3  C      3
    KK     4  ITR    4
    Z      5
    D      6  EN     6  W      6  SI     6
    GT     7  ZN     7  EB     7  IB     7
    ED     8  SV     8
    ACB    9
    WB    10  AC    10
    CC    11
    BLK   12
    DZ    13  KB    13
    K     14
    ES    15
    VSS   16
}

# Empty tracks are kept on both sides of B over its whole run and on both
# sides of A, and C, DR and SX each have at least one quiet side.
set comp_ltracks {
    SR     0  XR     0  XI     0  C      0
    SI     1  VRECT  1
    DR     2  CB     2
    AL     3
    SX     4
    B      5
    A      7
    VSS    9
}

# ============================================================================
# Cell
# ============================================================================
proc draw_comp {} {
    global comp_pitch comp_edge comp_tracks comp_dev
    set ::comp_pins {}
    set ::comp_feeds {}
    set ::comp_risers {}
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

    # main rows, then the cluster. The lower row hangs from the bottom edge
    # of the cluster channel and the upper row stands on its top edge, so
    # every cluster stub is as short as the channel allows.
    load comp
    set xp [comp_row top $::comp_prow 1.5 $::comp_ytop]
    set xn [comp_row bottom $::comp_nrow 1.5 $::comp_ybot]
    set ptop -1e9
    dict for {name d} $comp_dev {
        lassign [dict get $d geom ring] rx1 ry1 rx2 ry2
        set ptop [expr {max($ptop, [dict get $d oy] + $ry2)}]
    }
    set lybot [expr {$::comp_ytop + $::comp_lrow_h}]
    set ltracks [expr {[dict size $::comp_ltracks] ? [tcl::mathfunc::max {*}[dict values $::comp_ltracks]] : 9}]
    set ::comp_lytop [expr {$lybot + 2 * $comp_edge + $ltracks * $comp_pitch}]
    set xl [comp_row lo $::comp_lrow $::comp_lrow_x $lybot]
    set xu [comp_row hi $::comp_urow $::comp_urow_x $::comp_lytop]
    set xend [comp_resistors [expr {$xn + 1.2}] $::comp_ybot]
    set ::comp_xend $xend

    # every cluster ring within its band
    dict for {name d} $comp_dev {
        lassign [dict get $d geom ring] rx1 ry1 rx2 ry2
        set oy [dict get $d oy]
        if {([dict get $d side] eq "lo" && $oy + $ry1 < $::comp_ytop - 0.001) ||
            ([dict get $d side] eq "hi" && $oy + $ry2 > $ptop + 0.001)} {
            error "cluster device $name leaves its band"
        }
    }
    puts "ROWS pmos_end $xp nmos_end $xn lower_end $xl upper_end $xu block_end $xend"
    puts "CLUSTER channel $lybot to $::comp_lytop"

    load comp
    dict for {name d} $comp_dev { comp_wire_device $name }
    foreach riser $::comp_risers {
        lassign $riser net x
        comp_stub $net $x $::comp_ytop main top
        comp_stub $net $x $::comp_ytop local bottom
    }
    # With comp_dump set, only the channel connections are written out, as the
    # input from which the track tables were drawn up.
    if {[info exists ::comp_dump]} {
        set main [open comp_pins.txt w]
        set local [open comp_lpins.txt w]
        foreach pin $::comp_pins {
            lassign $pin channel net x side
            puts [expr {$channel eq "main" ? $main : $local}] [list $net $x $side]
        }
        close $main
        close $local
        return
    }

    # rails, ring straps and merged wells
    set nbot 1e9
    set wells [dict create]
    dict for {name d} $comp_dev {
        lassign [dict get $d geom ring] rx1 ry1 rx2 ry2
        set oy [dict get $d oy]
        if {[dict get $d side] eq "bottom"} {
            set nbot [expr {min($nbot, $oy + $ry1)}]
        }
        if {[string index [dict get $d type] 0] eq "p"} {
            set key [dict get $d well]
            lassign [dict get $d geom well] wx1 wy1 wx2 wy2
            set ox [dict get $d ox]
            dict set wells $key [comp_union [expr {[dict exists $wells $key] ? [dict get $wells $key] : ""}] \
                [list [expr {$ox + $wx1}] [expr {$oy + $wy1}] [expr {$ox + $wx2}] [expr {$oy + $wy2}]]]
        }
    }
    set ::comp_rail_p [list [expr {$ptop + 0.5}] [expr {$ptop + 1.5}]]
    set ::comp_rail_n [list [expr {$nbot - 1.5}] [expr {$nbot - 0.5}]]
    set ::comp_ytopedge [expr {$ptop + 2.2}]
    lassign $::comp_rail_p yp1 yp2
    lassign $::comp_rail_n yn1 yn2
    rect metal1 1.5 $yp1 $xend $yp2
    rect metal1 0.0 $yn1 $xn $yn2
    dict for {key box} $wells {
        # one n-well for each body net in each row group
        lassign $box x1 y1 x2 y2
        rect nwell $x1 $y1 $x2 $y2
    }
    dict for {name d} $comp_dev {
        lassign [dict get $d geom ring] rx1 ry1 rx2 ry2
        set ox [dict get $d ox]
        set oy [dict get $d oy]
        set xc [expr {$ox + ($rx1 + $rx2) / 2.0}]
        set pmos [expr {[string index [dict get $d type] 0] eq "p"}]
        set side [dict get $d side]
        if {$pmos && [dict get $d tie] eq "VRECT" && [comp_faces_down $side]} {
            rect metal1 [expr {$xc - 0.25}] [expr {$oy + $ry2 - 0.1}] [expr {$xc + 0.25}] $yp1
        } elseif {!$pmos && $side eq "bottom"} {
            rect metal1 [expr {$xc - 0.25}] $yn2 [expr {$xc + 0.25}] [expr {$oy + $ry1 + 0.1}]
        }
    }

    # supply tracks to the rails past the row ends
    set xv [expr {$xp + 0.5}]
    comp_vstub $xv [comp_track_y VRECT main] $yp1
    comp_via1 $xv [comp_track_y VRECT main]
    comp_extend VRECT $xv main
    set xs [expr {$xn + 0.5}]
    comp_vstub $xs [comp_track_y VSS main] $yn2
    comp_via1 $xs [comp_track_y VSS main]
    comp_extend VSS $xs main
    rect metal1 [expr {$xn - 0.5}] $yn1 [expr {$xs + 0.13}] $yn2

    lassign [dict get $::comp_span main.EN] enlo enhi
    comp_capacitor $enlo

    # feeds through the rows, metal2 from the via to the block edge
    foreach feed $::comp_feeds {
        lassign $feed net x side
        set ty [comp_track_y $net main]
        comp_extend $net $x main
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

    # tracks of both channels
    foreach net {IB ITR} { comp_extend $net [expr {$xend - 0.2}] main }
    dict for {key span} $::comp_span {
        lassign [split $key .] channel net
        lassign $span lo hi
        set ty [comp_track_y $net $channel]
        set w 0.13
        if {$channel eq "main" && ($net eq "VRECT" || $net eq "VSS")} { set w 0.36 }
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
        set ty [comp_track_y $net main]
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
