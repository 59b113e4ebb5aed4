# ============================================================================
# trim_dac.tcl        Layout of the five-bit offset trim DAC
# ============================================================================
# Devices sit in rows of shared guard rings. Every source, drain and resistor
# end drops a metal1 leg into the channel below its row, and every gate a leg
# into the channel above. Each net has one metal2 lane in a channel, and nets
# that leave a channel run on metal1 trunks in the left margin. SIN and SREF
# have no trunks and join their lanes and pins by short risers instead.

set trim_dir [file dirname [file normalize [info script]]]
source [file join $trim_dir common.tcl]

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
set trim_pitch      0.42  ;# track and trunk pitch
set trim_wire       0.26  ;# track and trunk width
set trim_leg        0.23  ;# leg width, as the generator strips
set trim_clear      0.19  ;# row extent to first track
set trim_pin_depth  0.60

# ----------------------------------------------------------------------------
# Device geometry
# ----------------------------------------------------------------------------
# Offsets from the generator origin, read back from the GDS of each device
# kind with botc 0, topc 1 and no metal on the rings. Channels wider than
# 4 um are folded into 4 um fingers, so the switch row is no taller than its
# 4 um devices. The strips list gives the x of every source and drain.
proc trim_fingers {w} {
    return [expr {$w > 4 ? int(round($w / 4.0)) : 1}]
}

proc trim_geometry {kind w l} {
    switch $kind {
        n - p {
            set fingers [trim_fingers $w]
            set finger_w [expr {double($w) / $fingers}]
            set span [expr {$fingers * $l + ($fingers - 1) * 0.29}]
            set strips {}
            for {set index 0} {$index <= $fingers} {incr index} {
                lappend strips [expr {-$span / 2.0 - 0.145 + $index * ($l + 0.29)}]
            }
            if {$kind eq "n"} {
                set ringy [expr {$finger_w / 2.0 + 0.715}]
                set centre -0.155
                set pad 0.39
            } else {
                set ringy [expr {$finger_w / 2.0 + 0.74}]
                set centre -0.18
                set pad 0.435
            }
            return [dict create fingers $fingers finger_w $finger_w span $span strips $strips \
                ringx [expr {$span / 2.0 + 0.8}] ringy $ringy \
                sdy [expr {$centre - $finger_w / 2.0}] gy [expr {$centre + $finger_w / 2.0 + $pad}]]
        }
        r  { return [dict create ringx 9.77 ringy 7.895 sdx 8.775 sdy -6.515 pad -7.245] }
        rd { return [dict create ringx 0.995 ringy 8.635 sdx 0 sdy -6.5 strap 5.9] }
    }
    error "trim_geometry: unknown device kind $kind"
}

proc trim_cell {kind w l} {
    set size [string map {. p} [format %g [expr {double($w) / [trim_fingers $w]}]]]_[string map {. p} $l]
    if {[trim_fingers $w] > 1} { append size _x[trim_fingers $w] }
    switch $kind {
        n  { return trim_n_$size }
        p  { return trim_p_$size }
        r  { return trim_res_snake }
        rd { return trim_res_dummy }
    }
}

# Sixteen fingers of 11.81 um extract as l = 187.01, because Magic takes
# about 0.13 um off the length at each bend.
proc trim_make_cell {kind w l} {
    set cell [trim_cell $kind $w $l]
    set rings {viagb 0 viagt 0 viagl 0 viagr 0}
    set fingers [trim_fingers $w]
    set mos [list w [expr {double($w) / $fingers}] l $l nf $fingers botc 0 topc 1]
    switch $kind {
        n  { mkdev $cell sky130_fd_pr__nfet_01v8 [concat $mos $rings] }
        p  { mkdev $cell sky130_fd_pr__pfet_01v8 [concat $mos $rings] }
        r  { mkdev $cell sky130_fd_pr__res_high_po_0p69 [concat {w 0.69 l 11.81 nx 16 snake 1} $rings] }
        rd { mkdev $cell sky130_fd_pr__res_high_po_0p69 [concat {w 0.69 l 11.81 nx 1} $rings] }
    }
}

proc trim_fmt {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc trim_box {layer x1 y1 x2 y2} {
    rect $layer [trim_fmt $x1] [trim_fmt $y1] [trim_fmt $x2] [trim_fmt $y2]
}

# Via1 with the metal1 landing that its directional enclosure needs
proc trim_via {x y} {
    trim_box metal1 [expr {$x - 0.14}] [expr {$y - 0.18}] [expr {$x + 0.14}] [expr {$y + 0.18}]
    trim_box via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the bottom edge up. A MOS entry is {name kind w l left gate right},
# with the drain on the left. {tie NET} ties the ring of the next device,
# {gap D} leaves D um between two separate rings, and {start X} puts the
# row's left ring edge at X.

proc trim_rows {} {
    set keepers {}

    # Pin inverters and switches. The reference selects and the input
    # diodes sit under the resistor ends they share, so SIN and SREF stay
    # short. The row starts where its right edge meets the outline.
    set switches {
        {start 14.46} {tie VSS}
        {XT0 n 2 1 Q0 T4 D0}
        {XT1 n 4 1 Q1 T4 D1}        {XTA n 8 1 QA T4 DA}        {XTB n 8 1 QB T4 DB}
        {XTC n 8 1 QC T4 DC}
        {XR0 n 1 0.5 SREF T0B Q0}
        {gap 1.0} {tie VSS}
        {XHR n 2 1 SREF T4 HD}      {XR1 n 2 0.5 SREF T1B Q1}   {XRA2 n 2 0.5 SREF T2B QA}
        {XRA3 n 2 0.5 SREF T3B QA}  {XRB n 2 0.5 SREF T3B QB}
        {XRC2 n 4 0.5 SREF T2B RC}  {XRC3 n 4 0.5 RC T3B QC}
        {XBH n 1 0.15 SIN SIN XH}   {XB0 n 1 0.15 SIN SIN X0}
        {XB1 n 2 0.15 SIN SIN X1}
        {XBA n 4 0.15 SIN SIN XA}   {XBB n 4 0.15 SIN SIN XB}   {XBC n 4 0.15 SIN SIN XC}
        {XHS n 0.5 0.15 XH T4B HD}  {XG0 n 0.5 0.15 X0 T4B P0}  {XG1 n 0.5 0.15 X1 T4B P1}
        {XGA n 0.5 0.15 XA T4B PA}  {XGB n 0.5 0.15 XB T4B PB}  {XGC n 0.5 0.15 XC T4B PC}
        {XS0 n 2 1 P0 T0 D0}
        {XS1 n 4 1 P1 T1 D1}        {XSA2 n 8 1 PA T2 DA}       {XSA3 n 8 1 PA T3 DA}
        {XSB n 8 1 PB T3 DB}        {XSC2 n 16 1 PC T2 DCM}     {XSC3 n 16 1 DCM T3 DC}
        {gap 1.5} {tie VRECT}
        {XIP0 p 0.5 4 T0B T0 VRECT} {XIP1 p 0.5 4 T1B T1 VRECT} {XIP2 p 0.5 4 T2B T2 VRECT}
        {XIP3 p 0.5 4 T3B T3 VRECT} {XIP4 p 0.5 4 T4B T4 VRECT}
        {gap 1.5} {tie VSS}
        {XIN0 n 0.5 0.5 T0B T0 VSS} {XIN1 n 0.5 0.5 T1B T1 VSS} {XIN2 n 0.5 0.5 T2B T2 VSS}
        {XIN3 n 0.5 0.5 T3B T3 VSS} {XIN4 n 0.5 0.5 T4B T4 VSS}
    }

    # Keepers, each beside its supply device
    lappend keepers {
        {tie VSS}
        {XKH n 0.5 20 VRECT T4B HD}
        {XKG0 n 1 0.5 VRECT T4B K0}     {XK0 n 0.5 20 K0 T0 D0}
        {XKG1 n 1 0.5 VRECT T4B K1}     {XK1 n 1 20 K1 T1 D1}
        {XKRH n 0.5 20 VRECT T4 HD}
        {XKGR0 n 1 0.5 VRECT T0B KR0}   {XKR0 n 0.5 20 KR0 T4 D0}
    }
    lappend keepers {
        {tie VSS}
        {XKGR1 n 1 0.5 VRECT T1B KR1}   {XKR1 n 1 20 KR1 T4 D1}
        {XKGA2 n 2 0.5 VRECT T4B KA2}   {XKA2 n 2 20 KA2 T2 DA}
        {XKGA3 n 2 0.5 VRECT T4B KA3}   {XKA3 n 2 20 KA3 T3 DA}
        {XKGB n 2 0.5 VRECT T4B KB}     {XKB n 2 20 KB T3 DB}
        {XKGRB n 2 0.5 VRECT T3B KRB}   {XKRB n 2 20 KRB T4 DB}
    }
    lappend keepers {
        {tie VSS}
        {XKGC n 2 0.5 VRECT T4B KCS}    {XKC2 n 4 20 KCS T2 KC}     {XKC3 n 4 20 KC T3 DC}
        {XKGRA2 n 2 0.5 VRECT T2B KRA}  {XKGRA3 n 2 0.5 VRECT T3B KRA} {XKRA n 2 20 KRA T4 DA}
        {XKGRC2 n 2 0.5 VRECT T2B KRC1} {XKGRC3 n 2 0.5 KRC1 T3B KRCS}
        {XKRC2 n 4 20 KRCS T4 KRC}      {XKRC3 n 4 20 KRC T4 DC}
    }

    # Unit array, four by five with a ring of dummies. Segments A, B and C
    # each take two pairs of places mirrored through the array centre, and
    # the pairs (XH1, XH2), (XU1_1, XU1_2), (XD1, XD3) and (XD2, XU0_1) do
    # the same. Every unit has its drain on the left.
    set order {
        {XH1 HD H}  {XUA_1 DA VSS} {XUB_1 DB VSS} {XD1 ITR VSS}
        {XUB_2 DB VSS} {XUC_1 DC VSS} {XU1_1 D1 VSS} {XUA_2 DA VSS}
        {XUC_2 DC VSS} {XD2 ITR VSS} {XU0_1 D0 VSS} {XUC_3 DC VSS}
        {XUA_3 DA VSS} {XU1_2 D1 VSS} {XUC_4 DC VSS} {XUB_3 DB VSS}
        {XD3 ITR VSS} {XUB_4 DB VSS} {XUA_4 DA VSS} {XH2 H VSS}
    }
    set dummy {n 2 20 VSS VSS VSS}
    set units {}
    set row [list {tie VSS}]
    for {set column 0} {$column < 6} {incr column} {
        lappend row [concat DUMB$column $dummy]
    }
    lappend units $row
    for {set line 0} {$line < 5} {incr line} {
        set row [list {tie VSS} [concat DUML$line $dummy]]
        for {set column 0} {$column < 4} {incr column} {
            lassign [lindex $order [expr {$line * 4 + $column}]] name drain source
            lappend row [list $name n 2 20 $drain ITR $source]
        }
        lappend row [concat DUMR$line $dummy]
        lappend units $row
    }
    set row [list {tie VSS}]
    for {set column 0} {$column < 6} {incr column} {
        lappend row [concat DUMT$column $dummy]
    }
    lappend units $row

    # Input and reference resistors, interleaved between two dummies
    set resistors {
        {start 5.3} {tie VSS}
        {RDUM0 rd 0.69 11.81 VSS - VSS}
        {XRIN1 r 0.69 11.81 AC - SIN}   {XRREF1 r 0.69 11.81 VRECT - SREF}
        {XRREF2 r 0.69 11.81 SREF - VRECT} {XRIN2 r 0.69 11.81 SIN - AC}
        {RDUM1 rd 0.69 11.81 VSS - VSS}
    }

    # Switches and resistors next to the top edge, so SIN and SREF stay short
    return [concat $units $keepers [list $switches $resistors]]
}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
# Metal2 lanes of each channel, lowest lane first. Channel N lies below row
# N of the floorplan, and lane K sits K track pitches above the channel's
# first lane. Nets that share a lane are apart along x. Empty lanes ({})
# keep SIN, SREF and the segment drains away from their neighbours.
set trim_channels {
    0   {VSS}
    1   {VSS ITR HD H DA DB}
    2   {ITR VSS DA DB DC D1}
    3   {VSS ITR DC D0}
    4   {ITR VSS DA DB DC D1}
    5   {VSS ITR H DA DB}
    6   {ITR VSS}
    7   {VSS {VRECT KR0} HD D1 D0 {K0 K1}}
    8   {T0 T1 T4 T4B T0B {VSS KA2 KA3 KB KRB} VRECT DA DB D1 KR1}
    9   {T2 T3 T4 T4B T1B T3B {VSS KRC} {VRECT KRC1 KRCS} DA DC {KCS KC KRA}}
    10  {
        {T2 QC XH P0} {T3 X0 P1} T4 T4B T3B T2B T0B T1B VRECT VSS {HD PA DCM} {}
        DA {} DB {} DC {} D1 {} D0 {Q0 X1 PB} {Q1 XA PC} {QA XB} {QB RC XC} {} {} {} SREF
    }
    11  {
        SREF {} {} {} {} T0 T1 T2 T3 T4 T4B T0B T1B T3B T2B AC VRECT VSS
        {} {} {} {} {} {} SIN
    }
    12  {SREF}
}

# Metal1 trunks in the left margin, x of each and of its pins
set trim_trunks {
    AC    0.20    SIN   0.62    VSS   1.04    SREF  1.46    VRECT 1.88
    ITR   2.30    T0    2.72    T1    3.14    T2    3.56    T3    3.98
    T4    4.40    HD    4.82    H     5.24    DA    5.66    DB    6.08
    DC    6.50    D1    6.92    D0    7.34    T4B   7.76    T0B   8.18
    T1B   8.60    T3B   9.02    T2B   9.44
}
set trim_device_x 10.46  ;# left edge of the device rows

# Lanes that stay clear of their net's trunk
set trim_local {10,SREF 11,SIN 11,SREF 12,SREF}

# Single-finger diodes, drain and gate joined inside the device
set trim_diodes {XBH XB0 XB1 XBA XBB XBC}

# Legs of one net entering a channel from one side, joined by a metal1 bar
# beside the channel, with one leg at x from the bar to the lane
# (channel,net {side x})
set trim_bars {
    11,SIN  {up   58.205}
    11,SREF {down 45.605}
}

# Risers joining the lanes of a net in two channels or a lane and its top
# pin, {net low high x layer}
set trim_risers {
    {SREF 10 11  34.27 metal2}
    {SREF 11 12  4.86  metal1}
    {SREF 12 pin 1.46  metal2}
    {SIN  11 pin 0.62  metal2}
}

# Metal1 bar 0.05 um outside a channel, below its lanes for gate legs and
# above them for legs coming down
proc trim_bar_span {channel_y channel direction} {
    global trim_channels trim_clear trim_wire trim_pitch
    if {$direction eq "up"} {
        set top [expr {[lindex $channel_y $channel] - $trim_clear - $trim_wire / 2 - 0.05}]
        return [list [expr {$top - 0.23}] $top]
    }
    set count [llength [dict get $trim_channels $channel]]
    set bottom [expr {[lindex $channel_y $channel] + ($count - 1) * $trim_pitch + $trim_wire / 2 + $trim_clear + 0.05}]
    return [list $bottom [expr {$bottom + 0.23}]]
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
proc draw_trim_dac {} {
    global trim_pitch trim_wire trim_leg trim_clear trim_pin_depth
    global trim_channels trim_trunks trim_device_x trim_local trim_risers trim_bars trim_diodes

    # Stale cells from an earlier run would be loaded and drawn over
    foreach file [glob -nocomplain trim_*.mag] { file delete $file }

    set rows [trim_rows]
    set top_pins    {AC SIN VSS SREF VRECT ITR}
    set bottom_pins {T0 T1 T2 T3 T4 VSS}
    set device_x    $trim_device_x

    # Device cells
    set made {}
    foreach row $rows {
        foreach entry $row {
            if {[llength $entry] < 7} { continue }
            lassign $entry name kind w l
            set cell [trim_cell $kind $w $l]
            if {$cell ni $made} {
                trim_make_cell $kind $w $l
                lappend made $cell
            }
        }
    }

    # Row contents, relative to the row's left ring edge and ring bottom
    set row_data {}
    foreach row $rows {
        set places {}
        set legs {}
        set extras {}
        set tie ""
        set gap -1
        set row_start 0
        set previous ""
        set top 0
        foreach entry $row {
            switch [lindex $entry 0] {
                tie   { set tie [lindex $entry 1]; set group_tie $tie; continue }
                gap   { set gap [lindex $entry 1]; continue }
                start { set row_start [expr {[lindex $entry 1] - $device_x}]; continue }
            }
            lassign $entry name kind w l left gate rightnet
            set geometry [trim_geometry $kind $w $l]
            dict with geometry {}

            # Rings of unequal height may not share a side, so each such
            # device starts a ring group of its own with its own tie
            if {$previous ne "" && $gap < 0 && $ringy != [lindex $previous 2]} {
                set gap 0.4
                set tie $group_tie
            }
            if {$previous eq ""} {
                set ox [expr {$row_start + $ringx}]
            } elseif {$gap >= 0} {
                set ox [expr {[lindex $previous 0] + [lindex $previous 1] + $gap + $ringx}]
            } else {
                # Neighbouring rings share their side strip
                set ox [expr {[lindex $previous 0] + [lindex $previous 1] + $ringx - 0.17}]
            }
            set oy $ringy
            set previous [list $ox $ringx $ringy]
            set gap -1
            lappend places [list $name [trim_cell $kind $w $l] $ox $oy]

            switch $kind {
                n - p {
                    set index 0
                    foreach strip $strips {
                        set net [expr {$index % 2 ? $rightnet : $left}]
                        if {$index == 0 && $name in $trim_diodes} {
                            # Drain strip joined to the gate pad above it
                            lappend extras [list metal1 [expr {$ox + $strip - 0.115}] [expr {$oy + $gy - 0.39}] \
                                [expr {$ox + $strip + 0.115}] [expr {$oy + $gy}]]
                        } else {
                            lappend legs [list [expr {$ox + $strip}] $net down [expr {$oy + $sdy + 0.1}]]
                        }
                        incr index
                    }
                    if {$fingers > 1} {
                        # Gate pads of the fingers joined
                        lappend extras [list metal1 [expr {$ox - $span / 2.0 + 0.02}] [expr {$oy + $gy - 0.23}] \
                            [expr {$ox + $span / 2.0 - 0.02}] [expr {$oy + $gy}]]
                    }
                    # Long gates take their leg off centre, clear of the
                    # drain legs of the row above
                    set gx [expr {$l >= 4 ? $ox + 1.5 : $ox}]
                    lappend legs [list $gx $gate up [expr {$oy + $gy - 0.1}]]
                }
                r {
                    foreach side {-1 1} net [list $left $rightnet] {
                        set x [expr {$ox + $side * $sdx}]
                        set y [expr {$oy + $pad}]
                        lappend extras [list metal1 [expr {$x - 0.115}] [expr {$y + 0.135}] [expr {$x + 0.115}] [expr {$y + 0.825}]]
                        foreach step {0.28 0.68} {
                            lappend extras [list viali [expr {$x - 0.085}] [expr {$y + $step - 0.085}] [expr {$x + 0.085}] [expr {$y + $step + 0.085}]]
                        }
                        lappend legs [list $x $net down [expr {$oy + $sdy}]]
                    }
                }
                rd {
                    # Dummy shorted end to end
                    lappend extras [list metal1 [expr {$ox - 0.115}] [expr {$oy - $strap}] [expr {$ox + 0.115}] [expr {$oy + $strap}]]
                    lappend legs [list $ox VSS down [expr {$oy + $sdy}]]
                }
            }
            if {$tie ne ""} {
                set x [expr {$ox - $ringx + 0.085}]
                lappend extras [list viali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] 0.17]
                lappend extras [list metal1 [expr {$x - 0.115}] -0.06 [expr {$x + 0.115}] 0.23]
                lappend legs [list $x $tie down 0.1]
                set tie ""
            }
            set top [expr {max($top, 2 * $ringy)}]
        }
        lappend row_data [dict create places $places legs $legs extras $extras top $top]
    }
    set row_count [llength $rows]
    if {[dict size $trim_channels] != $row_count + 1} {
        error "trim_dac: [dict size $trim_channels] channels for $row_count rows"
    }

    # Lane of each net in each channel
    set lane_of {}
    dict for {channel lanes} $trim_channels {
        set lane 0
        foreach nets $lanes {
            foreach net $nets { dict set lane_of $channel,$net $lane }
            incr lane
        }
    }

    # Vertical stack
    set y [expr {$trim_pin_depth + 0.3}]
    set channel_y {}
    set row_y {}
    for {set channel 0} {$channel <= $row_count} {incr channel} {
        set count [llength [dict get $trim_channels $channel]]
        lappend channel_y [expr {$y + $trim_clear + $trim_wire / 2.0}]
        set y [expr {$y + 2 * $trim_clear + max(0, $count - 1) * $trim_pitch + $trim_wire}]
        if {$channel < $row_count} {
            set y [expr {$y + 0.18}]
            lappend row_y $y
            set y [expr {$y + [dict get [lindex $row_data $channel] top] + 0.18}]
        }
    }
    set height [expr {$y + $trim_pin_depth + 0.3}]

    load trim_dac

    # Devices and their extra paint
    for {set index 0} {$index < $row_count} {incr index} {
        set data [lindex $row_data $index]
        set base [lindex $row_y $index]
        foreach place [dict get $data places] {
            lassign $place name cell ox oy
            place $cell $name [trim_fmt [expr {$device_x + $ox}]] [trim_fmt [expr {$base + $oy}]]
        }
        foreach extra [dict get $data extras] {
            lassign $extra layer x1 y1 x2 y2
            trim_box $layer [expr {$device_x + $x1}] [expr {$base + $y1}] [expr {$device_x + $x2}] [expr {$base + $y2}]
        }
    }

    # Legs and their lane vias
    set via_x {}
    set bar_x {}
    set conflicts 0
    for {set index 0} {$index < $row_count} {incr index} {
        set base [lindex $row_y $index]
        foreach leg [dict get [lindex $row_data $index] legs] {
            lassign $leg x net direction end
            set x [expr {$device_x + $x}]
            set channel [expr {$direction eq "up" ? $index + 1 : $index}]
            if {![dict exists $lane_of $channel,$net]} {
                error "trim_dac: $net has no lane in channel $channel"
            }
            set ty [expr {[lindex $channel_y $channel] + [dict get $lane_of $channel,$net] * $trim_pitch}]
            if {[dict exists $trim_bars $channel,$net] && [lindex [dict get $trim_bars $channel,$net] 0] eq $direction} {
                # Leg ending on the bar beside the channel's lanes
                set bar [trim_bar_span $channel_y $channel $direction]
                if {$direction eq "up"} {
                    set bar_end [lindex $bar 1]
                    set check_y [expr {$bar_end - 0.18}]
                } else {
                    set bar_end [lindex $bar 0]
                    set check_y [expr {$bar_end + 0.18}]
                }
                trim_box metal1 [expr {$x - $trim_leg / 2}] [expr {$base + $end}] [expr {$x + $trim_leg / 2}] $bar_end
                dict lappend bar_x $channel,$net $x
                lappend spans($channel) [list $x $net $direction $check_y]
                continue
            }
            if {$direction eq "up"} {
                trim_box metal1 [expr {$x - $trim_leg / 2}] [expr {$base + $end}] [expr {$x + $trim_leg / 2}] $ty
            } else {
                trim_box metal1 [expr {$x - $trim_leg / 2}] $ty [expr {$x + $trim_leg / 2}] [expr {$base + $end}]
            }
            trim_via $x $ty
            dict lappend via_x $channel,$net $x
            lappend spans($channel) [list $x $net $direction $ty]
        }
    }

    # Legs entering one channel from both sides must not meet
    foreach channel [array names spans] {
        foreach first $spans($channel) {
            lassign $first x1 net1 direction1 y1
            if {$direction1 ne "up"} { continue }
            foreach second $spans($channel) {
                lassign $second x2 net2 direction2 y2
                if {$direction2 ne "down" || $net1 eq $net2} { continue }
                if {abs($x1 - $x2) < 0.45 && $y2 - $y1 < 0.55} {
                    puts "TRIM_LEG_CONFLICT channel $channel $net1 at $x1 and $net2 at $x2"
                    incr conflicts
                }
            }
        }
    }

    # Bars and the one leg from each bar to its lane
    dict for {key bar} $trim_bars {
        lassign [split $key ,] channel net
        lassign $bar direction riser_x
        set xs [dict get $bar_x $key]
        lassign [trim_bar_span $channel_y $channel $direction] y1 y2
        set ty [expr {[lindex $channel_y $channel] + [dict get $lane_of $key] * $trim_pitch}]
        trim_box metal1 [expr {[tcl::mathfunc::min {*}$xs] - $trim_leg / 2}] $y1 \
            [expr {[tcl::mathfunc::max {*}$xs] + $trim_leg / 2}] $y2
        if {$direction eq "up"} {
            trim_box metal1 [expr {$riser_x - $trim_leg / 2}] $y1 [expr {$riser_x + $trim_leg / 2}] $ty
        } else {
            trim_box metal1 [expr {$riser_x - $trim_leg / 2}] $ty [expr {$riser_x + $trim_leg / 2}] $y2
        }
        trim_via $riser_x $ty
        dict lappend via_x $key $riser_x
        lappend spans($channel) [list $riser_x $net $direction $ty]
    }

    # Risers count as connections of the lanes they join
    foreach riser $trim_risers {
        lassign $riser net low high x
        dict lappend via_x $low,$net $x
        if {$high ne "pin"} { dict lappend via_x $high,$net $x }
    }

    # Lanes, trunks and their vias
    set trunk_span {}
    set lane_span {}
    dict for {key lane} $lane_of {
        lassign [split $key ,] channel net
        set ty [expr {[lindex $channel_y $channel] + $lane * $trim_pitch}]
        if {![dict exists $via_x $key]} {
            puts "TRIM_OPEN $net has no leg in channel $channel"
            incr conflicts
            continue
        }
        set xs [dict get $via_x $key]
        if {[dict exists $trim_trunks $net] && $key ni $trim_local} {
            set tx [dict get $trim_trunks $net]
            lappend xs $tx
            trim_via $tx $ty
            dict lappend trunk_span $net $ty
        } elseif {[llength $xs] < 2} {
            puts "TRIM_OPEN $net has one connection in channel $channel"
            incr conflicts
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        trim_box metal2 $x1 [expr {$ty - $trim_wire / 2}] $x2 [expr {$ty + $trim_wire / 2}]
        dict set lane_span $key [list $channel $lane $x1 $x2 $ty]
    }

    # Nets sharing a lane must stay apart along x
    set by_lane {}
    dict for {key span} $lane_span {
        lassign $span channel lane x1 x2
        dict lappend by_lane $channel,$lane [list $x1 $x2 [lindex [split $key ,] 1]]
    }
    dict for {place members} $by_lane {
        set previous {}
        foreach span [lsort -real -index 0 $members] {
            if {$previous ne "" && [lindex $span 0] - [lindex $previous 1] < 0.14} {
                puts "TRIM_SHORT lane $place [lindex $previous 2] and [lindex $span 2]"
                incr conflicts
            }
            set previous $span
        }
    }

    # Risers. A metal2 riser must cross no other lane between its ends, and
    # a metal1 riser must keep clear of trunks and legs.
    foreach riser $trim_risers {
        lassign $riser net low high x layer
        set y1 [lindex [dict get $lane_span $low,$net] 4]
        if {$high eq "pin"} {
            set y2 $height
        } else {
            set y2 [lindex [dict get $lane_span $high,$net] 4]
        }
        if {$layer eq "metal2"} {
            dict for {key span} $lane_span {
                lassign $span channel lane x1 x2 ty
                if {[lindex [split $key ,] 1] eq $net || $ty <= $y1 || $ty >= $y2} { continue }
                if {$x > $x1 - 0.27 && $x < $x2 + 0.27} {
                    puts "TRIM_SHORT riser $net at $x crosses $key"
                    incr conflicts
                }
            }
        } else {
            trim_via $x $y1
            trim_via $x $y2
            dict for {other tx} $trim_trunks {
                set ys [expr {[dict exists $trunk_span $other] ? [dict get $trunk_span $other] : {}}]
                if {$other in $top_pins} { lappend ys $height }
                if {$other in $bottom_pins} { lappend ys 0 }
                if {$ys eq {} || [tcl::mathfunc::max {*}$ys] < $y1 - 0.4 || [tcl::mathfunc::min {*}$ys] > $y2 + 0.4} { continue }
                if {$other ne $net && abs($x - $tx) < 0.45} {
                    puts "TRIM_SHORT riser $net at $x meets trunk $other"
                    incr conflicts
                }
            }
            for {set channel $low} {$channel <= $high} {incr channel} {
                if {![info exists spans($channel)]} { continue }
                foreach leg $spans($channel) {
                    if {[lindex $leg 1] ne $net && abs($x - [lindex $leg 0]) < 0.45} {
                        puts "TRIM_SHORT riser $net at $x meets a leg of [lindex $leg 1]"
                        incr conflicts
                    }
                }
            }
        }
        trim_box $layer [expr {$x - $trim_wire / 2}] $y1 [expr {$x + $trim_wire / 2}] $y2
    }

    dict for {net tx} $trim_trunks {
        set ys [expr {[dict exists $trunk_span $net] ? [dict get $trunk_span $net] : {}}]
        if {$ys eq {} && $net in $top_pins && $net ni $bottom_pins} {
            # Pin fed by a riser, with no trunk
            trim_box metal2 [expr {$tx - 0.14}] [expr {$height - $trim_pin_depth}] [expr {$tx + 0.14}] $height
            pin $net metal2 [trim_fmt [expr {$tx - 0.14}]] [trim_fmt [expr {$height - $trim_pin_depth}]] \
                [trim_fmt [expr {$tx + 0.14}]] [trim_fmt $height]
            continue
        }
        if {$net in $top_pins} {
            set py [expr {$height - $trim_pin_depth / 2}]
            trim_via $tx $py
            lappend ys $py
            trim_box metal2 [expr {$tx - 0.14}] [expr {$height - $trim_pin_depth}] [expr {$tx + 0.14}] $height
            pin $net metal2 [trim_fmt [expr {$tx - 0.14}]] [trim_fmt [expr {$height - $trim_pin_depth}]] \
                [trim_fmt [expr {$tx + 0.14}]] [trim_fmt $height]
        }
        if {$net in $bottom_pins} {
            set py [expr {$trim_pin_depth / 2}]
            trim_via $tx $py
            lappend ys $py
            trim_box metal2 [expr {$tx - 0.14}] 0 [expr {$tx + 0.14}] $trim_pin_depth
            pin $net metal2 [trim_fmt [expr {$tx - 0.14}]] 0 [trim_fmt [expr {$tx + 0.14}]] [trim_fmt $trim_pin_depth]
        }
        if {[llength $ys] < 2} {
            puts "TRIM_OPEN trunk $net reaches one channel"
            incr conflicts
            continue
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        trim_box metal1 [expr {$tx - $trim_wire / 2}] $y1 [expr {$tx + $trim_wire / 2}] $y2
    }

    save trim_dac
    select top cell
    puts "TRIM_OUTLINE [lmap value [box values] { format %.3f [expr {$value / 200.0}] }]"
    if {$conflicts > 0} {
        error "trim_dac: $conflicts wiring conflicts"
    }
}

# ----------------------------------------------------------------------------
# Stand-alone run
# ----------------------------------------------------------------------------
if {[file tail [info script]] eq [file tail [lindex $argv end]]} {
    # GDS before DRC, because a gds write after the full DRC style has run
    # leaves the resistor implant (RPM) out of the resistor cells
    draw_trim_dac
    load trim_dac
    gds write trim_dac
    drc_report trim_dac
    quit -noprompt
}
