# ---------------------------------------------------------------------------
#  draw.tcl : Magic drawing procedures for the SG13G2 cells
# ---------------------------------------------------------------------------

namespace eval draw {
    variable grid 0.005

    # metal and cut layers, bottom to top
    variable metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
    variable cuts   {via1 via2 via3 via4 via5 via6}

    # cut size and enclosure
    variable cut_size    {0.2 0.2 0.2 0.2 0.42 0.9}
    variable enclosure   {0.06 0.06 0.06 0.06 0.42 0.5}

    # MOS generator offsets, no guard ring
    variable activ_beyond_contact 0.15
    variable poly_below_activ     0.18
    variable nwell_beyond_activ   0.31
    variable finger_extra         0.38

    # rppd snake of Magic's generator: stripe space, resistor past each
    # stripe end, and contact centre to the end of the poly and to the resistor
    variable rppd_space      0.18
    variable rppd_clearance  0.20
    variable rppd_head       0.15
    variable rppd_reach      0.28

    # EXTBlock rectangles of each cell, written as its mask hints
    variable extblock [dict create]
}

proc draw::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    if {$x2 < $x1} { lassign [list $x2 $x1] x1 x2 }
    if {$y2 < $y1} { lassign [list $y2 $y1] y1 y2 }
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc draw::pin {name layer x y} {
    box values [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um \
               [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    magic::label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# ---------------------------------------------------------------------------
#  Stacked contacts
# ---------------------------------------------------------------------------

# cuts from metal 'from' to 'to' (1 = Metal1, 7 = TopMetal2)
proc draw::stack {x y from to {half 0.2}} {
    set half [expr {max($half, 0.15)}]
    variable metals
    variable cuts
    variable cut_size
    variable enclosure
    for {set level $from} {$level < $to} {incr level} {
        set index [expr {$level - 1}]
        set cut [lindex $cuts $index]
        set size [lindex $cut_size $index]
        set inner [expr {max($half, $size / 2.0)}]
        set outer [expr {$inner + [lindex $enclosure $index]}]
        foreach metal [lrange $metals $index [expr {$index + 1}]] {
            rect $metal [expr {$x - $outer}] [expr {$y - $outer}] \
                        [expr {$x + $outer}] [expr {$y + $outer}]
        }
    }
    for {set level $from} {$level < $to} {incr level} {
        set index [expr {$level - 1}]
        set size [lindex $cut_size $index]
        set inner [expr {max($half, $size / 2.0)}]
        rect [lindex $cuts $index] [expr {$x - $inner}] [expr {$y - $inner}] \
                                   [expr {$x + $inner}] [expr {$y + $inner}]
    }
}

# minimum Via1
proc draw::via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# cuts from metal 'from' to 'to' over a rectangle, Via1 to Via4 only
proc draw::via_bar {x1 y1 x2 y2 from to} {
    variable metals
    variable cuts
    variable enclosure
    for {set level $from} {$level < $to} {incr level} {
        set index [expr {$level - 1}]
        set margin [lindex $enclosure $index]
        foreach metal [lrange $metals $index [expr {$index + 1}]] {
            rect $metal [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
                        [expr {$x2 + $margin}] [expr {$y2 + $margin}]
        }
        rect [lindex $cuts $index] $x1 $y1 $x2 $y2
    }
}

# TopVia1 over a rectangle of Metal5 and TopMetal1, inside their enclosure
proc draw::top_via_bar {x1 y1 x2 y2} {
    variable enclosure
    set margin [lindex $enclosure 4]
    rect metal5 $x1 $y1 $x2 $y2
    rect metal6 $x1 $y1 $x2 $y2
    rect via5 [expr {$x1 + $margin}] [expr {$y1 + $margin}] [expr {$x2 - $margin}] [expr {$y2 - $margin}]
}

# Via1 cuts that a source or drain column of a finger of width w can take.
# Magic draws 0.19 um cuts at a 0.41 um pitch, 5 nm inside the painted area,
# and the cuts keep 0.05 um of Metal1 and Metal2 at their ends.
proc draw::cuts_fit {w} {
    return [expr {max(1, int(floor(($w - 0.09) / 0.41 + 1e-6)))}]
}

# painted Via1 height for a column of n cuts
proc draw::cut_height {cuts} {
    return [expr {0.41 * $cuts - 0.21}]
}

# ---------------------------------------------------------------------------
#  MOS with straps
# ---------------------------------------------------------------------------

# kit MOS at column 0 (x0) and diffusion bottom (y0), with its straps
proc draw::mos {name device w l fingers x0 y0 args} {
    variable activ_beyond_contact
    variable poly_below_activ
    variable nwell_beyond_activ
    variable finger_extra

    set options [dict merge {tied 0 strap 0 diode 0 tab right tab_x {} gate_cuts 1 drain_cuts 1} $args]
    set pitch [expr {$l + $finger_extra}]
    set x_end [expr {$x0 + $fingers * $pitch}]
    set y_top [expr {$y0 + $w}]

    # generated device
    set dx $activ_beyond_contact
    set dy $poly_below_activ
    if {[string match *pmos $device]} {
        set dx [expr {$dx + $nwell_beyond_activ}]
        set dy $nwell_beyond_activ
    }
    box values [snap [expr {$x0 - $dx}]]um [snap [expr {$y0 - $dy}]]um \
               [snap [expr {$x0 - $dx}]]um [snap [expr {$y0 - $dy}]]um
    magic::gencell sg13g2::$device $name w $w l $l nf $fingers \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1 guard 0
    select cell $name
    set placed [box values]
    select clear
    if {abs([lindex $placed 0] - [snap [expr {$x0 - $dx}]]) > 0.003 ||
        abs([lindex $placed 1] - [snap [expr {$y0 - $dy}]]) > 0.003} {
        error "device $name placed at $placed, not at its column origin"
    }

    # source bus
    set bus_low  [expr {$y0 - 0.65}]
    set bus_high [expr {$y0 - 0.35}]
    rect metal1 [expr {$x0 - 0.13}] $bus_low [expr {$x_end + 0.13}] $bus_high
    for {set column 0} {$column <= $fingers} {incr column} {
        set x [expr {$x0 + $column * $pitch}]
        if {[dict get $options tied] || $column % 2 == 1} {
            rect metal1 [expr {$x - 0.13}] $bus_low [expr {$x + 0.13}] [expr {$y0 + 0.07}]
        }
    }

    # Drain strap. A tied device with a strap gets cuts on every column, so
    # that each finger's source and drain reach Metal2 on their own.
    set y_mid [expr {$y0 + $w / 2.0}]
    set strap_half 0.0
    if {![dict get $options tied] || [dict get $options strap]} {
        set strap_end [expr {$x_end + 0.13}]
        if {[dict get $options diode] && [dict get $options tab] eq "right"} {
            set strap_end [expr {$x_end + 0.9}]
        }
        set strap_start [expr {$x0 - 0.13}]
        if {[dict get $options diode] && [dict get $options tab] eq "left"} {
            set strap_start [expr {$x0 - 0.9}]
        }
        set drain_cuts [dict get $options drain_cuts]
        set most [cuts_fit $w]
        if {![string is integer -strict $drain_cuts] || $drain_cuts < 1 || $drain_cuts > $most} {
            error "drain_cuts is $drain_cuts; a column of a $w um finger takes 1 to $most Via1 cuts"
        }
        set strap_half [expr {$drain_cuts == 1 ? 0.145 : $w / 2.0 - 0.1}]
        rect metal2 $strap_start [expr {$y_mid - $strap_half}] $strap_end [expr {$y_mid + $strap_half}]
        set cut_half [expr {[cut_height $drain_cuts] / 2.0}]
        set column_step [expr {[dict get $options tied] ? 1 : 2}]
        for {set column 0} {$column <= $fingers} {incr column $column_step} {
            set x [expr {$x0 + $column * $pitch}]
            rect via1 [expr {$x - 0.1}] [expr {$y_mid - $cut_half}] [expr {$x + 0.1}] [expr {$y_mid + $cut_half}]
        }
    }

    # The generator's 0.16 um gate strap adds ohms at 24 GHz, so a wider one
    # is drawn over it. One poly contact is about 15 ohm in series with a
    # varactor finger, so up to two more sit above each gate head.
    set gate_cuts [dict get $options gate_cuts]
    if {$gate_cuts < 1 || $gate_cuts > 3} {
        error "gate_cuts is $gate_cuts; a gate takes one to three contacts"
    }
    set strap_top [expr {max(0.84, 0.14 + ($gate_cuts - 1) * 0.34 + 0.36)}]
    rect metal1 $x0 [expr {$y_top + 0.14}] $x_end [expr {$y_top + $strap_top}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set x [expr {$x0 + ($finger + 0.5) * $pitch}]
        for {set cut 1} {$cut < $gate_cuts} {incr cut} {
            set y_cut [expr {$y_top + 0.14 + $cut * 0.34}]
            rect poly [expr {$x - 0.15}] [expr {$y_top + 0.07}] [expr {$x + 0.15}] [expr {$y_cut + 0.23}]
            rect pc [expr {$x - 0.08}] $y_cut [expr {$x + 0.08}] [expr {$y_cut + 0.16}]
        }
    }

    # gate tab, two Via1 cuts
    set gate_y [expr {$y_top + 0.49}]
    if {[dict get $options tab] eq "none"} {
        return [dict create x0 $x0 x_end $x_end y0 $y0 y_top $y_top y_mid $y_mid \
                    bus_low $bus_low bus_high $bus_high strap_half $strap_half]
    }
    if {[dict get $options tab] eq "right"} {
        set gate_x [expr {$x_end + 0.65}]
        if {[dict get $options tab_x] ne ""} {
            set gate_x [dict get $options tab_x]
        }
        rect metal1 $x_end [expr {$y_top + 0.14}] [expr {$gate_x + 0.25}] [expr {$y_top + 0.84}]
    } else {
        set gate_x [expr {$x0 - 0.65}]
        rect metal1 [expr {$gate_x - 0.25}] [expr {$y_top + 0.14}] $x0 [expr {$y_top + 0.84}]
    }
    rect metal2 [expr {$gate_x - 0.26}] [expr {$y_top + 0.13}] [expr {$gate_x + 0.26}] [expr {$y_top + 0.85}]
    rect via1 [expr {$gate_x - 0.1}] [expr {$y_top + 0.19}] [expr {$gate_x + 0.1}] [expr {$y_top + 0.79}]
    if {[dict get $options diode]} {
        rect metal2 [expr {$gate_x - 0.26}] [expr {$y_mid - 0.145}] [expr {$gate_x + 0.26}] [expr {$y_top + 0.85}]
    }

    return [dict create x0 $x0 x_end $x_end y0 $y0 y_top $y_top y_mid $y_mid \
                bus_low $bus_low bus_high $bus_high strap_half $strap_half \
                gate_x $gate_x gate_y $gate_y]
}

# ---------------------------------------------------------------------------
#  Taps and capacitors
# ---------------------------------------------------------------------------

# Magic puts contacts on a fixed grid, flush with the painted contact at
# some positions, so the contact is painted 0.06 um inside the Metal1 to
# keep the Metal1 endcap of every cut.
proc draw::ptap {x1 y1 x2 y2} {
    rect ptap [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect metal1 $x1 $y1 $x2 $y2
    rect ptapc [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

proc draw::ntap {x1 y1 x2 y2} {
    rect ntap [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect metal1 $x1 $y1 $x2 $y2
    rect ntapc [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

# cap_cmim centred on x y, half of the bottom plate returned
proc draw::cmim {name side x y} {
    set half [expr {$side / 2.0 + 0.6}]
    box values [snap [expr {$x - $half}]]um [snap [expr {$y - $half}]]um \
               [snap [expr {$x - $half}]]um [snap [expr {$y - $half}]]um
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    select clear
    return $half
}

# ---------------------------------------------------------------------------
#  Poly resistor
# ---------------------------------------------------------------------------

# Generator stripe length for a kit rppd of stripe length l and b bends.
# Magic extracts the centre line of the generator's snake, nx stripes of
# length L with b spaces s and 0.2 um of resistor past each end, so
# nx L + b s + 0.4 um, and signoff reads it as the kit's (b + 1) l + b (2 w + s).
# The length returned makes the two equal.
proc draw::rppd_stripe {w l bends} {
    variable rppd_clearance
    set stripe [expr {$l + (2.0 * $w * $bends - 2.0 * $rppd_clearance) / ($bends + 1)}]
    return [format %.2f $stripe]
}

# Kit rppd snake with its lower left corner at x0 y0, stripes upright or
# lying (turned a quarter clockwise, first stripe on top). The stripes keep
# the kit's default space (ps), so the schematic needs no ps of its own.
# Magic's own rules ask 0.4 um from a stripe to the head of the next one,
# which the kit's deck does not, so Magic counts DRC errors at the heads.
proc draw::rppd {name w l bends x0 y0 args} {
    variable rppd_space
    variable rppd_clearance
    variable rppd_head
    variable rppd_reach
    variable extblock

    set options [dict merge {lying 0} $args]
    if {![string is integer -strict $bends] || $bends < 1} {
        error "rppd $name has $bends bends, but the snake takes one or more"
    }
    set stripes [expr {$bends + 1}]
    set stripe [rppd_stripe $w $l $bends]
    set pitch [expr {$w + $rppd_space}]
    set parent [cellname list self]

    # Generated device, upright at x0 y0. A second device of equal size gets
    # no instance of its own from gencell, so the instance name is passed as
    # a parameter, which gives each device a generated cell of its own.
    box values [snap $x0]um [snap $y0]um [snap $x0]um [snap $y0]um
    magic::gencell sg13g2::rppd $name w $w l $stripe nx $stripes snake 1 \
        guard 0 bar 0 vias 0 res_spacing $rppd_space instance $name
    select cell $name
    set cell [instance list celldef]
    lassign [box values] left bottom right top
    set across [expr {$right - $left}]
    set along [expr {$top - $bottom}]
    set lying [dict get $options lying]
    if {$lying} {
        delete
        getcell $cell 90 child ll parent [snap $x0]um [snap [expr {$y0 + $across}]]um
        identify $name
    }
    select clear

    # (u, v) in the upright cell, u across the stripes and v along them
    set place [list apply {{x0 y0 across lying u v} {
        if {$lying} {
            return [list [expr {$x0 + $v}] [expr {$y0 + $across - $u}]]
        }
        return [list [expr {$x0 + $u}] [expr {$y0 + $v}]]
    }} $x0 $y0 $across $lying]

    # contact centres, the last one at the top for an odd stripe count
    set first_u [expr {$w / 2.0}]
    set last_u [expr {$first_u + $bends * $pitch}]
    set last_v [expr {$stripes % 2 ? $along - $rppd_head : $rppd_head}]
    set first [{*}$place $first_u $rppd_head]
    set last [{*}$place $last_u $last_v]

    # The generator leaves the poly between the resistor and the last
    # contact out, so the poly is painted into the generated cell. Painted
    # in this cell instead, it would leave Magic's SalBlock over that contact.
    set sign [expr {$stripes % 2 ? -1 : 1}]
    set far_v [expr {$last_v + $sign * $rppd_reach}]
    lassign [{*}$place [expr {$last_u - $w / 2.0}] $last_v] x1 y1
    lassign [{*}$place [expr {$last_u + $w / 2.0}] $far_v] x2 y2
    select cell $name
    edit
    rect poly $x1 $y1 $x2 $y2
    select top cell
    edit
    select clear

    # Magic's GDS has no EXTBlock over the resistor, so it is written as a
    # mask hint 0.18 um round the device (Rppd.d).
    lassign [{*}$place -0.18 -0.18] x1 y1
    lassign [{*}$place [expr {$across + 0.18}] [expr {$along + 0.18}]] x2 y2
    dict lappend extblock $parent [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
                                  [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    property MASKHINTS_EXTBLOCK [dict get $extblock $parent]

    set width [expr {$lying ? $along : $across}]
    set height [expr {$lying ? $across : $along}]
    return [dict create x1 $x0 y1 $y0 x2 [expr {$x0 + $width}] y2 [expr {$y0 + $height}] \
                first_x [lindex $first 0] first_y [lindex $first 1] \
                last_x [lindex $last 0] last_y [lindex $last 1] stripe $stripe]
}
