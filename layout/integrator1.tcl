# Integrator 1 of pontune, drawn with the kit's device generators in Magic

# op-amp sizes: name, model, w of one finger, l, fingers, units placed
# The CMC sinks have the 5 um fingers of the CMFB diode that they mirror. The kit's models are
# binned by finger width, and 8 um fingers shifted the CMFB's balance by 7 mV at slow_cold.
set opamp_sizes {
    mib     nfet_01v8_lvt  10    4    3   1
    mpb1    nfet_01v8_lvt  8.75  4    2   1
    mfp3    nfet_01v8_lvt  8.25  4    1   1
    msp     nfet_01v8_lvt  10    4    8   1
    msn     nfet_01v8_lvt  10    4    8   1
    msd1    nfet_01v8_lvt  2     1    1   1
    mcp     nfet_01v8_lvt  5     2    8   1
    mcn     nfet_01v8_lvt  5     2    8   1
    mkp     nfet_01v8_lvt  6     1    2   1
    mkn     nfet_01v8_lvt  6     1    2   1
    mcb2    nfet_01v8_lvt  6     1    1   1
    mcb3    nfet_01v8_lvt  6     1    5   1
    mfn2    nfet_01v8_lvt  2     1    1   1
    mfn1    nfet_01v8_lvt  3.7   0.3  1   1
    mflnp   nfet_01v8_lvt  2     1    1   1
    mflnn   nfet_01v8_lvt  2     1    1   1
    mon     nfet_01v8_lvt  6     0.3  10  1
    monn    nfet_01v8_lvt  6     0.3  10  1
    msi2    nfet_01v8      0.42  0.5  1   1
    mcgp    nfet_01v8      0.42  0.5  1   1
    mcgn    nfet_01v8      0.42  0.5  1   1
    mcop    nfet_01v8      0.42  0.5  1   1
    mcon    nfet_01v8      0.42  0.5  1   1
    mcfn    nfet_01v8      0.42  0.5  1   1
    mpb2    pfet_01v8_lvt  6     2    1   2
    mcb1    pfet_01v8_lvt  6     2    1   1
    mfn3    pfet_01v8_lvt  6     2    1   1
    mtail   pfet_01v8_lvt  6     2    20  1
    mtp     pfet_01v8_lvt  6.5   6    6   1
    mtn     pfet_01v8_lvt  6.5   6    6   1
    min1    pfet_01v8_lvt  15.625 1.2  4   8
    min2    pfet_01v8_lvt  15.625 1.2  4   8
    mfp1    pfet_01v8_lvt  1.14  0.5  1   1
    mfp2    pfet_01v8_lvt  6     1    2   1
    mflpp   pfet_01v8_lvt  6     1    2   1
    mflpn   pfet_01v8_lvt  6     1    2   1
    mop     pfet_01v8_lvt  8     0.5  4   1
    mopn    pfet_01v8_lvt  8     0.5  4   1
    msd2    pfet_01v8      0.42  8    1   1
    msd3    pfet_01v8      0.42  8    1   1
    msd4    pfet_01v8      0.42  8    1   1
    msd5    pfet_01v8      0.42  8    1   1
    msi1    pfet_01v8      0.42  0.5  1   1
    mcpp    pfet_01v8      0.42  0.5  1   1
    mcpn    pfet_01v8      0.42  0.5  1   1
    mcfp    pfet_01v8      0.42  0.5  1   1
}

# CMFB sizes, in the same form
set cmfb_sizes {
    ib      nfet_01v8_lvt  6     4    2   1
    pb1     nfet_01v8_lvt  6     4    1   1
    dc      nfet_01v8_lvt  5     2    4   1
    dr      nfet_01v8_lvt  5     2    4   1
    pb2     pfet_01v8_lvt  5     2    2   1
    ta      pfet_01v8_lvt  5     2    2   1
    tb      pfet_01v8_lvt  5     2    2   1
    a1      pfet_01v8_lvt  5     1    1   2
    a2      pfet_01v8_lvt  5     1    1   2
    b1      pfet_01v8_lvt  5     1    1   2
    b2      pfet_01v8_lvt  5     1    1   2
}

# res_high_po sizes: name, w, l
array set resistor_sizes {
    rib    {1 35.7}
    rpb1   {1 60.3}
    rfp3   {1 133}
    rsp    {2 27.2}
    rsn    {2 27.2}
    rcp    {1 14.5}
    rcn    {1 14.5}
    rzpp   {1 22}
    rznp   {1 22}
    rzpn   {1 22}
    rznn   {1 22}
    cmrdc  {0.5 14.5}
    cmrdr  {0.5 14.5}
    rzp    {4 6.58}
    rzn    {4 6.58}
}

drc off
units microns
load integrator1

# drawing helpers, in um
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a contact centred on x y, w by h, with landing pads on both metals
array set via_layers {v1 {m1 m2} v2 {m2 m3} v3 {m3 m4}}
array set via_least {v1 0.26 v2 0.28 v3 0.32}
array set via_pad {v1 {0.06 0.06} v2 {0.06 0.11} v3 {0.09 0.09}}
proc via {kind x y {w 0} {h 0}} {
    global via_layers via_least via_pad
    set w [expr {max($w, $via_least($kind))}]
    set h [expr {max($h, $via_least($kind))}]
    foreach layer $via_layers($kind) grow $via_pad($kind) {
        rect $layer [expr {$x - $w / 2 - $grow}] [expr {$y - $h / 2 - $grow}] [expr {$x + $w / 2 + $grow}] [expr {$y + $h / 2 + $grow}]
    }
    rect $kind [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

# vias from one metal up to another at one place
proc stack {from to x y {w 0} {h 0}} {
    set kinds {v1 v2 v3}
    for {set level $from} {$level < $to} {incr level} {
        via [lindex $kinds [expr {$level - 1}]] $x $y $w $h
    }
}

# substrate or well tap along a line, given by its contact's rectangle
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        rect psd [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
        rect psc $x1 $y1 $x2 $y2
    } else {
        rect nwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
        rect nsd [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
        rect nsc $x1 $y1 $x2 $y2
    }
    rect li [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
}

# a closed tap ring on the centre lines of its sides
proc ring {kind x1 y1 x2 y2} {
    set h 0.085
    tap $kind [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
    tap $kind [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    tap $kind [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
    tap $kind [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
}

# metal along a tap line, with contacts down to its li
proc strap {x1 y x2} {
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# one generated device, centred on x y, after an optional turn (sideways or clockwise)
proc generate {name cell args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$cell $name {*}$args
}

proc place {name x y {turn ""}} {
    select cell $name
    if {$turn eq "sideways"} {
        sideways
    } elseif {$turn eq "clockwise"} {
        clockwise 90
    }
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

proc device {name cell x y args} {
    generate $name $cell {*}$args
    place $name $x $y
}

# A MIM capacitor whose top plate has only the one narrow via3 column that the generator
# must draw (ccov +1), on its west side or, turned sideways, on its east side. Magic counts
# m4 over m3 inside the capacitor as wiring although the top plate shields it, so all
# other m4 stays outside.
proc mim {name x y size {turn ""}} {
    generate $name cap_mim_m3_1 w $size l $size wmax $size lmax $size ccov +1
    place $name $x $y $turn
}

# A resistor at the schematic's w and l, upright or turned clockwise. The kit's generators
# stop at their own fixed widths, so the 0p35 one is given wmax, and Magic extracts every
# width as res_high_po. ends(NAME,1) and ends(NAME,2) hold the centres of the low and high
# heads on m1.
proc resistor {name x y {turn ""}} {
    global resistor_sizes ends
    lassign $resistor_sizes($name) w l
    generate $name res_high_po_0p35 w $w l $l wmax $w guard 0
    place $name $x $y $turn
    set reach [expr {$l / 2.0 + 1.0}]
    if {$turn eq "clockwise"} {
        set ends($name,1) [list [expr {$x - $reach}] $y]
        set ends($name,2) [list [expr {$x + $reach}] $y]
    } else {
        set ends($name,1) [list $x [expr {$y - $reach}]]
        set ends($name,2) [list $x [expr {$y + $reach}]]
    }
}

# a resistor head brought up to m2, as a point for drop and run
proc head {name end} {
    global ends
    lassign $ends($name,$end) x y
    via v1 $x $y
    return $ends($name,$end)
}

# port label on a drawn rectangle
proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# ---------------------------------------------------------------- quads
# Three rows of ten columns of nfet_01v8_lvt. Every quad device is a series pair of halves
# side by side, each half a chain of four L = 3.675 um segments whose neighbours share their
# diffusion strips, and the pairs of the input (A), feedback (B) and damping (C) quads sit
# point-symmetric about the array centre:
#   row 1 (w 20.3):  dummy A1 B1 B3 A3 dummy
#   row 2 (w 28.7):  dummy C1 C4 C3 C2 dummy
#   row 3 (w 20.3):  dummy A4 B4 B2 A2 dummy
# Pairs in columns 0 and 1 end on VGP in the gap between them, columns 2 and 3 on VGN.
set pitch 17.4
set length 3.675
set segments 4
# half width of a column's chain and the centre of its outer strips
set chain_half [expr {($segments * ($length + 0.29) + 0.29) / 2.0}]
set strip [expr {$chain_half - 0.145}]
set rows {1 29.68 20.3  2 0 28.7  3 -29.68 20.3}

# bus centre lines in the channels, 0.8 um wide
set bus(vc1_top) 41.12
set bus(inp) 42.42
set bus(fbp) 43.72
set bus(vc2_r1) 18.24
set bus(outn) 16.94
set bus(vc1_r2) 15.64
set bus(vc2_r2) -15.64
set bus(outp) -16.94
set bus(vc2_r3) -18.24
set bus(vc1_bottom) -41.12
set bus(inn) -42.42
set bus(fbn) -43.72
set ring_y 44.95
set left_edge -36.0
set zn_x 186.0
set zp_x 188.5
set outn_x 190.0
set outp_x 191.6

# One column: a strip of n-diffusion under a chain of lvt gates, with contacts only at its two
# ends, so the inner diffusion joins neighbouring segments without metal. Each gate has its
# contact rows above and below, as the kit's generator draws them. A dummy column has contacts
# on every strip, so that the tie across it leaves no segment with a floating end.
proc chain {x y w {dummy 0}} {
    global segments length chain_half strip
    set half [expr {$w / 2.0}]
    rect ndiff [expr {$x - $chain_half}] [expr {$y - $half}] [expr {$x + $chain_half}] [expr {$y + $half}]
    for {set k 0} {$k < $segments} {incr k} {
        set x1 [expr {$x - $chain_half + 0.29 + $k * ($length + 0.29)}]
        set x2 [expr {$x1 + $length}]
        rect nmoslvt $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        foreach sign {1 -1} {
            set edge [expr {$y + $sign * $half}]
            rect poly $x1 $edge $x2 [expr {$edge + $sign * 0.44}]
            rect polycont [expr {$x1 + 0.08}] [expr {$edge + $sign * 0.19}] [expr {$x2 - 0.08}] [expr {$edge + $sign * 0.36}]
            rect viali [expr {$x1 + 0.08}] [expr {$edge + $sign * 0.19}] [expr {$x2 - 0.08}] [expr {$edge + $sign * 0.36}]
            rect m1 [expr {$x1 + 0.02}] [expr {$edge + $sign * 0.16}] [expr {$x2 - 0.02}] [expr {$edge + $sign * 0.39}]
        }
    }
    set centres [list [expr {$x - $strip}] [expr {$x + $strip}]]
    if {$dummy} {
        for {set k 1} {$k < $segments} {incr k} {
            lappend centres [expr {$x - $strip + $k * ($length + 0.29)}]
        }
    }
    foreach centre $centres {
        rect ndiffc [expr {$centre - 0.085}] [expr {$y - $half + 0.06}] [expr {$centre + 0.085}] [expr {$y + $half - 0.06}]
        rect viali [expr {$centre - 0.085}] [expr {$y - $half + 0.06}] [expr {$centre + 0.085}] [expr {$y + $half - 0.06}]
        rect m1 [expr {$centre - 0.115}] [expr {$y - $half}] [expr {$centre + 0.115}] [expr {$y + $half}]
    }
}

proc column {j} {
    global pitch
    return [expr {$j * $pitch}]
}

proc hbus {name x1 x2} {
    global bus
    rect m1 $x1 [expr {$bus($name) - 0.4}] $x2 [expr {$bus($name) + 0.4}]
}

# the bus that a device's gate or a dummy reaches, up or down
array set gate_bus {
    1,up vc1_top 1,down vc2_r1 2,up vc1_r2 2,down vc2_r2 3,up vc2_r3 3,down vc1_bottom
}

foreach {row y w} $rows {
    set half [expr {$w / 2.0}]
    for {set j 0} {$j < 10} {incr j} {
        set x [column $j]
        chain $x $y $w [expr {$j == 0 || $j == 9}]
        if {$j == 0 || $j == 9} {
            # dummies: drain, gate and source on one control line
            set side [expr {$j == 0 ? "up" : "down"}]
            set edge [expr {$j == 0 ? $y - $half - 0.39 : $y + $half + 0.39}]
            set target $bus($gate_bus($row,$side))
            rect m1 [expr {$x - $strip - 0.115}] $edge [expr {$x + $strip + 0.115}] $target
            continue
        }
        if {$row == 2} {
            set side [expr {$j in {1 2 7 8} ? "up" : "down"}]
        } else {
            set side [expr {$j <= 4 ? "up" : "down"}]
        }
        set sign [expr {$side eq "up" ? 1 : -1}]
        rect m1 [expr {$x - 6.5}] [expr {$y + $sign * ($half + 0.2)}] [expr {$x + 6.5}] $bus($gate_bus($row,$side))
    }

    # joins between neighbouring strips: pair middles, the virtual grounds, and the
    # feedback inputs in rows 1 and 3
    set joins {1 2 3 5 6 7}
    if {$row != 2} {
        lappend joins 4
    }
    foreach gap $joins {
        set x [expr {[column $gap] + $pitch / 2}]
        set join [expr {$pitch / 2 - $strip + 0.115}]
        rect m1 [expr {$x - $join}] [expr {$y - $half + 0.3}] [expr {$x + $join}] [expr {$y + $half - 0.3}]
    }
    foreach gap {2 6} {
        via v1 [expr {[column $gap] + $pitch / 2}] $y 0.5 [expr {$w - 2.0}]
    }
}

# input strips down or up to their buses: row, strip x, bus
set feeds [list \
    1 [expr {[column 1] - $strip}] inp  1 [expr {[column 8] + $strip}] inp  1 [expr {[column 4] + $pitch / 2}] fbp \
    3 [expr {[column 1] - $strip}] inn  3 [expr {[column 8] + $strip}] inn  3 [expr {[column 4] + $pitch / 2}] fbn \
    2 [expr {[column 1] - $strip}] outn  2 [expr {[column 5] - $strip}] outn \
    2 [expr {[column 4] + $strip}] outp  2 [expr {[column 8] + $strip}] outp]
array set row_y {1 29.68 2 0 3 -29.68}
array set row_half {1 10.15 2 14.35 3 10.15}
foreach {row x name} $feeds {
    set sign [expr {$bus($name) > $row_y($row) ? 1 : -1}]
    set start [expr {$row_y($row) + $sign * ($row_half($row) - 0.4)}]
    via v1 $x $start
    rect m2 [expr {$x - 0.2}] $start [expr {$x + 0.2}] $bus($name)
    via v1 $x $bus($name)
}

# buses
set right_end [expr {[column 9] + $strip + 0.115}]
foreach name {vc1_top vc1_r2 vc1_bottom} {
    hbus $name -9.4 $right_end
    via v1 -9.0 $bus($name)
}
foreach name {vc2_r1 vc2_r2 vc2_r3} {
    hbus $name -10.8 $right_end
    via v1 -10.4 $bus($name)
}
rect m2 -9.3 $bus(vc1_bottom) -8.7 $bus(vc1_top)
rect m2 -10.7 $bus(vc2_r3) -10.1 $bus(vc2_r1)
hbus vc1_top $left_edge -9.0
hbus vc2_r1 $left_edge -10.4
hbus inp $left_edge [expr {[column 8] + $strip + 0.305}]
hbus inn $left_edge [expr {[column 8] + $strip + 0.305}]
hbus fbp $left_edge [expr {[column 4] + $pitch / 2 + 0.3}]
hbus fbn $left_edge [expr {[column 4] + $pitch / 2 + 0.3}]
hbus outn [expr {[column 1] - $strip - 0.305}] [expr {$outn_x + 0.6}]
hbus outp [expr {[column 4] + $strip - 0.295}] [expr {$outp_x + 0.6}]

# substrate ring with its metal on the top and bottom sides, and taps under the middle buses
set ring_left -12.0
set ring_right [expr {$right_end + 2.39}]
ring p $ring_left -$ring_y $ring_right $ring_y
strap $ring_left $ring_y $ring_right
strap $ring_left -$ring_y $ring_right
tap p $ring_left [expr {$bus(outn) - 0.085}] $ring_right [expr {$bus(outn) + 0.085}]
tap p $ring_left [expr {$bus(outp) - 0.085}] $ring_right [expr {$bus(outp) + 0.085}]

# The 28.7 um devices are too tall for the channel taps alone to keep every n-diffusion
# within 15 um of a tap (LU.2), so each gap between devices gets one too.
for {set gap 0} {$gap < 9} {incr gap} {
    set x [expr {[column $gap] + $pitch / 2}]
    tap p [expr {$x - 0.085}] -$ring_y [expr {$x + 0.085}] $ring_y
}

# virtual grounds, up and down to the capacitor trunks
set vgp_x [expr {[column 2] + $pitch / 2}]
set vgn_x [expr {[column 6] + $pitch / 2}]
rect m2 [expr {$vgp_x - 0.5}] -52.1 [expr {$vgp_x + 0.5}] 49.5
rect m2 [expr {$vgn_x - 0.5}] -49.5 [expr {$vgn_x + 0.5}] 52.1

# ---------------------------------------------------------------- capacitors
# Two rows of four 50 x 50 um units, ABBA above the quads and BAAB below, where A is VGP
# to ZN and B is VGN to ZP. The top plates meet on m4 trunks between the rows and the
# quads, the bottom plates on m2 and m3 trunks outside.
set cap_y 78.2
set cap_pitch 55.0
# The rows are centred a little left of the quads, so that the last unit stays clear of the Z
# lines at the right.
set centre 74.25
for {set k 0} {$k < 4} {incr k} {
    set cap_x($k) [expr {$centre + ($k - 1.5) * $cap_pitch}]
    set plate_column($k) [expr {$cap_x($k) - 25.28}]
}
set cap_units {top 0 A  top 1 B  top 2 B  top 3 A  bottom 0 B  bottom 1 A  bottom 2 A  bottom 3 B}
foreach {side k kind} $cap_units {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set y [expr {$sign * $cap_y}]
    mim c${side}_$k $cap_x($k) $y 50

    # top-plate column down or up to its trunk
    if {$side eq "top"} {
        set reach [expr {$kind eq "A" ? 47.0 : 49.6}]
    } else {
        set reach [expr {$kind eq "B" ? 47.0 : 49.6}]
    }
    set x $plate_column($k)
    rect m4 [expr {$x - 0.25}] [expr {$sign * $reach}] [expr {$x + 0.25}] [expr {$sign * 53.6}]
}

# top-plate trunks
rect m4 [expr {$plate_column(0) - 0.25}] 47.0 [expr {$plate_column(3) + 0.25}] 49.0
rect m4 [expr {$plate_column(1) - 0.25}] 49.6 [expr {$vgn_x + 0.6}] 51.6
rect m4 [expr {$plate_column(0) - 0.25}] -49.0 [expr {$plate_column(3) + 0.25}] -47.0
rect m4 [expr {$plate_column(1) - 0.25}] -51.6 [expr {$plate_column(2) + 0.25}] -49.6
stack 2 4 $vgp_x 48.0 0.6 0.6
stack 2 4 $vgn_x 50.6 0.6 0.6
stack 2 4 $vgn_x -48.0 0.6 0.6
stack 2 4 $vgp_x -50.6 0.6 0.6

# bottom plates: the middle pair of each row is joined across its gap and reaches the outer
# trunk on m3, the end units reach the inner trunk on m2
set plate_edge [expr {$cap_y + 25.2}]
foreach sign {1 -1} {
    set middle [expr {($cap_x(1) + $cap_x(2)) / 2}]
    rect m3 [expr {$cap_x(1) + 25.9}] [expr {$sign * ($cap_y - 25.2)}] [expr {$cap_x(2) - 25.9}] [expr {$sign * $plate_edge}]
    rect m3 [expr {$middle - 2.0}] [expr {$sign * ($plate_edge - 1.0)}] [expr {$middle + 2.0}] [expr {$sign * ($plate_edge + 5.1)}]
    foreach k {0 3} {
        set x $cap_x($k)
        rect m3 [expr {$x - 2.0}] [expr {$sign * ($plate_edge - 1.0)}] [expr {$x + 2.0}] [expr {$sign * ($plate_edge + 2.6)}]
        via v2 $x [expr {$sign * ($plate_edge + 1.6)}] 3.0 0.6
    }
    rect m2 [expr {$cap_x(0) - 2.0}] [expr {$sign * ($plate_edge + 1.1)}] [expr {$zn_x - 1.2}] [expr {$sign * ($plate_edge + 2.1)}]
    rect m3 [expr {$middle - 2.0}] [expr {$sign * ($plate_edge + 4.1)}] [expr {$zp_x + 0.6}] [expr {$sign * ($plate_edge + 5.1)}]
}

# ZN runs down on m2 and ZP on m3 at the right of the capacitors. Below, the ZP inner trunk
# rises to m3 to cross ZN, and the ZN outer trunk drops to m2 under ZP.
set top_inner [expr {$plate_edge + 1.6}]
set top_outer [expr {$plate_edge + 4.6}]
rect m2 [expr {$zn_x - 1.2}] [expr {$top_inner - 0.5}] [expr {$zn_x + 0.6}] [expr {$top_inner + 0.5}]
rect m2 [expr {$zn_x - 0.6}] -$top_outer [expr {$zn_x + 0.6}] $top_inner
rect m3 [expr {$zp_x - 0.6}] -$top_inner [expr {$zp_x + 0.6}] $top_outer
via v2 [expr {$zn_x - 2.0}] -$top_inner 0.6 0.6
rect m3 [expr {$zn_x - 2.0}] [expr {-$top_inner - 0.5}] [expr {$zp_x + 0.6}] [expr {-$top_inner + 0.5}]
via v2 $zn_x -$top_outer 0.6 0.6

# Lead resistors, side by side between the quads and the Z lines. rzp takes OUTN from the bus
# above to ZN, rzn takes ZP to OUTP on the bus below. The buses are far enough away for the
# resistors to grow by a fifth.
resistor rzn 172.0 0.0
resistor rzp 177.3 0.0
lassign $ends(rzp,2) x y
rect m1 [expr {$x - 0.5}] $y [expr {$x + 0.5}] $bus(outn)
lassign [head rzp 1] x y
rect m2 $x [expr {$y - 0.25}] $zn_x [expr {$y + 0.25}]
lassign $ends(rzn,1) x y
rect m1 [expr {$x - 0.5}] $bus(outp) [expr {$x + 0.5}] $y
lassign [head rzn 2] x y
via v2 $x $y
rect m3 $x [expr {$y - 0.25}] $zp_x [expr {$y + 0.25}]

# The CMFB senses the virtual grounds. VGP comes down on m2 from its m4 line above the OUTN bus,
# VGN from its line above the OUTP bus, right of the Z lines.
rect m2 [expr {$outn_x - 0.3}] -84.8 [expr {$outn_x + 0.3}] $bus(outn)
rect m2 [expr {$outp_x - 0.3}] -84.8 [expr {$outp_x + 0.3}] $bus(outp)
stack 2 4 $outn_x $bus(outn) 0.4 0.4
stack 2 4 $outp_x $bus(outp) 0.4 0.4

# Each virtual ground runs to the op-amp on m3 over the output bus that its own capacitors
# tie it to (VGP over OUTN), so the coupling adds to its integrating capacitor. It crosses
# the output lines on m4.
set vg_end 195.0
via v2 $vgp_x $bus(outn) 0.6 0.4
rect m3 [expr {$vgp_x - 0.5}] [expr {$bus(outn) - 0.4}] 183.5 [expr {$bus(outn) + 0.4}]
via v3 183.2 $bus(outn) 0.4 0.4
rect m4 182.9 [expr {$bus(outn) - 0.4}] $vg_end [expr {$bus(outn) + 0.4}]
via v2 $vgn_x $bus(outp) 0.6 0.4
rect m3 [expr {$vgn_x - 0.5}] [expr {$bus(outp) - 0.4}] 183.5 [expr {$bus(outp) + 0.4}]
via v3 183.2 $bus(outp) 0.4 0.4
rect m4 182.9 [expr {$bus(outp) - 0.4}] $vg_end [expr {$bus(outp) + 0.4}]

# ---------------------------------------------------------------- transistors
foreach {name model w l fingers units} $opamp_sizes {
    set size($name) [list $model $w $l $fingers $units]
}
foreach {name model w l fingers units} $cmfb_sizes {
    set size(cm$name) [list $model $w $l $fingers $units]
}
set diodes {mpb2 mfp1 mfp2 mcb2 mcb3 mfn2 mfn1 mib cmdc cmdr cmib cmpb2}

# One transistor with its strips gathered. Even strips go to a bar on the far side, odd
# strips to a bar beyond the gate line on the channel side, and the gate line has a via at
# the first strip. term(INST,a|b) holds the strips' x and the bar's y, term(INST,g) the via.
proc mos {inst name x y} {
    global size term diodes
    lassign $size($name) model w l fingers
    set pfet [string match p* $model]
    device $inst $model $x $y w $w l $l nf $fingers guard 0
    set s [expr {$pfet ? -1 : 1}]
    set half [expr {$w / 2.0}]
    set pitch [expr {$l + 0.29}]
    set first [expr {$x - $fingers * $pitch / 2.0}]
    set pad [expr {$pfet ? 0.205 : 0.16}]
    set pad_half [expr {max($l / 2.0 - 0.02, 0.145)}]

    # Both rows of gate contacts are joined, since a short finger's contact alone is under
    # the m1 minimum area.
    set gate_y [expr {$y + $s * ($half + $pad + 0.2)}]
    set gate_end [expr {$first + ($fingers - 0.5) * $pitch + $pad_half}]
    rect m1 [expr {$first - 0.25}] [expr {$y + $s * ($half + $pad)}] $gate_end [expr {$y + $s * ($half + $pad + 0.4)}]
    rect m1 [expr {$first - 0.1}] [expr {$y - $s * ($half + $pad)}] [expr {$first + $fingers * $pitch + 0.1}] [expr {$y - $s * ($half + $pad + 0.23)}]
    via v1 $first $gate_y

    set reach [expr {max($half - 0.3, 0)}]
    set far [expr {$y - $s * ($half + 0.8)}]
    set near [expr {$y + $s * ($half + $pad + 1.0)}]
    set xa {}
    set xb {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set strip [expr {$first + $k * $pitch}]
        if {$k % 2 == 0} {
            via v1 $strip [expr {$y - $s * $reach}]
            rect m2 [expr {$strip - 0.2}] [expr {$y - $s * $reach}] [expr {$strip + 0.2}] $far
            lappend xa $strip
        } else {
            via v1 $strip [expr {$y + $s * $reach}]
            rect m2 [expr {$strip - 0.2}] [expr {$y + $s * $reach}] [expr {$strip + 0.2}] $near
            lappend xb $strip
        }
    }
    rect m2 [expr {[lindex $xa 0] - 0.2}] [expr {$far - 0.25}] [expr {[lindex $xa end] + 0.2}] [expr {$far + 0.25}]
    set start [expr {$name in $diodes ? $first : [lindex $xb 0]}]
    rect m2 [expr {$start - 0.2}] [expr {$near - 0.25}] [expr {[lindex $xb end] + 0.2}] [expr {$near + 0.25}]
    if {$name in $diodes} {
        rect m2 [expr {$first - 0.2}] $gate_y [expr {$first + 0.2}] $near
    }
    set term($inst,a) [list $xa $far]
    set term($inst,b) [list $xb $near]
    set term($inst,g) [list $first $gate_y]
    set term($inst,x) [list [expr {$first - 0.145}] [expr {$first + $fingers * $pitch + 0.145}]]
}

proc left {inst} {
    global term
    return [lindex $term($inst,x) 0]
}

proc right {inst} {
    global term
    return [lindex $term($inst,x) 1]
}

# A row of transistors with their channel-side edges on one line, left to right from x.
# Items are instance names (NAME or NAME_UNIT) or a number for extra space.
proc row {kind edge x gap items} {
    global size
    set s [expr {$kind eq "p" ? 1 : -1}]
    foreach item $items {
        if {[string is double $item]} {
            set x [expr {$x + $item}]
            continue
        }
        regsub {_[0-9]+$} $item {} name
        lassign $size($name) model w l fingers
        set width [expr {$fingers * ($l + 0.29) + 0.29}]
        mos $item $name [expr {$x + $width / 2.0}] [expr {$edge + $s * $w / 2.0}]
        set x [expr {$x + $width + $gap}]
    }
    return [expr {$x - $gap}]
}

proc span {gap items} {
    global size
    set total [expr {-$gap}]
    foreach item $items {
        if {[string is double $item]} {
            set total [expr {$total + $item}]
            continue
        }
        regsub {_[0-9]+$} $item {} name
        lassign $size($name) model w l fingers
        set total [expr {$total + $fingers * ($l + 0.29) + 0.29 + $gap}]
    }
    return $total
}

# a row centred on the op-amp's centre line; returns its left end
proc centred {kind edge gap items} {
    global centre_x
    set x [expr {$centre_x - [span $gap $items] / 2.0}]
    row $kind $edge $x $gap $items
    return $x
}

# supply tap and m1 strap along a row's far side, from x1 to x2; a p row also gets its well
proc supply {kind y x1 x2 {edge ""}} {
    set h 0.085
    if {$kind eq "p"} {
        tap n $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
        rect nwell [expr {$x1 - 1.0}] [expr {$edge - 1.0}] [expr {$x2 + 1.0}] [expr {$y + 0.6}]
    } else {
        tap p $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    }
    strap $x1 $y $x2
}

# a transistor whose far bar is its supply: m2 from the bar over the strap, with vias
proc tie {inst strap_y} {
    global term
    lassign $term($inst,a) xs y
    set x1 [expr {[lindex $xs 0] - 0.2}]
    set x2 [expr {[lindex $xs end] + 0.2}]
    rect m2 $x1 $y $x2 $strap_y
    via v1 [expr {($x1 + $x2) / 2}] $strap_y [expr {$x2 - $x1 - 0.12}] 0.26
}

# ---------------------------------------------------------------- routing helpers
# A net runs on a horizontal m4 track, and each of its bars or gate vias reaches the track
# by an m3 drop. Long connections between tracks are m3 lanes.
proc at {inst kind {index 0}} {
    global term
    if {$kind eq "g"} {
        return $term($inst,g)
    }
    lassign $term($inst,$kind) xs y
    return [list [lindex $xs $index] $y]
}

# a bar moved sideways, for small transistors whose strips sit too close for two drops
proc shifted {inst kind dx} {
    lassign [at $inst $kind end] x y
    rect m2 $x [expr {$y - 0.25}] [expr {$x + $dx}] [expr {$y + 0.25}]
    return [list [expr {$x + $dx}] $y]
}

proc drop {point track} {
    lassign $point x y
    via v2 $x $y
    rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $track
    via v3 $x $track
    return $x
}

proc lane {x args} {
    rect m3 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$args] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$args]
    foreach y $args {
        via v3 $x $y
    }
}

proc track {y x1 x2} {
    rect m4 [expr {$x1 - 0.25}] [expr {$y - 0.25}] [expr {$x2 + 0.25}] [expr {$y + 0.25}]
}

proc run {y points {extra {}}} {
    set xs $extra
    foreach point $points {
        lappend xs [drop $point $y]
    }
    track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# m2 along the far or near bars of neighbouring transistors
proc join_bars {from to kind} {
    lassign [at $from $kind 0] x1 y
    set x2 [lindex [at $to $kind end] 0]
    rect m2 [expr {$x1 - 0.2}] [expr {$y - 0.25}] [expr {$x2 + 0.2}] [expr {$y + 0.25}]
}

# m1 along the gate lines of neighbouring transistors, from x1 if given
proc join_gates {from to {x1 ""}} {
    lassign [at $from g] x y
    if {$x1 eq ""} {
        set x1 [expr {$x - 0.25}]
    }
    rect m1 $x1 [expr {$y - 0.2}] [expr {[right $to] - 0.31}] [expr {$y + 0.2}]
}

# n-well of its own with a tap ring, tied to the source bar on the far side
proc own_well {inst} {
    global term
    lassign $term($inst,x) x1 x2
    lassign $term($inst,a) xs top
    set bottom [expr {[lindex $term($inst,b) 1] - 1.1}]
    ring n [expr {$x1 - 1.0}] $bottom [expr {$x2 + 1.0}] $top
    strap [expr {$x1 - 1.0}] $top [expr {$x2 + 1.0}]
    via v1 [expr {([lindex $xs 0] + [lindex $xs end]) / 2}] $top [expr {[lindex $xs end] - [lindex $xs 0] + 0.28}] 0.26
    rect nwell [expr {$x1 - 1.5}] [expr {$bottom - 0.5}] [expr {$x2 + 1.5}] [expr {$top + 0.5}]
}

# The op-amp and CMFB rows are centred on centre_x. Each side has a column with the Miller
# capacitors and their resistors, mirrored about centre_x, and the left one hangs off
# op_left. Tracks keep their heights when sizes change and most lanes follow the rows they
# pass, so a re-size moves only a few wires.
set centre_x 310.0
set op_left 201.0
set miller_x 235.0
set vss_rail -112.0
set quad_vss_x 193.0

# a lane carried on down to a resistor head, with a jog when the lane runs beside it
proc lane_to {x y res end} {
    global ends
    lassign $ends($res,$end) head_x head_y
    stack 1 3 $head_x $head_y
    rect m3 [expr {$x - 0.2}] $head_y [expr {$x + 0.2}] $y
    if {$head_x != $x} {
        rect m3 [expr {min($x, $head_x) - 0.2}] [expr {$head_y - 0.2}] [expr {max($x, $head_x) + 0.2}] [expr {$head_y + 0.2}]
    }
}

# ---------------------------------------------------------------- CMFB
# Each pair is split into halves placed ABBA beside its tail source. The load diodes share
# the lower row with the bias mirror, and their source resistors lie side by side below it.
set cm_pairs {cma1_1 cma2_1 cma2_2 cma1_2 cmta cmpb2 cmtb cmb1_1 cmb2_1 cmb2_2 cmb1_2}
centred p -80.0 1.2 $cm_pairs
centred n -94.0 1.2 {cmib cmpb1 2.0 cmdr cmdc}
supply p -73.0 [left cma1_1] [right cmb1_2] -80.0
supply n -102.0 [left cmib] [right cmdc]
tie cmpb2 -73.0
foreach inst {cmib cmpb1} {
    tie $inst -102.0
}

# The tail sources have their tails on the far bar, next to the pairs' sources, and their
# supply on the near bar, which climbs over them to the strap.
join_bars cma1_1 cmta a
join_bars cmtb cmb1_2 a
foreach inst {cmta cmtb} {
    lassign [at $inst b] x y
    via v2 $x $y
    rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] -73.0
    stack 1 3 $x -73.0
}

set ibcm_x [expr {[left cmib] - 1.7}]
join_gates cmta cmtb
join_gates cmib cmpb1 [expr {$ibcm_x - 0.2}]
stack 1 3 $ibcm_x [lindex [at cmib g] 1]
rect m3 [expr {$ibcm_x - 0.2}] -110.0 [expr {$ibcm_x + 0.2}] [lindex [at cmib g] 1]

run -82.5 [list [at cmpb2 b] [at cmpb1 b]]
run -83.5 [list [at cma1_1 g] [at cma1_2 g]] $outn_x
stack 2 4 $outn_x -83.5
run -84.5 [list [at cmb1_1 g] [at cmb1_2 g]] $outp_x
stack 2 4 $outp_x -84.5
run -86.5 [list [at cma1_1 b] [at cma1_2 b] [at cmb1_1 b] [at cmb1_2 b] [at cmdc b]]
run -87.5 [list [at cma2_1 b] [at cma2_2 b] [at cmb2_1 b] [at cmb2_2 b] [at cmdr b]]
set vcm_x [expr {[left cma1_1] - 5.86}]
run -85.5 [list [at cma2_1 g] [at cma2_2 g] [at cmb2_1 g] [at cmb2_2 g]] $vcm_x
lane $vcm_x -85.5
rect m3 [expr {$vcm_x - 0.2}] -110.0 [expr {$vcm_x + 0.2}] -85.5

# load diodes' source resistors, far heads under the CMC diode and VSS heads down to the rail
set x [lindex [at cmdc a 2] 0]
resistor cmrdr [expr {$x - 8.25}] -104.5 clockwise
resistor cmrdc [expr {$x - 8.25}] -106.6 clockwise
run -104.5 [list [at cmdr a 2] [head cmrdr 2]]
run -106.6 [list [at cmdc a 1] [head cmrdc 2]]
set x [lindex $ends(cmrdr,1) 0]
rect m1 [expr {$x - 0.3}] $vss_rail [expr {$x + 0.3}] -104.5

# ---------------------------------------------------------------- op-amp
# Rows of one type each, the P half left of the centre line and the N half right of it.
# The input pair is ABBA four times over in one row. Each mirror sits in one row in one
# orientation with its diode, but for the CMC mirror, whose diode is the CMFB load.
set pair {min1_1 min2_1 min2_2 min1_2 min1_3 min2_3 min2_4 min1_4 min1_5 min2_5 min2_6 min1_6 min1_7 min2_7 min2_8 min1_8}
set pair_left [centred p 30.0 1.2 $pair]
row p 30.0 [expr {$pair_left - 2.0 - [span 1.2 {msi1 mcpp mop mfp1}]}] 1.2 {msi1 mcpp mop mfp1}
row p 30.0 [expr {[right min1_8] + 2.0}] 1.2 {mopn mcpn mcfp}
row p 30.0 $op_left 1.2 {msd2 msd3}
row p 34.5 $op_left 1.2 {msd5 msd4}
centred p 90.0 1.4 {mtp mcb1 mpb2_1 mtail mpb2_2 mfn3 mtn}
centred p 62.0 11.13 {mflpp mfp2 mflpn}
centred n -2.0 1.2 {mcop mcgp mon mflnp mfn2 mfn1 mflnn monn mcgn mcon}
row n -2.0 [expr {[right mcon] + 2.2}] 1.2 {msi2 mcfn}
centred n -22.0 1.2 {mkp mcp mcb2 mcb3 mcn mkn}
centred n -44.0 1.2 {mfp3 msp mib msn mpb1}
row n -44.0 [expr {[right mpb1] + 2.0}] 1.2 {msd1}

# Miller capacitors with their resistors on the rows' side. The left pair is turned
# sideways, so every top-plate column faces its resistor.
set miller_right [expr {2 * $centre_x - $miller_x}]
set left_cap_x [expr {$miller_x - 17.93}]
set right_cap_x [expr {2 * $centre_x - $left_cap_x}]
foreach {name x y turn} [list ccpp $left_cap_x -10.0 sideways  ccnp $left_cap_x -40.0 sideways \
        ccpn $right_cap_x -10.0 ""  ccnn $right_cap_x -40.0 ""] {
    mim $name $x $y 28 $turn
}
foreach {name x y} [list rzpp $miller_x -10.0  rznp $miller_x -40.0  rzpn $miller_right -10.0  rznn $miller_right -40.0] {
    resistor $name $x $y
}
# low heads over to the top-plate columns, 14.37 um from the capacitors' centres
foreach {name column} [list rzpp [expr {$left_cap_x + 14.37}]  rznp [expr {$left_cap_x + 14.37}] \
        rzpn [expr {$right_cap_x - 14.37}]  rznn [expr {$right_cap_x - 14.37}]] {
    lassign $ends($name,1) x y
    stack 1 4 $x $y
    rect m4 [expr {min($x, $column) - 0.25}] [expr {$y - 0.25}] [expr {max($x, $column) + 0.25}] [expr {$y + 0.25}]
}

# supplies, wells and ties
set row1_right [right mtn]
set pbias_x [expr {$right_cap_x + 16.5}]
set vfn_x [expr {$right_cap_x + 18.0}]
set vdd_x [expr {$right_cap_x + 19.5}]
set vss_x [expr {$right_cap_x + 21.0}]
supply p 98.5 [left mtp] $row1_right 90.0
supply p 49.4 $op_left [right mcfp] 30.0

# The input pair is tall enough that its lower p-diffusion is more than 15 um from the tap
# above (LU.3), so the row gets a second tap under its gate lines.
tap n $op_left 28.215 [right mcfp] 28.385
rect nwell [expr {$op_left - 1.0}] 27.9 [expr {[right mcfp] + 1.0}] 29.5
strap $op_left 28.3 [right mcfp]
supply n -10.0 [left mcop] [right mcfn]
supply n -32.0 [expr {[left mkp] - 3.5}] [right mkn]
supply n -56.0 [expr {[left mfp3] - 3.4}] [right msd1]
foreach inst {mtp mcb1 mpb2_1 mtail mpb2_2 mfn3 mtn} {
    tie $inst 98.5
}
foreach inst {msd5 msi1 mcpp mop mfp1 mopn mcpn mcfp} {
    tie $inst 49.4
}
foreach inst {mcop mcgp mon mfn1 monn mcgn mcon msi2 mcfn} {
    tie $inst -10.0
}
tie mcb3 -32.0
tie msd1 -56.0
foreach inst {mflpp mfp2 mflpn} {
    own_well $inst
}

# IB mirror source resistors, side by side under their row with the VSS heads in line on the
# left. Each source drops to its resistor's centre line and runs along it on m4 to the head.
set bank_left [expr {[left mfp3] - 2.0}]
set y -58.5
foreach {name pitch} {rsp 0 rsn 3.24 rib 2.74 rpb1 2.24 rfp3 2.24} {
    set y [expr {$y - $pitch}]
    set l [lindex $resistor_sizes($name) 1]
    resistor $name [expr {$bank_left + $l / 2.0}] $y clockwise
}
lassign $ends(rfp3,1) x y
rect m1 [expr {$x - 0.3}] $y [expr {$x + 0.3}] -56.0
foreach {inst name} {msp rsp msn rsn mib rib mpb1 rpb1 mfp3 rfp3} {
    lassign [at $inst a end] x bar
    if {$inst eq "msp"} {
        set x [lindex $ends(rsp,2) 0]
    } elseif {$inst in {msn mib}} {
        set x [expr {([left $inst] + [right $inst]) / 2}]
    }
    run [lindex $ends($name,2) 1] [list [list $x $bar] [head $name 2]]
}

# CMC sink source resistors in one line under their row, each far head under its last source
# strip and its VSS head up to the strap
foreach {inst name} {mcp rcp mcn rcn} {
    lassign [at $inst a end] x y
    resistor $name [expr {$x - 8.25}] -35.0 clockwise
    rect m2 [expr {$x - 0.2}] -35.0 [expr {$x + 0.2}] $y
    via v1 $x -35.0
    set x [lindex $ends($name,1) 0]
    rect m1 [expr {$x - 0.3}] -35.0 [expr {$x + 0.3}] -32.0
}

# gate lines: pbias across the top row, IBOP across the bottom row, VSS on the pull-up chain
set ibop_x [expr {[left mfp3] - 2.0}]
join_gates mtp mtn
rect m1 [expr {$row1_right - 0.5}] [expr {[lindex [at mtn g] 1] - 0.2}] [expr {$pbias_x + 0.2}] [expr {[lindex [at mtn g] 1] + 0.2}]
join_gates mfp3 msd1 [expr {$ibop_x - 0.3}]
join_gates msd2 msd3 [expr {$op_left - 0.9}]
join_gates msd5 msd4 [expr {$op_left - 0.9}]
rect m1 [expr {$op_left - 0.9}] [lindex [at msd2 g] 1] [expr {$op_left - 0.5}] [lindex [at msd5 g] 1]
rect m1 $quad_vss_x 31.6 [expr {$op_left - 0.5}] 32.0

# input pair sources, and the tail from the tail source
join_bars min1_1 min1_8 a
foreach {one two} {min2_4 min1_4  min1_5 min2_5} {
    set x [expr {([right $one] + [left $two]) / 2}]
    via v2 $x [lindex [at mtail b] 1]
    rect m3 [expr {$x - 0.2}] [lindex [at $one a] 1] [expr {$x + 0.2}] [lindex [at mtail b] 1]
    via v2 $x [lindex [at $one a] 1]
}

# pull-up chain: VDD, su3, su2, su1, sleep
foreach {from to} {msd5 msd4  msd2 msd3} {
    lassign [at $from b] x1 y1
    lassign [at $to a] x2 y2
    via v2 $x1 $y1
    via v2 $x2 $y2
    rect m3 [expr {$x1 - 0.2}] $y1 [expr {$x1 + 0.2}] $y2
    rect m3 [expr {$x1 - 0.2}] [expr {$y2 - 0.2}] $x2 [expr {$y2 + 0.2}]
}
lassign [at msd4 b] x y1
set y2 [lindex [at msd3 b] 1]
via v2 $x $y1
via v2 $x $y2
rect m3 [expr {$x - 0.2}] $y2 [expr {$x + 0.2}] $y1

# virtual grounds into the pair
set units_a {min1_1 min1_2 min1_3 min1_4 min1_5 min1_6 min1_7 min1_8}
set units_b {min2_1 min2_2 min2_3 min2_4 min2_5 min2_6 min2_7 min2_8}
set points {}
foreach inst $units_a {
    lappend points [at $inst g]
}
run 16.94 $points $vg_end
rect m4 $vg_end [expr {$bus(outp) - 0.4}] 196.9 [expr {$bus(outp) + 0.4}]
lane 196.5 $bus(outp) 13.0
set points {}
foreach inst $units_b {
    lappend points [at $inst g]
}
run 13.0 $points 196.5

# Folding nodes. min2_1 takes its second drain strip, clear of the foldp lane, and the last
# B unit's drain strip is the foldn lane itself.
set foldp_x [expr {[lindex [at min2_1 g] 0] + 1.195}]
set foldn_x [lindex [at min2_8 b 1] 0]
set points {}
foreach inst $units_a {
    lappend points [at $inst b 0]
}
run 22.0 $points $foldp_x
lane $foldp_x 22.0 -17.0 -32.0
run -17.0 [list [at mcp b 0]] $foldp_x
run -32.0 [list [at mkp a 1] [at msp b]] $foldp_x
set points [list [at min2_1 b 1]]
foreach inst [lrange $units_b 1 end-1] {
    lappend points [at $inst b 0]
}
run 21.0 $points $foldn_x
drop [at min2_8 b 1] -33.0
via v3 $foldn_x 21.0
via v3 $foldn_x -18.0
run -18.0 [list [at mcn b 0]] $foldn_x
run -33.0 [list [at mkn a 1] [at msn b]] $foldn_x

# cascode bottom: the cascode diode's source and the diode below it
run -19.0 [list [at mcb2 a] [at mcb3 b]]

# class-AB gates, P half, down to the Miller resistors
set pgp_x $miller_x
set ngp_x [expr {$miller_x + 2.0}]
run 87.0 [list [at mtp b 0] [at mflpp a 0]] $pgp_x
lane $pgp_x 87.0 26.0
lane_to $pgp_x 26.0 rzpp 2
run 26.0 [list [shifted mcpp b 0.5] [at mop g] [at mflnp b]] $pgp_x
run 56.0 [list [at mflpp b]] $ngp_x
lane $ngp_x 56.0 11.0 -12.0
lane_to $ngp_x -12.0 rznp 2
run 11.0 [list [shifted mcgp b 0.5] [at mon g]] $ngp_x
run -12.0 [list [at mkp b] [at mflnp a]] $ngp_x

# class-AB gates, N half
set pgn_x $miller_right
set ngn_x [expr {$miller_right - 2.0}]
run 86.0 [list [at mflpn a 1] [at mtn b end]] $pgn_x
lane $pgn_x 86.0 25.0
lane_to $pgn_x 25.0 rzpn 2
run 25.0 [list [at mflnn b] [at mopn g] [shifted mcpn b 0.5]] $pgn_x
run 55.0 [list [at mflpn b]] $ngn_x
lane $ngn_x 55.0 10.0 -13.0
lane_to $ngn_x -13.0 rznn 2
run 10.0 [list [shifted mcgn b 0.5] [at monn g]] $ngn_x
run -13.0 [list [at mkn b] [at mflnn a]] $ngn_x

# outputs down to the Miller capacitors' bottom plates, which are joined across each column
set drvp_x [expr {$op_left + 3.0}]
set drvn_x [expr {2 * $centre_x - $drvp_x}]
run 19.5 [list [at mop b 1] [shifted mcop b 0.5] [at mon b 2]] [list 191.0 $drvp_x]
run 18.5 [list [at mopn b 1] [shifted mcon b 0.5] [at monn b 3]] [list 191.0 $drvn_x]
foreach {x y} [list $drvp_x 19.5 $drvn_x 18.5] {
    lane $x $y
    rect m3 [expr {$x - 0.2}] 3.7 [expr {$x + 0.2}] $y
}
foreach x [list $left_cap_x $right_cap_x] {
    rect m3 [expr {$x - 12.0}] -26.0 [expr {$x + 12.0}] -24.0
}

# bias lines
set vcn_x [expr {([right mop] + [left mfp1]) / 2}]
set vfp_x [expr {[lindex [at min2_1 g] 0] - 0.905}]
set fpa_x [expr {([right mfp1] + [left min1_1]) / 2}]
set cmc_x [expr {[left mfp3] - 3.7}]
run 85.0 [list [at mcb1 b]] $vcn_x
lane $vcn_x 85.0 -15.0
run -15.0 [list [at mkp g] [at mcb2 b] [at mkn g]] $vcn_x
run -16.0 [list [at mcp g] [at mcn g]] $cmc_x
lane $cmc_x -16.0 -86.5
track -86.5 $cmc_x [lindex [at cma1_1 b] 0]
run 84.0 [list [at mfn3 b]] $vfn_x
lane $vfn_x 84.0 8.0
run 8.0 [list [at mflnp g] [at mfn2 b] [at mflnn g] [shifted mcfn b 0.5]] $vfn_x
run -37.0 [list [at mfp3 b]] $vfp_x
lane $vfp_x -37.0 57.0
run 57.0 [list [at mflpp g] [at mfp2 b] [at mflpn g] [shifted mcfp b 0.5]] $vfp_x
drop [shifted mfp1 b [expr {$fpa_x - [lindex [at mfp1 b] 0]}]] 83.0
run 83.0 [list [at mfp2 a 0]] $fpa_x
stack 1 3 $pbias_x [lindex [at mtn g] 1]
lane $pbias_x [lindex [at mtn g] 1] -55.0
run -55.0 [list [at mpb1 b]] $pbias_x
run 3.0 [list [at mfn2 a] [at mfn1 b]]
stack 1 3 $ibop_x [lindex [at mfp3 g] 1]
rect m3 [expr {$ibop_x - 0.2}] -110.0 [expr {$ibop_x + 0.2}] [lindex [at mfp3 g] 1]

# sleep and wake
set sleep_x [expr {[right msd1] + 1.1}]
run 6.0 [list [at mcop g] [at mcgp g] [at mcgn g] [at mcon g] [at msi2 g] [at mcfn g] [at msi1 g] [at msd2 a]] $sleep_x
lane $sleep_x 6.0 -38.0
run -38.0 [list [at msd1 b]] $sleep_x
run 5.0 [list [at mcpp g] [at mcpn g] [at mcfp g] [shifted msi1 b 0.5] [shifted msi2 b 0.5]]

# supplies to the lines at the right, and the substrate ring of the quads to VSS
foreach {y x} [list 98.5 $row1_right  49.4 [right mcfp]  28.3 [right mcfp]  -73.0 [right cmb1_2]] {
    rect m1 [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$vdd_x + 0.3}] [expr {$y + 0.2}]
    via v1 $vdd_x $y
}
rect m2 [expr {$vdd_x - 0.3}] -73.0 [expr {$vdd_x + 0.3}] 98.5
foreach {y x} [list -10.0 [right mcfn]  -32.0 [right mkn]  -56.0 [right msd1]  -102.0 [right cmdc]] {
    rect m1 [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$vss_x + 0.3}] [expr {$y + 0.2}]
    via v1 $vss_x $y
}
rect m1 $quad_vss_x -56.2 [expr {[left mfp3] - 3.0}] -55.8
rect m1 $left_edge [expr {$vss_rail - 0.4}] [expr {$vss_x + 0.3}] [expr {$vss_rail + 0.4}]
via v1 $vss_x $vss_rail
rect m2 [expr {$vss_x - 0.3}] $vss_rail [expr {$vss_x + 0.3}] -10.0
foreach y [list $ring_y -$ring_y] {
    rect m1 $ring_right [expr {$y - 0.2}] [expr {$quad_vss_x + 0.2}] [expr {$y + 0.2}]
}
rect m1 [expr {$quad_vss_x - 0.2}] $vss_rail [expr {$quad_vss_x + 0.2}] [expr {$ring_y + 0.2}]

# every unit of the size tables is placed
foreach name [array names size] {
    set placed [llength [array names term -regexp "^${name}(_\[0-9\]+)?,g\$"]]
    if {$placed != [lindex $size($name) 4]} {
        error "$name has [lindex $size($name) 4] units in its table and $placed placed"
    }
}
foreach name [array names resistor_sizes] {
    if {![info exists ends($name,1)]} {
        error "resistor $name is not placed"
    }
}

# ---------------------------------------------------------------- ports
pin INP m1 $left_edge [expr {$bus(inp) - 0.4}] [expr {$left_edge + 1.0}] [expr {$bus(inp) + 0.4}]
pin INN m1 $left_edge [expr {$bus(inn) - 0.4}] [expr {$left_edge + 1.0}] [expr {$bus(inn) + 0.4}]
pin FBP m1 $left_edge [expr {$bus(fbp) - 0.4}] [expr {$left_edge + 1.0}] [expr {$bus(fbp) + 0.4}]
pin FBN m1 $left_edge [expr {$bus(fbn) - 0.4}] [expr {$left_edge + 1.0}] [expr {$bus(fbn) + 0.4}]
pin VC1 m1 $left_edge [expr {$bus(vc1_top) - 0.4}] [expr {$left_edge + 1.0}] [expr {$bus(vc1_top) + 0.4}]
pin VC2 m1 $left_edge [expr {$bus(vc2_r1) - 0.4}] [expr {$left_edge + 1.0}] [expr {$bus(vc2_r1) + 0.4}]
pin OUTN m1 [expr {$outn_x - 0.3}] [expr {$bus(outn) - 0.4}] [expr {$outn_x + 0.3}] [expr {$bus(outn) + 0.4}]
pin OUTP m1 [expr {$outp_x - 0.3}] [expr {$bus(outp) - 0.4}] [expr {$outp_x + 0.3}] [expr {$bus(outp) + 0.4}]
pin DRVP m4 190.75 19.25 191.75 19.75
pin DRVN m4 190.75 18.25 191.75 18.75
pin VCM m3 [expr {$vcm_x - 0.2}] -110.0 [expr {$vcm_x + 0.2}] -109.0
pin IBOP m3 [expr {$ibop_x - 0.2}] -110.0 [expr {$ibop_x + 0.2}] -109.0
pin IBCM m3 [expr {$ibcm_x - 0.2}] -110.0 [expr {$ibcm_x + 0.2}] -109.0
pin VDD m2 [expr {$vdd_x - 0.3}] 97.0 [expr {$vdd_x + 0.3}] 98.0
pin VSS m1 $left_edge [expr {$vss_rail - 0.4}] [expr {$left_edge + 1.0}] [expr {$vss_rail + 0.4}]

select top cell
file mkdir build/gds
gds write build/gds/integrator1.gds
quit -noprompt
