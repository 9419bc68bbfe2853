# ----------------------------------------------------------------------------
# pll_vco_bank.tcl    drawn layout of the VCO's switched capacitor bank
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]

# Drawing helpers, in um from the centre of the unit array
proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc cut {layer size x y} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0
}

# VSS tap strip, one row of contacts along its middle
proc tap {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali   $x1 $y1 $x2 $y2
    rect metal1   $x1 $y1 $x2 $y2
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect psubdiffcont [expr {$x1 + 0.3}] [expr {$ym - 0.085}] [expr {$x2 - 0.3}] [expr {$ym + 0.085}]
        rect viali        [expr {$x1 + 0.3}] [expr {$ym - 0.085}] [expr {$x2 - 0.3}] [expr {$ym + 0.085}]
    } else {
        rect psubdiffcont [expr {$xm - 0.085}] [expr {$y1 + 0.3}] [expr {$xm + 0.085}] [expr {$y2 - 0.3}]
        rect viali        [expr {$xm - 0.085}] [expr {$y1 + 0.3}] [expr {$xm + 0.085}] [expr {$y2 - 0.3}]
    }
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# ============================================================================
# Devices
# ============================================================================

set unit     [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 3.25 l 3.25]
set fixed    [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 19.35 l 19.35]
set coupling [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22.5 l 22.5]
set hold     [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l 8.8 guard 0]
set bias     [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 0.69 l 5.4 guard 0]
set varactor [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 22 guard 0]
foreach bit {0 1 2 3 4} {
    set switch($bit) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w 6 l 0.15 nf [expr {1 << $bit}] guard 0]
}

cellname create pll_vco_bank
load pll_vco_bank

# ============================================================================
# Unit array
# ============================================================================

# Pitches keep 1.34 um (capm.11) from each MIM to its neighbour's plate
set pitch_x 6.3
set pitch_y 4.8
set wiring  {}
set sides   {P N N P P N N P}
set rows    {4 3 4 2 - 4 3 4}
set middle  {SP1 SN1 SN0 SP0 VSS VSS SN1 SP1}

# Bottom-plate drop and line of each net, from its row's centre. Bit 1's
# lines run in the gaps beside row 5, away from bit 0, because coupling
# between bits bends the code steps. Bits 0 and 1 have twice the line per
# unit of the others, so the lines of bits 2 to 4 are wide and close to load
# their units alike; the steps then agree within about 0.15 LSB.
#   net   drop   line   width
set lines {
    SP4   0.37   0.37   0.6     SN4  -0.37  -0.37   0.6
    SP3   0.37   0.37   0.6     SN3  -0.37  -0.37   0.6
    SP2   0.45   0.45   0.6     SN2  -0.45  -0.45   0.6
    SP1   1.61   2.4    0.3     SN1  -1.61  -2.4    0.3
    SP0   0.6    0.6    0.3     SN0  -0.6   -0.6    0.3
    VSS   0.0    0.0    0.3
}
foreach {net drop line width} $lines {
    set offset($net) $drop
    set line_offset($net) $line
    set line_width($net) $width
}

# Metal3 tracks join the rows of bits 3 and 4, each SP and SN pair at
# minimum spacing for the same reason
array set track {SP3 -26.05  SN3 -26.75  SP4 -31.35  SN4 -32.05}
array set span  {SP3 {-11.93 12.67}  SN3 {-12.67 11.93}  SP4 {-16.73 17.47}  SN4 {-17.47 16.73}}

# Hold resistors end their net's line in the row of its switch, more than
# 0.48 um clear of the switch (poly.9)
#   net   row  centre x
set holds {
    SP4   1   -40.7     SN4   1   -40.7
    SP2   4   -35.0     SN2   4   -35.0
    SP1   5   -37.2     SP0   5   -37.2     SN0   5   -37.2     SN1   5   -37.2
    SP3   7   -36.9     SN3   7   -36.9
}
foreach {net row x} $holds {set hold_at($net,$row) $x}

for {set row 1} {$row <= 8} {incr row} {
    set y [expr {(4.5 - $row) * $pitch_y}]
    array unset first
    array unset reach
    for {set column 1} {$column <= 8} {incr column} {
        set x [expr {($column - 4.5) * $pitch_x}]
        set side [lindex $sides [expr {$column - 1}]]
        if {$row == 5} {
            set net [lindex $middle [expr {$column - 1}]]
        } else {
            set net S$side[lindex $rows [expr {$row - 1}]]
        }
        place $unit $x $y

        # bottom plate down to its line, clear of the MIM by 0.13 um (capm.8)
        cut via2 0.28 [expr {$x + 1.165}] [expr {$y + $offset($net)}]
        if {$line_offset($net) != $offset($net)} {
            rect metal2 [expr {$x + 0.965}] [expr {$y + min($offset($net), $line_offset($net)) - 0.2}] \
                [expr {$x + 1.365}] [expr {$y + max($offset($net), $line_offset($net)) + 0.2}]
        }
        if {![info exists first($net)]} {set first($net) [expr {$x + 0.965}]}
        set reach($net) [expr {$x + 1.365}]

        # bits 0 and 1: top-plate metal over all of the bottom plate, which
        # raises their steps; 0.4 um off the bottom-plate contact (met4.5b)
        if {$row == 5 && $net != "VSS"} {
            rect metal4 [expr {$x - 2.555}] [expr {$y - 1.825}] [expr {$x + 1.655}] [expr {$y + 1.825}]
        }

        # top-plate strap to the OUTP or OUTN bus
        if {$side == "P"} {
            rect metal4 [expr {$x - 2.16}] -18.23 [expr {$x + 0.7}] 19.0
        } else {
            rect metal4 [expr {$x - 2.16}] -19.0 [expr {$x + 0.7}] 18.23
        }
    }

    # lines left to a hold resistor or a track, VSS right
    foreach net [array names reach] {
        set line_y [expr {$y + $line_offset($net)}]
        set half [expr {$line_width($net) / 2.0}]
        if {$net == "VSS"} {
            rect metal2 $first($net) [expr {$line_y - $half}] 25.5 [expr {$line_y + $half}]
            continue
        }
        if {[info exists hold_at($net,$row)]} {
            set left [expr {$hold_at($net,$row) + 5.2}]
        } else {
            set left [expr {$track($net) - 0.2}]
        }
        rect metal2 $left [expr {$line_y - $half}] $reach($net) [expr {$line_y + $half}]
        if {[info exists track($net)]} {cut via2 0.28 $track($net) $line_y}
        lappend wiring [list line $net metal2 $left $line_y $reach($net) $line_y $line_width($net)]
    }
}

foreach net [array names span] {
    lassign $span($net) low high
    rect metal3 [expr {$track($net) - 0.2}] $low [expr {$track($net) + 0.2}] $high
    lappend wiring [list track $net metal3 $track($net) $low $track($net) $high 0.4]
}

# Tank buses, over 3 um wide so that all of each counts as large metal4 (met4.5a)
rect metal4 -24.7  19.0 23.0  22.5
rect metal4 -24.7 -22.5 23.0 -19.0

# ============================================================================
# Switches and hold resistors
# ============================================================================

# Each switch spans the lines of its own row, which end on its stripes, so
# no strap or track adds a fixed load to the small bits. Gates leave on
# metal2 between the lines.
#   bit  centre x   centre y   SP line  SN line  gate
set switches {
    4   -29.585   16.8    17.17   16.43  14.5
    2   -26.705    3.9     2.85    1.95   4.7
    0   -25.965   -3.6    -1.8    -3.0   -3.9
    1   -29.325   -2.4     0.0    -4.8   -0.9
    3   -27.665  -12.0   -11.63  -12.37  -9.3
}

foreach {bit centre_x centre_y sp_y sn_y gate_y} $switches {
    lappend wiring [list switch SP$bit metal2 $centre_x $sp_y $centre_x $sp_y 0] \
        [list switch SN$bit metal2 $centre_x $sn_y $centre_x $sn_y 0]
    set fingers [expr {1 << $bit}]
    place $switch($bit) $centre_x $centre_y
    set pitch [expr {$fingers == 1 ? 0.44 : 0.48}]
    set first_x [expr {$centre_x - $fingers * $pitch / 2.0}]

    # Stripes alternate between SP and SN. A switch of two or more fingers has
    # one stripe more on the side of its outer stripes, which bit 1 gives to SP
    # and bits 2 to 4 to SN: with each bit's lines, that keeps the two sides'
    # capacitance within about a fifth of an LSB at every code.
    set outer_sn [expr {$bit >= 2}]
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set x [expr {$first_x + $stripe * $pitch}]
        set y [expr {($stripe % 2) != $outer_sn ? $sn_y : $sp_y}]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        cut via1 0.26 $x $y
    }

    # gate contacts alternate top and bottom; join them on the left
    set left       [expr {$first_x - 0.115}]
    set top_end    [expr {$centre_x + ($fingers == 1 ? 0 : ($fingers - 1) * $pitch / 2.0) + 0.145}]
    set bottom_end [expr {$centre_x + ($fingers == 1 ? 0 : ($fingers - 3) * $pitch / 2.0) + 0.145}]
    set top        [expr {$centre_y + 3.31}]
    set bottom     [expr {$centre_y - 3.31}]
    rect metal1 [expr {$left - 0.5}] [expr {$bottom - 0.15}] [expr {$left - 0.2}] [expr {$top + 0.15}]
    rect metal1 [expr {$left - 0.5}] [expr {$top - 0.15}] $top_end [expr {$top + 0.15}]
    rect metal1 [expr {$left - 0.5}] [expr {$bottom - 0.15}] $bottom_end [expr {$bottom + 0.15}]

    # gate out to its port
    set via_x [expr {$left - 0.35}]
    cut via1 0.26 $via_x $gate_y
    rect metal2 [expr {$via_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$via_x + 0.2}] [expr {$gate_y + 0.2}]
    pin B$bit [expr {5 + $bit}] metal2 -49.2 [expr {$gate_y - 0.15}] $via_x [expr {$gate_y + 0.15}]
}

# Hold resistors, VSS end on the ring
foreach {net row x} $holds {
    set y [expr {(4.5 - $row) * $pitch_y + $line_offset($net)}]
    place $hold $x $y 90
    rect metal1 [expr {$x + 5.24}] [expr {$y - 0.13}] [expr {$x + 5.56}] [expr {$y + 0.13}]
    cut via1 0.26 [expr {$x + 5.4}] $y
    rect metal1 -48.45 [expr {$y - 0.125}] [expr {$x - 4.6}] [expr {$y + 0.125}]
}

# ============================================================================
# Fixed and coupling MIMs
# ============================================================================

# Both sides mirror about y = 0, with the bottom-plate contacts 0.4 um off
# the buses (met4.5b)
foreach sign {1 -1} {
    place $fixed    -14.425 [expr {$sign * 32.975}]
    place $coupling  12.6 [expr {$sign * 34.4}]

    # top plates down to the bus
    set near [expr {$sign * 22.5}]
    set far  [expr {$sign * 23.7}]
    rect metal4 -24.635 [expr {min($near, $far)}] -5.675 [expr {max($near, $far)}]
    rect metal4   0.815 [expr {min($near, $far)}] 22.92  [expr {max($near, $far)}]
}

# ============================================================================
# Varactors and bias resistors
# ============================================================================

set varactor_x 28.0
set bias_x     31.5

foreach sign {1 -1} {
    set y [expr {$sign * 11.0}]
    place $varactor $varactor_x $y 90
    place $bias     $bias_x     $y

    # every stripe is VCTRL
    for {set stripe 0} {$stripe <= 22} {incr stripe} {
        set stripe_y [expr {$y + 8.69 - 0.79 * $stripe}]
        rect metal1 [expr {$varactor_x - 0.33}] [expr {$stripe_y - 0.13}] [expr {$varactor_x + 0.33}] [expr {$stripe_y + 0.13}]
        cut via1 0.26 [expr {$varactor_x - 0.17}] $stripe_y
        cut via1 0.26 [expr {$varactor_x + 0.17}] $stripe_y
    }

    # gate ring on both rows of contacts
    rect metal1 [expr {$varactor_x - 1.46}] [expr {$y - 9.3}] [expr {$varactor_x - 1.16}] [expr {$y + 9.3}]
    rect metal1 [expr {$varactor_x + 1.16}] [expr {$y - 9.3}] [expr {$varactor_x + 1.46}] [expr {$y + 9.3}]
    rect metal1 [expr {$varactor_x - 1.46}] [expr {$y + 9.0}] [expr {$varactor_x + 1.46}] [expr {$y + 9.3}]
    rect metal1 [expr {$varactor_x - 1.46}] [expr {$y - 9.3}] [expr {$varactor_x + 1.46}] [expr {$y - 9.0}]

    # gate to the coupling MIM's bottom plate, from the ring's outer side
    set outer [expr {$y + $sign * 9.15}]
    cut via1 0.26 [expr {$varactor_x - 1.1}] $outer
    rect metal2 [expr {$varactor_x - 1.3}] [expr {$outer - 0.2}] [expr {$varactor_x - 0.9}] [expr {$outer + 0.2}]
    cut via2 0.28 [expr {$varactor_x - 1.1}] $outer
    rect metal3 24.5 [expr {min($sign * 19.8, $sign * 23.7)}] 27.3 [expr {max($sign * 19.8, $sign * 23.7)}]

    # bias resistor, GP end outward and VB end toward the centre line
    set gate_end [expr {$y + $sign * 3.7}]
    rect metal1 [expr {$varactor_x + 1.16}] [expr {$gate_end - 0.2}] $bias_x [expr {$gate_end + 0.2}]
    cut via1 0.26 $bias_x [expr {$y - $sign * 3.7}]
}

# VCTRL and VB, shared by both sides
rect metal2 [expr {$varactor_x - 0.6}] -19.94 [expr {$varactor_x + 0.6}] 19.94
rect metal2 [expr {$bias_x - 0.3}] -7.5 [expr {$bias_x + 0.3}] 7.5
cut via2 0.28 $varactor_x 0.0

# ============================================================================
# VSS ring, spine and ports
# ============================================================================

# Ring
tap -49.2 -46.7 -48.4  46.7
tap  33.4 -46.7  34.2  46.7
tap -49.2  45.9  34.2  46.7
tap -49.2 -46.7  34.2 -45.9

# Tap column beside the switches, within 15 um of each one (LU.2)
tap -25.2 -45.9 -24.7  45.9

# Spine to both fixed MIMs, 4 um wide for their return current
rect metal3 -49.2 -42.7 -45.2  42.7
rect metal3 -49.2  24.7 -24.9  42.7
rect metal3 -49.2 -42.7 -24.9 -24.7
foreach y {-40.0 -30.0 -20.0 -10.0 10.0 20.0 30.0 40.0} {
    rect metal2 -49.0 [expr {$y - 0.2}] -48.6 [expr {$y + 0.2}]
    cut via1 0.26 -48.8 $y
    cut via2 0.28 -48.8 $y
}

# CDP and CDN to the ring, over the varactors
cut via2 0.28 25.3 -2.4
rect metal3 25.1 -2.6 34.0 -2.2
rect metal2 33.6 -2.6 34.0 -2.2
cut via2 0.28 33.8 -2.4
cut via1 0.26 33.8 -2.4

# Ports in the schematic's order; VDD has no device, only a labelled stub
pin OUTP  1 metal4  -1.0  19.0  1.0  22.5
pin OUTN  2 metal4  -1.0 -22.5  1.0 -19.0
pin VCTRL 3 metal3 [expr {$varactor_x - 0.3}] -0.4 34.2 0.4
pin VB    4 metal2 [expr {$bias_x - 0.3}] -0.3 34.2 0.3
pin VDD  10 metal2 -49.2  43.7 -47.8  44.1
pin VSS  11 metal1 -49.2 -40.0 -48.4 -39.0

# ============================================================================
# Output
# ============================================================================

select top cell
file mkdir [file join $root build gds]
gds write [file join $root build gds pll_vco_bank.gds]

# The switch lines and tracks as drawn (kind, net, layer, x1 y1 x2 y2 in um, width), for the
# study of their resistance (make line_study)
set record [open [file join $root build gds pll_vco_bank.wiring] w]
puts $record "# kind net layer x1 y1 x2 y2 width, um; written by layout/pll_vco_bank.tcl"
foreach item $wiring {puts $record $item}
close $record
quit -noprompt
