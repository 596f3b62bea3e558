# Sense column layout
# Coordinates in um, origin at the lower left, array edge at the top. The amplifier is drawn
# mirror-antisymmetric about x = 8: a shape of the left half has its mirror image on the right,
# with intp and intn, outp and outn, sa_in and sa_inb exchanged.

set width 16.0

proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

# every shape and device is drawn lift um above its written height
set lift 0.0
proc rect {layer x1 y1 x2 y2} {
    global lift
    set y1 [expr {$y1 + $lift}]
    set y2 [expr {$y2 + $lift}]
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# side L draws as written, side R draws the mirror image
set side L
proc X {x} {
    global side
    return [expr {$side eq "L" ? $x : 16.0 - $x}]
}
proc mrect {layer x1 y1 x2 y2} { rect $layer [X $x1] $y1 [X $x2] $y2 }

# wires: horizontal at y from x1 to x2, vertical at x from y1 to y2
proc hw {layer y x1 x2 {width 0.26}} { mrect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}] }
proc vw {layer x y1 y2 {width 0.26}} { mrect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2 }

# vias with their enclosures
proc via1 {x y} {
    mrect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    mrect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    mrect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
# via1 onto a gate contact, long side along the contact
proc via1h {x y} {
    mrect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    mrect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    mrect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
# via1 with both metals long across, for a gate contact row
proc via1p {x y} {
    mrect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    mrect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    mrect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    mrect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    mrect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    mrect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}
proc via3 {x y} {
    mrect metal3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    mrect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    mrect metal4 [expr {$x - 0.165}] [expr {$y - 0.175}] [expr {$x + 0.165}] [expr {$y + 0.175}]
}
# metal1 up to metal4
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    mrect metal3 [expr {$x - 0.165}] [expr {$y - 0.38}] [expr {$x + 0.165}] [expr {$y + 0.38}]
}

# metal2 up to metal4 with a metal3 pad of the least area
proc drop {x y} {
    via2 $x $y
    via3 $x $y
    mrect metal3 [expr {$x - 0.165}] [expr {$y - 0.38}] [expr {$x + 0.165}] [expr {$y + 0.38}]
}

# substrate and well taps
proc tap {type x y} {
    if {$type eq "ptap"} { set diff psd; set cut psc } else { set diff nsd; set cut nsc }
    mrect $diff [expr {$x - 0.265}] [expr {$y - 0.265}] [expr {$x + 0.265}] [expr {$y + 0.265}]
    mrect $cut [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mrect locali [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    mrect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mrect metal1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
}

# A device from the kit's generator with its diffusion centred at (x, y). On side R it is the
# mirror image, so a device whose gate contacts alternate keeps its mirror on the other half.
proc device {name type w l nf x y args} {
    global side lift
    set parent [cellname list window]
    set name ${name}_$side
    box 0 0 0 0
    eval magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf guard 0 $args
    set def [instance list celldef $name]
    load $def
    select top cell
    lassign [box values] cx1 cy1 cx2 cy2
    select clear
    select area [expr {$type eq "nfet" ? "ndiff" : "pdiff"}]
    lassign [select bbox] dx1 dy1 dx2 dy2
    select clear
    load $parent
    select cell $name
    if {$side eq "R"} { sideways }
    move to [grid [expr {[X $x] - (($dx1 + $dx2) / 2.0 - $cx1) / 200.0}]]um \
        [grid [expr {$y + $lift - (($dy1 + $dy2) / 2.0 - $cy1) / 200.0}]]um
    select clear
}

# contact k and gate k of a device centred at x, counted from the left of side L
proc pitch {l} { return [expr {$l < 0.2 ? 0.48 : $l + 0.29}] }
proc sd {x l nf k} { return [expr {$x + ($k - $nf / 2.0) * [pitch $l]}] }
proc gate {x l nf k} { return [expr {$x + ($k + 0.5 - $nf / 2.0) * [pitch $l]}] }
# gate contact heights above and below the diffusion centre
proc top_pad {type w y} { return [expr {$y + $w / 2.0 + ($type eq "nfet" ? 0.275 : 0.32)}] }
proc bottom_pad {type w y} { return [expr {$y - $w / 2.0 - ($type eq "nfet" ? 0.275 : 0.32)}] }

# Poly joining every gate of a multi-finger device above (side top) or below its diffusion, for
# devices whose gate contacts alternate
proc poly_bar {type w l nf x y side} {
    set off [expr {$type eq "nfet" ? 0.275 : 0.32}]
    if {$side eq "top"} {
        set y1 [expr {$y + $w / 2.0 + 0.11}]
        set y2 [expr {$y + $w / 2.0 + $off + 0.165}]
    } else {
        set y1 [expr {$y - $w / 2.0 - 0.11}]
        set y2 [expr {$y - $w / 2.0 - $off - 0.165}]
    }
    mrect poly [expr {[gate $x $l $nf 0] - $l / 2.0}] $y1 [expr {[gate $x $l $nf [expr {$nf - 1}]] + $l / 2.0}] $y2
}

load sense_column_parts -force
box 0 0 0 0

# Trim steering, along the bottom edge

# Stand lower-tier nfets on y 0.96 and hang pfets from y 4.05
proc stood {name type w nf x args} { eval device $name $type $w 0.15 $nf $x [expr {0.96 + $w / 2.0}] $args }
proc hung {name type w nf x args} { eval device $name $type $w 0.15 $nf $x [expr {4.05 - $w / 2.0}] $args }

# Place a device mirrored against the current side
proc flipped {name type w nf x y args} {
    global side
    set saved $side
    set side [expr {$saved eq "L" ? "R" : "L"}]
    eval device ${name}_flip $type $w 0.15 $nf [expr {16.0 - $x}] $y $args
    set side $saved
}

# Draw via1 with both metals tall, for contacts 0.44 um apart
proc via1_tall {x y} {
    mrect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    mrect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    mrect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
# Draw via2 with its metal2 long in y
proc via2_tall {x y} {
    mrect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    mrect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    mrect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}
# Connect a gate jumper to local interconnect
proc mcon {x y} {
    mrect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mrect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mrect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}
# Take a contact strip to a rail on metal2
proc to_rail {x y rail} {
    via1_tall $x $y
    vw metal2 $x $rail $y
    via1p $x $rail
}
# Carry gate poly across a channel
proc poly_cross {x y1 y2} { mrect poly [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y2 }
# Widen an unused gate contact to the metal1 minimum area
proc pad_area {x y1 y2} { mrect metal1 [expr {$x - 0.185}] $y1 [expr {$x + 0.185}] $y2 }
# Lift a driver output to its metal4 line
proc to_line {x y top} {
    via2 $x $y
    via3 $x $y
    mrect metal3 [expr {$x - 0.165}] [expr {$y - 0.37}] [expr {$x + 0.165}] [expr {$y + 0.37}]
    vw metal4 $x [expr {$y - 0.175}] $top 0.3
}
# Draw a tap short enough for a rail between two rows of gate contacts
proc tap_short {type x y} {
    if {$type eq "ptap"} { set diff psd; set cut psc } else { set diff nsd; set cut nsc }
    mrect $diff [expr {$x - 0.205}] [expr {$y - 0.145}] [expr {$x + 0.205}] [expr {$y + 0.145}]
    mrect $cut [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mrect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    mrect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mrect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}
# Label a pin
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# Set the block height
set top 8.98

# Place the lower tier: inverter A, drivers 2 and h, inverter B, drivers 1 and 0
foreach side {L R} {
    stood inverter_a_n nfet 0.42 1 1.04 topc 0
    hung inverter_a_p pfet 0.42 1 1.04 botc 0
    stood driver2_n nfet 1.12 3 2.54
    hung driver2_p pfet 1.12 3 2.54
    stood driverh_n nfet 0.42 1 4.04 topc 0
    hung driverh_p pfet 0.42 1 4.04 botc 0
    stood inverter_b_n nfet 0.42 1 5.04 topc 0
    hung inverter_b_p pfet 0.42 1 5.04 botc 0
    stood driver1_n nfet 0.84 2 6.3
    flipped driver1_p pfet 0.84 2 6.3 3.63
    stood driver0_n nfet 0.84 1 7.0 topc 0
    hung driver0_p pfet 0.84 1 7.0 botc 0
}

# Draw rails and well
set side L
hw metal1 0.28 0.06 15.94 0.26
hw metal1 4.77 0.7 15.3 0.26
hw metal1 8.645 0.06 15.94 0.26
rect nwell 0.45 2.5 15.55 6.6

foreach side {L R} {
    # Wire inverter A. Its pfet source joins the vdd stack on metal2 with no via of its own,
    # because two overlapping via1 shapes of different outline come out of Magic with no cut.
    to_rail 0.82 1.17 0.28
    via1_tall 0.82 3.84
    vw metal2 0.82 3.84 4.85
    mrect metal1 0.895 0.57 1.42 0.80
    via1p 1.26 0.685
    vw metal2 1.26 0.0 0.685
    vw metal1 1.26 1.38 3.63 0.23
    poly_cross 1.04 1.38 3.63
    pad_area 1.04 4.255 4.485
    hw metal1 2.6 1.145 1.68 0.32
    via1_tall 1.55 2.6
    via2_tall 1.55 2.6

    # Wire driver 2
    to_rail 1.82 1.21 0.28
    to_rail 2.78 1.21 0.28
    vw metal1 1.82 4.05 4.77 0.23
    to_rail 2.78 3.87 4.77
    foreach x {2.30 3.26} {
        via1_tall $x 1.83
        via1_tall $x 3.11
        vw metal2 $x 1.83 3.11
    }
    hw metal2 2.45 2.17 3.39 0.32
    to_line 2.5 2.45 $top
    # Join the fingers in poly, since each has its own alternating gate contact
    foreach x {2.06 2.54 3.02} { poly_cross $x 2.08 2.93 }
    mrect poly 1.985 2.44 3.095 2.60
    pad_area 2.06 0.57 0.80
    pad_area 3.02 0.57 0.80
    mrect metal1 2.395 2.24 2.685 2.53
    mrect metal1 1.915 2.435 2.205 2.725
    mrect metal1 2.875 2.435 3.165 2.725
    mrect metal1 2.08 4.255 2.685 4.485
    via1p 2.24 4.37
    via2_tall 2.24 4.37

    # Wire driver h
    to_rail 4.26 1.17 0.28
    to_rail 4.26 3.84 4.77
    vw metal1 3.82 1.38 3.63 0.23
    via1_tall 3.82 2.45
    hw metal2 2.45 3.69 5.45 0.32
    to_line 5.45 2.45 $top
    poly_cross 4.04 1.38 3.63
    pad_area 4.04 0.57 0.80
    mrect metal1 3.66 4.255 4.185 4.485
    via1p 3.82 4.37
    via2_tall 3.82 4.37

    # Wire inverter B
    to_rail 5.26 1.17 0.28
    to_rail 5.26 3.84 4.77
    mrect metal1 4.66 0.57 5.185 0.80
    via1p 4.82 0.685
    vw metal2 4.82 0.0 0.685
    vw metal1 4.82 1.38 3.63 0.23
    via1_tall 4.82 3.0
    via2_tall 4.82 3.0
    poly_cross 5.04 1.38 3.63
    pad_area 5.04 4.255 4.485

    # Wire drivers 1 and 0
    to_rail 5.82 1.16 0.28
    to_rail 6.78 1.16 0.28
    to_rail 5.82 3.85 4.77
    to_rail 6.78 3.85 4.77
    via1_tall 6.30 1.61
    via1_tall 6.30 3.41
    vw metal2 6.30 1.61 3.41
    hw metal2 2.45 6.1 6.3 0.32
    to_line 6.1 2.45 $top
    vw metal1 7.22 1.80 3.21 0.23
    via1_tall 7.22 2.45
    hw metal2 2.45 6.85 7.35 0.32
    to_line 6.85 2.45 $top
    foreach x {6.06 6.54 7.0} { poly_cross $x 1.80 3.21 }
    mrect poly 5.985 2.50 6.615 2.80
    pad_area 6.06 0.57 0.80
    pad_area 7.0 0.57 0.80
    mrect metal1 6.395 1.96 6.685 2.25
    mrect metal1 6.395 2.715 6.685 3.005
    mrect metal1 5.915 4.255 6.42 4.485
    via1p 6.26 4.37
    via2_tall 6.26 4.37
    mrect metal1 6.855 4.255 7.38 4.485
    via1p 7.22 4.37
    via2_tall 7.22 4.37

    # Add substrate and well taps
    foreach x {0.45 1.55 3.53 5.55 6.53} { tap_short ptap $x 0.28 }
    foreach x {1.45 3.06 4.54 5.55} { tap_short ntap $x 4.77 }
}
set side L
tap_short ptap 8.0 0.28

# Draw one select gate. Its bit gate is contacted on the channel side of both devices and
# jumpered. Its sign gate is contacted on the pfet's rail side and carried to the nfet in poly.
proc select_gate {name n descent} {
    device ${name}_n nfet 0.42 0.15 2 $n 7.775
    flipped ${name}_p pfet 0.42 2 $n 5.70
    vw metal1 [expr {$n - 0.48}] 7.985 8.645 0.23
    to_rail [expr {$n + 0.48}] 7.775 8.645
    pad_area [expr {$n + 0.24}] 8.145 8.375
    vw metal1 [expr {$n - 0.48}] 4.77 5.49 0.23
    via1_tall $n 7.775
    vw metal2 $n 7.05 7.775
    vw metal1 [expr {$n + 0.48}] 5.91 7.21 0.23
    via1 [expr {$n + 0.48}] 7.05
    hw metal2 7.05 [expr {$n - 0.13}] [expr {max($n + 0.64, $descent + 0.185)}]
    via2 $descent 7.05
    vw metal3 $descent 4.37 7.05 0.3
    vw metal1 [expr {$n - 0.24}] 6.115 7.405 0.29
    poly_cross [expr {$n + 0.24}] 5.91 7.565
}

# Place the select gates: 2, h, 1, 0 from the left, mirrored on the right
set side L
foreach name {select2 selecth select1 select0} n {1.76 3.34 4.86 6.72} descent {2.24 3.82 6.26 7.22} {
    select_gate ${name}_p $n $descent
    via1p [expr {$n + 0.24}] 5.17
}
# Join sign_n contacts on metal2
hw metal2 5.17 1.84 7.93
set side R
foreach name {select2 selecth select1 select0} n {1.66 3.24 4.86 6.72} descent {2.24 3.82 6.26 7.22} {
    select_gate ${name}_n $n $descent
    pad_area [expr {$n + 0.24}] 5.055 5.285
}
# Join trim3 contacts on local interconnect, under the source strips
hw locali 5.17 1.735 7.98 0.17
set side L

# Place the sign inverter
device sign_inverter_n nfet 0.42 0.15 1 8.02 7.775 botc 0
device sign_inverter_p pfet 0.42 0.15 1 8.02 5.70 topc 0
poly_cross 8.02 5.91 7.565
vw metal1 7.80 5.91 7.565 0.23
via1_tall 7.80 5.70
vw metal2 7.80 5.17 5.70
to_rail 8.24 5.70 4.77
to_rail 8.24 7.775 8.645
pad_area 8.02 8.145 8.375
pad_area 8.02 5.055 5.285

# Cross the channel with the bit lines. bit_n2 and bit_n1 run on local interconnect under the
# metal2 pair, so the channel needs two tracks instead of four.
hw metal2 6.21 6.32 11.365 0.28
via1 6.48 6.21
via1 9.52 6.21
via2 11.18 6.21
hw metal2 6.63 2.94 14.635 0.28
via1 3.10 6.63
via1 13.00 6.63
via2 14.45 6.63
hw locali 6.59 1.435 14.665 0.17
mcon 1.52 6.59
mcon 14.58 6.59
hw locali 6.93 4.535 11.465 0.17
mcon 4.62 6.93
mcon 11.38 6.93

# Raise the inverter outputs
foreach side {L R} {
    vw metal3 1.55 2.6 6.63 0.3
    vw metal3 4.82 3.0 6.21 0.3
}
set side L
via2 1.55 6.63
via1 1.52 6.63
via2 4.82 6.21
via1 4.82 6.21
hw metal1 6.21 4.505 4.95 0.32
set side R
via2 4.82 6.21
via2 1.55 6.63
set side L

# Raise trim3 to its contacts
vw metal3 12.8 0.0 5.17 0.3
via2 12.8 5.17
via1p 12.8 5.17
hw metal1 5.17 12.375 12.96 0.23

# Connect the supply straps. The upper vss stack sits on a spur under its rail, because the
# output stage's own stack reaches 0.08 um below the top. The vdd stack sits high on its rail to
# clear inverter A's gate contact.
foreach side {L R} {
    stack 0.225 0.40
    stack 0.225 8.22
    mrect metal1 0.095 8.22 0.355 8.55
    stack 0.875 4.85
    mrect metal1 0.7 4.64 1.5 5.01
}
set side L

# Everything above the steering block is written from its top edge up
set steer_height $top
set lift $steer_height
set side L

# Latch pairs

# Pfet row above nfet row. Each pair is four two-finger units a device, placed A B B A B A A B
# from the left (A: xlnp and xlpp, gate outp; B: xlnn and xlpn, gate outn), which puts both
# devices' centroids on the axis and maps A onto B under the mirror. A unit has its drain in
# the middle; units of different sources stand in their own diffusion.
set y_latch_p 8.0
set y_latch_n 10.9
set latch_units {2.395 4.165 5.345 7.115}
set latch_dummy 1.51
set out_low [top_pad pfet 1.26 $y_latch_p]
set out_high [bottom_pad nfet 1.26 $y_latch_n]
set int_low [expr {$y_latch_n + 1.03}]
set int_high [expr {$int_low + 0.75}]

foreach side {L R} {
    foreach c $latch_units index {0 1 2 3} {
        device latch_n$index nfet 1.26 0.3 2 $c $y_latch_n topc 0
        device latch_p$index pfet 1.26 0.3 2 $c $y_latch_p botc 0
    }
    device latch_n_dummy nfet 1.26 0.3 1 $latch_dummy $y_latch_n topc 0
    device latch_p_dummy pfet 1.26 0.3 1 $latch_dummy $y_latch_p botc 0

    # drains, nfet to pfet, each on its own net's output track
    set n_via [expr {$y_latch_n + 0.3}]
    set n_drop [expr {$y_latch_n - 0.15}]
    foreach c $latch_units track [list $out_low $out_high $out_high $out_low] {
        via1 $c $n_via
        vw metal2 $c $n_drop $n_via
        via2 $c $n_drop
        vw metal3 $c 7.75 $n_drop 0.33
        via2 $c $track
        via2 $c 7.75
        vw metal2 $c 7.75 8.2
        via1 $c 8.2
    }

    # gate contacts of each unit group, nfet and pfet together
    set block_low [expr {$out_low - 0.115}]
    set block_high [expr {$out_high + 0.115}]
    mrect metal1 1.955 $block_low 2.835 $block_high
    mrect metal1 3.725 $block_low 5.785 $block_high
    mrect metal1 6.675 $block_low 7.555 $block_high
    via1p 2.1 $out_high
    via1p 4.755 $out_low
    via1p 7.41 $out_high
    hw metal2 $out_high 1.94 7.57
    hw metal2 $out_low 2.21 7.3

    # nfet sources up to the integrating-node tracks
    foreach x {1.805 2.985 6.525 7.705} {
        vw metal1 $x [expr {$y_latch_n + 0.6}] [expr {$int_low + 0.16}] 0.23
        via1 $x $int_low
    }
    foreach x {3.575 4.755 5.935} {
        vw metal1 $x [expr {$y_latch_n + 0.6}] [expr {$int_high + 0.16}] 0.23
        via1 $x $int_high
    }
    hw metal2 $int_low 1.645 7.865
    hw metal2 $int_high 3.415 6.095

    # pfet sources down to the supply plate
    foreach x {1.215 1.805 2.985 3.575 4.755 5.935 6.525 7.705} {
        vw metal1 $x 7.0 7.4 0.23
    }
}

# Latch dummies, nfet gate and outer contact on vss, pfet all on vdd, and the latch taps
set dummy_jog [expr {$y_latch_n + 0.85}]
foreach side {L R} {
    hw metal1 $out_high 0.095 1.655 0.23
    stack 0.225 $out_high
    vw metal1 1.215 [expr {$y_latch_n + 0.6}] [expr {$dummy_jog + 0.13}] 0.23
    hw metal1 $dummy_jog 0.095 1.33
    stack 0.225 $dummy_jog
    tap ptap 0.5 $y_latch_n
    vw metal1 0.5 $y_latch_n $dummy_jog 0.29
    hw metal1 $out_low 0.745 1.655 0.23
    stack 0.875 $out_low
}

# Supply plate between the output stage and the latch pfets, with the well taps under it
rect metal1 0.7 6.6 15.3 7.1
foreach side {L R} {
    stack 0.875 6.8
    foreach x {1.9 4.75} { tap ntap $x 6.45 }
}
rect nwell 0.45 2.5 15.55 [expr {$y_latch_p + 0.85}]

# Output tracks below the latch. Each half's outp and outn pieces meet here; the outn riser on
# the left and the outp riser on the right go on down to the output stage.
set out_upper 6.65
set out_lower 5.85
foreach side {L R} {
    via2 3.28 $out_low
    vw metal3 3.28 2.55 $out_low 0.33
    via2 3.28 $out_lower
    via2 6.23 $out_high
    vw metal3 6.23 $out_upper $out_high 0.33
    via2 6.23 $out_upper
    hw metal2 $out_upper 6.045 7.73
    hw metal2 $out_lower 3.095 7.1
}
# Swap at the axis: outp drops to the lower track on metal2, outn crosses over on metal3.
set side L
vw metal2 7.6 [expr {$out_lower - 0.13}] [expr {$out_upper + 0.13}]
hw metal2 $out_lower 7.47 8.9
via2 7.0 $out_lower
hw metal3 $out_lower 6.835 9.165 0.33
vw metal3 9.0 $out_lower $out_upper 0.33
via2 9.0 $out_upper

# Output stage

# Nfets hang from y 2.0 with their gates up, pfets stand on y 3.92 with their gates down, so the
# gates of each inverter meet in the channel between. The output inverters and resets sit under
# the outn riser (left) and the outp riser (right), the SR latch halves next to them, and the
# driver in the middle. q and qb cross the middle on metal3 in the channel.
set n_top 2.0
set p_bottom 3.92
set n_pad [expr {$n_top + 0.275}]
set p_pad [expr {$p_bottom - 0.32}]
proc nfet_hung {name w x} { global n_top; device $name nfet $w 0.15 1 $x [expr {$n_top - $w / 2.0}] botc 0 }
proc pfet_stood {name w x} { global p_bottom; device $name pfet $w 0.15 1 $x [expr {$p_bottom + $w / 2.0}] topc 0 }
proc gate_jumper {x} { global n_pad p_pad; vw metal1 $x [expr {$n_pad - 0.115}] [expr {$p_pad + 0.115}] 0.29 }
proc to_vss {x} { vw metal1 $x 0.3 1.2 0.23 }
proc to_vdd {x} { vw metal1 $x 5.5 6.7 0.23 }

# vss rail with the substrate taps
hw metal1 0.3 0.06 15.94 0.3
foreach side {L R} {
    stack 0.225 0.3
    foreach x {1.2 2.6} { tap ptap $x 0.3 }
}

foreach side {L R} {
    # output reset and inverter, setb from outn on the left, rstb from outp on the right
    pfet_stood out_reset 1.68 1.3
    nfet_hung out_inv_n 0.84 3.28
    pfet_stood out_inv_p 1.68 3.28
    gate_jumper 3.28
    via1 3.28 2.55
    via2 3.28 2.55
    via1 1.54 5.0
    hw metal2 5.0 1.38 3.465
    via2 3.28 5.0
    to_vss 3.04
    to_vdd 3.04
    to_vdd 1.06

    # SR latch half, each pull-down under the pull-up that shares its gate
    nfet_hung latch_set_n 0.84 4.4
    pfet_stood latch_set_p 1.68 4.4
    nfet_hung latch_hold_n 0.84 5.45
    pfet_stood latch_hold_p 1.68 5.45
    gate_jumper 4.4
    gate_jumper 5.45
    to_vss 4.16
    to_vss 5.69
    to_vdd 4.16

    # setb (rstb): inverter drains to the set gates
    via1 3.52 1.79
    hw metal2 1.79 3.36 4.03
    via1 3.52 4.2
    hw metal2 4.2 3.36 4.03
    vw metal2 3.9 1.79 4.2
    hw metal2 2.7 3.77 4.56
    via1 4.4 2.7

    # pull-up middle node
    via1 4.64 4.8
    via1 5.21 4.8
    hw metal2 4.8 4.48 5.37

    # qb (q): drains, up the side and onto the metal3 track across
    via1 4.64 1.37
    via1 5.21 1.37
    hw metal2 1.37 4.48 6.08
    via1 5.69 4.3
    hw metal2 4.3 5.53 6.08
    vw metal2 5.95 1.37 4.3

    # sae to the reset's gate
    via1p 1.3 $p_pad
    hw metal2 $p_pad 1.14 1.735
    drop 1.55 $p_pad
}
set side L
# q and qb across
via1 5.45 2.6
via2 5.45 2.6
via2 10.05 2.6
hw metal3 2.6 5.285 10.215 0.33
via2 5.95 3.3
via1 10.55 3.3
via2 10.55 3.3
hw metal3 3.3 5.785 10.715 0.33

# driver: q to qd to dout
nfet_hung driver_first_n 0.84 7.2
pfet_stood driver_first_p 1.68 7.2
nfet_hung driver_second_n 1.2 8.36
pfet_stood driver_second_p 2.5 8.36
gate_jumper 7.2
gate_jumper 8.36
via1 7.2 2.6
via2 7.2 2.6
to_vss 6.96
to_vdd 6.96
vw metal1 8.12 0.3 0.8 0.23
vw metal1 8.12 6.4 6.7 0.23
via1 7.44 1.79
hw metal2 1.79 7.28 7.93
via1 7.44 4.2
hw metal2 4.2 7.28 7.93
vw metal2 7.8 1.79 4.2
hw metal2 3.0 7.67 8.52
via1 8.36 3.0
via1 8.6 1.37
via1 8.6 4.8
hw metal2 1.37 8.44 9.33
hw metal2 4.8 8.44 9.33
vw metal2 9.2 0.0 4.8

# Trim units and fixed load

# Every unit is nfet_01v8 at 0.15 um, gate on the integrating node, source and drain on one
# net: vss for the fixed load, the group's steering node for a trim weight. Gate contacts
# alternate above and below each multi-finger device, so each row has an intp (intn) bar on
# both sides, both tied to the integrating node's spine.
set fixed_fingers 11
set spine 7.5
set passing_spine 3.9
set y_fixed 14.45
set y_upper_units [expr {$y_fixed + 2.45}]
set y_lower_units [expr {$y_fixed + 4.1}]
set spine_top [expr {$y_lower_units + 0.7}]

proc unit_row {name w nf x y sd} {
    device $name nfet $w 0.15 $nf $x $y
    for {set k 0} {$k <= $nf} {incr k} { via1 [sd $x 0.15 $nf $k] $y }
    hw metal2 $y [expr {[sd $x 0.15 $nf 0] - 0.16}] [expr {[sd $x 0.15 $nf $nf] + 0.16}]
}
# intp bar along a row's gate contacts, tied to the spine
proc gate_bar {y x1} {
    global spine
    hw metal1 $y $x1 [expr {$spine + 0.13}] 0.23
    via1p $spine $y
    via2 $spine $y
}

foreach side {L R} {
    # fixed load
    set fixed_x [expr {7.855 - ($fixed_fingers * 0.48 + 0.29) / 2.0}]
    unit_row fixed 2.1 $fixed_fingers $fixed_x $y_fixed vss
    gate_bar [bottom_pad nfet 2.1 $y_fixed] [expr {[gate $fixed_x 0.15 $fixed_fingers 0] - 0.145}]
    gate_bar [top_pad nfet 2.1 $y_fixed] [expr {[gate $fixed_x 0.15 $fixed_fingers 0] - 0.145}]
    hw metal2 $y_fixed 0.04 [expr {[sd $fixed_x 0.15 $fixed_fingers 0] + 0.16}]
    drop 0.225 $y_fixed

    # weights 4 and 2, then 1 and the half step
    unit_row trim_4 0.52 8 3.3 $y_upper_units sdp2
    unit_row trim_2 0.52 4 6.75 $y_upper_units sdp1
    gate_bar [bottom_pad nfet 0.52 $y_upper_units] [expr {[gate 3.3 0.15 8 0] - 0.145}]
    gate_bar [top_pad nfet 0.52 $y_upper_units] [expr {[gate 3.3 0.15 8 1] - 0.145}]
    unit_row trim_1 0.52 2 6.9 $y_lower_units sdp0
    unit_row trim_half 0.52 1 5.6 $y_lower_units sdph
    gate_bar [bottom_pad nfet 0.52 $y_lower_units] [expr {5.6 - 0.145}]
    gate_bar [top_pad nfet 0.52 $y_lower_units] [expr {5.6 - 0.145}]

    # spines from the latch's integrating-node tracks
    vw metal3 $spine $int_low $spine_top 0.33
    via2 $spine $int_low
    vw metal3 $passing_spine $int_high $spine_top 0.33
    via2 $passing_spine $int_high
}

# Input pair, tail and integrating-node resets

# Each input device is four two-finger units in one diffusion, A B B A B A A B from the left
# (A: sa_in, drain intp; B: sa_inb, drain intn), sharing the tail between units, with an off
# dummy at each end. Gates are contacted above only, so every source and drain strip leaves
# downwards: tails to the tail bus, drains on to the integrating-node tracks.
set input_w 1.0
set input_l 0.5
set y_row [expr {$y_lower_units + 2.4}]
set sae_line [expr {$y_row - 1.22}]
set track_vss [expr {$y_row - 0.5}]
set track_vdd [expr {$y_row + 0.5}]
set y_tail [expr {$y_row - 0.25}]
set int_1_low [expr {$y_row + 1.8}]
set int_1_high [expr {$int_1_low + 0.8}]
set tail_bus [expr {$int_1_high + 0.5}]
set y_input [expr {$tail_bus + 0.35 + $input_w / 2.0}]
set sa_1_low [expr {$y_input + $input_w / 2.0 + 0.8}]
set sa_1_high [expr {$sa_1_low + 0.45}]
set p_in [pitch $input_l]
set first_unit [expr {8.0 - 3.5 * 2 * $p_in}]
set input_pad [top_pad nfet $input_w $y_input]
set input_bottom [expr {$y_input - $input_w / 2.0}]

foreach side {L R} {
    # tail (gate sae), two fingers of 1.5 um a side
    device tail nfet 1.5 0.15 2 2.0 $y_tail
    poly_bar nfet 1.5 0.15 2 2.0 $y_tail bottom
    via1p [gate 2.0 0.15 2 0] [bottom_pad nfet 1.5 $y_tail]
    mrect metal1 [expr {[gate 2.0 0.15 2 1] - 0.17}] [expr {[top_pad nfet 1.5 $y_tail] - 0.13}] \
        [expr {[gate 2.0 0.15 2 1] + 0.17}] [expr {[top_pad nfet 1.5 $y_tail] + 0.13}]
    foreach x {1.52 2.48} { via1 $x $track_vss }
    hw metal2 $track_vss 0.04 2.64
    drop 0.225 $track_vss
    via1 2.0 $y_row
    via2 2.0 $y_row
    vw metal3 2.0 $y_row $tail_bus 0.33
    via2 2.0 $tail_bus

    # integrating-node reset, two fingers of 2 um, in a well of its own
    device int_reset pfet 2.0 0.15 2 6.4 $y_row
    poly_bar pfet 2.0 0.15 2 6.4 $y_row bottom
    via1p [gate 6.4 0.15 2 0] [bottom_pad pfet 2.0 $y_row]
    mrect metal1 [expr {[gate 6.4 0.15 2 1] - 0.17}] [expr {[top_pad pfet 2.0 $y_row] - 0.13}] \
        [expr {[gate 6.4 0.15 2 1] + 0.17}] [expr {[top_pad pfet 2.0 $y_row] + 0.13}]
    via1 6.4 $track_vss
    hw metal2 $track_vss 6.24 7.685
    via2 7.5 $track_vss
    foreach x {5.92 6.88} { via1 $x $track_vdd }
    tap ntap 5.2 $track_vdd
    via1 5.2 $track_vdd
    hw metal2 $track_vdd 0.69 7.04
    drop 0.875 $track_vdd
    mrect nwell 4.75 [expr {$y_row - 1.18}] 7.205 [expr {$y_row + 1.18}]

    drop 1.55 $sae_line
}

# sae across to the tails and the resets, joining the two straps
set side L
rect metal2 1.55 [expr {$sae_line - 0.235}] 14.45 [expr {$sae_line + 0.23}]

foreach side {L R} {
    # input units, dummies at the ends
    foreach index {0 1 2 3} {
        device input_$index nfet $input_w $input_l 2 [expr {$first_unit + 2 * $p_in * $index}] $y_input botc 0
    }
    set dummy_x [expr {$first_unit - 1.5 * $p_in}]
    device input_dummy nfet $input_w $input_l 1 $dummy_x $y_input botc 0

    # gate contacts of each unit group up to the sa tracks (A to the upper, B to the lower)
    set reach [expr {$p_in / 2.0 + max(0.145, $input_l / 2.0 - 0.02)}]
    set u0 $first_unit
    set u1 [expr {$first_unit + 2 * $p_in}]
    set u2 [expr {$first_unit + 4 * $p_in}]
    set u3 [expr {$first_unit + 6 * $p_in}]
    hw metal1 $input_pad [expr {$u0 - $reach}] [expr {$u0 + $reach}] 0.23
    hw metal1 $input_pad [expr {$u1 - $reach}] [expr {$u2 + $reach}] 0.23
    hw metal1 $input_pad [expr {$u3 - $reach}] [expr {$u3 + $reach}] 0.23

    # tail strips down to the tail bus, drains on to their tracks
    for {set k 0} {$k <= 4} {incr k} {
        set x [expr {$first_unit + (2 * $k - 1) * $p_in}]
        vw metal1 $x [expr {$tail_bus - 0.16}] [expr {$input_bottom + 0.1}] 0.23
        via1 $x $tail_bus
    }
    foreach x [list $u0 $u3] {
        vw metal1 $x [expr {$int_1_high - 0.16}] [expr {$input_bottom + 0.1}] 0.23
        via1 $x $int_1_high
    }
    foreach x [list $u1 $u2] {
        vw metal1 $x [expr {$int_1_low - 0.16}] [expr {$input_bottom + 0.1}] 0.23
        via1 $x $int_1_low
    }
    hw metal2 $int_1_high [expr {$u0 - 0.16}] 7.73
    hw metal2 $int_1_low 3.715 7.1

    # gate contact groups up to the sa tracks (read mux side)
    vw metal1 2.2 $input_pad [expr {$sa_1_high + 0.16}] 0.29
    via1 2.2 $sa_1_high
    vw metal1 4.2 $input_pad [expr {$sa_1_low + 0.16}] 0.29
    via1 4.2 $sa_1_low
    vw metal1 7.5 $input_pad [expr {$sa_1_high + 0.16}] 0.29
    via1 7.5 $sa_1_high

    # dummy: gate and outer contact to vss
    set outer [expr {$dummy_x - $p_in / 2.0}]
    set dummy_jog [expr {$input_bottom - 0.3}]
    vw metal1 $outer [expr {$dummy_jog - 0.13}] [expr {$input_bottom + 0.1}] 0.23
    hw metal1 $dummy_jog 0.095 [expr {$outer + 0.115}]
    stack 0.225 $dummy_jog
    mrect metal1 [expr {$outer - 0.115}] [expr {$input_pad - 0.115}] [expr {$dummy_x + 0.23}] [expr {$input_pad + 0.115}]
    vw metal1 $outer [expr {$input_bottom + 0.9}] [expr {$input_pad + 0.115}] 0.23

    # spines on to the integrating-node tracks here
    vw metal3 $spine $spine_top $int_1_high 0.33
    via2 $spine $int_1_high
    vw metal3 $passing_spine $spine_top $int_1_low 0.33
    via2 $passing_spine $int_1_low
}
set side L
hw metal2 $tail_bus 1.5 14.5

# Swap at the axis: intp drops to the lower track on metal2, intn crosses under on metal1 to the
# drain strip of the first right-hand B unit. Metal3 is taken here by the spines.
vw metal2 7.6 [expr {$int_1_low - 0.13}] [expr {$int_1_high + 0.13}]
hw metal2 $int_1_low 7.47 8.9
via1 7.0 [expr {$int_1_low - 0.05}]
hw metal1 [expr {$int_1_low - 0.05}] 6.87 [expr {16.0 - $first_unit - 6 * $p_in + 0.115}] 0.23
vw metal1 [expr {16.0 - $first_unit - 6 * $p_in}] [expr {$int_1_low - 0.165}] [expr {$int_1_high}] 0.23

# Swap of the sa tracks at the axis, as for the integrating nodes
vw metal2 7.6 [expr {$sa_1_low - 0.13}] [expr {$sa_1_high + 0.13}]
hw metal2 $sa_1_low 7.47 8.9
via2 7.0 $sa_1_low
hw metal3 $sa_1_low 6.835 9.165 0.33
vw metal3 9.0 $sa_1_low $sa_1_high 0.33
via2 9.0 $sa_1_high

# Input tracks of the amplifier, each side's own input on its upper track
foreach side {L R} {
    hw metal2 $sa_1_high 1.15 7.73
    hw metal2 $sa_1_low 2.73 7.1
}

# Input isolation and hold capacitors

# Each side's isolation pfet joins that side's mux output track above to its own input track
# below, with its gate on the sae strap, and the hold capacitor hangs from the input track.
# The capacitor's source and drain reach vss on metal3, which crosses the pfet's metal2 risers.
set iso_height 4.4
set y_iso [expr {$sa_1_high + 1.9}]
set iso_x 2.4
set iso_gate [top_pad pfet 2.0 $y_iso]
set hold_x 5.5
set hold_w 2.4
set hold_l 3.0
set hold_pitch [pitch $hold_l]
set mux_1_high [expr {$sa_1_high + $iso_height}]
foreach side {L R} {
    device isolation pfet 2.0 0.15 1 $iso_x $y_iso botc 0
    via1 [expr {$iso_x - 0.24}] [expr {$y_iso + 0.55}]
    vw metal2 [expr {$iso_x - 0.24}] [expr {$y_iso + 0.55}] $mux_1_high
    via1 [expr {$iso_x + 0.24}] [expr {$y_iso - 0.55}]
    vw metal2 [expr {$iso_x + 0.24}] $sa_1_high [expr {$y_iso - 0.55}]
    hw metal1 $iso_gate 1.55 $iso_x 0.23
    stack 1.55 $iso_gate
    tap ntap 1.2 [expr {$y_iso - 0.95}]
    stack 0.875 [expr {$y_iso - 0.95}]
    mrect metal1 0.745 [expr {$y_iso - 1.11}] 1.345 [expr {$y_iso - 0.79}]
    mrect nwell 0.75 [expr {$y_iso - 1.4}] 3.09 [expr {$y_iso + 1.18}]

    device hold nfet $hold_w $hold_l 1 $hold_x $y_iso topc 0
    vw metal1 $hold_x [expr {$sa_1_high - 0.115}] [expr {[bottom_pad nfet $hold_w $y_iso] + 0.115}] 0.29
    via1p $hold_x $sa_1_high
    foreach k {0 1} {
        set x [expr {$hold_x + ($k - 0.5) * $hold_pitch}]
        via1 $x $y_iso
        via2 $x $y_iso
    }
    hw metal3 $y_iso 0.06 [expr {$hold_x + 0.5 * $hold_pitch + 0.165}] 0.3
    drop 0.225 $y_iso
}
# substrate tap on the axis, tied to both capacitors' vss line
set side L
tap ptap 8.0 $y_iso
via1 8.0 $y_iso
via2 8.0 $y_iso
hw metal3 $y_iso [expr {$hold_x + 0.5 * $hold_pitch}] [expr {16.0 - $hold_x - 0.5 * $hold_pitch}] 0.3

set lift [expr {$steer_height + 1.9 + $iso_height}]
set side L

# Read mux, write path and precharge

# Bitlines come down on metal3 at x 4c + 0.5 (wbl), 1.5 (rbl), 2.5 (rblb) and 3.5 (wblb) for
# column c, so column c mirrors column 3 - c with rbl and rblb exchanged. Control lines run
# across on metal2 and reach each gate contact by a metal1 stub.
set sa_low 24.3
set sa_high 24.75
set y_mux 25.8
set mux_w 2.0
set csel_n_lines {28.0 28.45 28.9 29.35}

# gate contact up (or down) to its control line
proc stub {x pad line} {
    vw metal1 $x [expr {min($pad, $line) - 0.115}] [expr {max($pad, $line) + 0.115}] 0.29
    via1p $x $line
}
# device contact across to its bitline
proc to_bitline {x y bitline} {
    via1 $x $y
    hw metal2 $y [expr {min($x, $bitline) - 0.185}] [expr {max($x, $bitline) + 0.185}]
    via2 $bitline $y
}

# Read mux: a pfet from each read bitline to sa_in (rbl) or sa_inb (rblb)
foreach side {L R} {
    foreach c {0 1} line_index {0 1} {
        set base [expr {4.0 * $c}]
        set y_pass_mux [expr {$y_mux - 0.5 + $mux_w / 2.0}]
        device read_pass_$c pfet $mux_w 0.15 1 [expr {$base + 1.55}] $y_pass_mux botc 0
        device read_pass_b$c pfet $mux_w 0.15 1 [expr {$base + 2.65}] $y_pass_mux botc 0
        set pad [top_pad pfet $mux_w $y_pass_mux]
        set line [lindex $csel_n_lines [expr {$side eq "L" ? $c : 3 - $c}]]
        stub [expr {$base + 1.55}] $pad $line
        stub [expr {$base + 2.65}] $pad $line
        to_bitline [expr {$base + 1.79}] $y_mux [expr {$base + 1.5}]
        to_bitline [expr {$base + 2.41}] $y_mux [expr {$base + 2.5}]
        vw metal1 [expr {$base + 1.31}] [expr {$sa_high - 0.16}] [expr {$y_mux - 0.45}] 0.23
        via1 [expr {$base + 1.31}] $sa_high
        vw metal1 [expr {$base + 2.89}] [expr {$sa_low - 0.16}] [expr {$y_mux - 0.45}] 0.23
        via1 [expr {$base + 2.89}] $sa_low
    }
    tap ntap 0.6 $y_mux
    stack 0.875 [expr {$y_mux + 0.75}]
    mrect metal1 0.455 [expr {$y_mux - 0.16}] 1.005 [expr {$y_mux + 0.91}]
    hw metal2 $sa_high 1.15 7.73
    hw metal2 $sa_low 2.73 7.1
}
set side L
foreach y $csel_n_lines { hw metal2 $y 0.0 16.0 }
rect nwell 0.15 [expr {$y_mux - 0.85}] 15.85 [expr {$y_mux + 0.55 + $mux_w}]
# join the isolation wells to the mux well, since the gap between them was under the spacing
foreach side {L R} { mrect nwell 0.75 [expr {$y_iso - 1.9 - $iso_height}] 3.09 [expr {$y_mux - 0.85}] }
set side L

# Swap of the mux output tracks at the axis, as for the amplifier's input tracks
vw metal2 7.6 [expr {$sa_low - 0.13}] [expr {$sa_high + 0.13}]
hw metal2 $sa_low 7.47 8.9
via2 7.0 $sa_low
hw metal3 $sa_low 6.835 9.165 0.33
vw metal3 9.0 $sa_low $sa_high 0.33
via2 9.0 $sa_high

# Write driver: din = 1 pulls wdb low, din = 0 pulls wd low, each through a series pair whose
# two gate contacts alternate (wen below, data above). The data inverter's pfet has a well of
# its own in the nfet row.
set vss_rail 29.85
set wen_line 30.3
set vdd_line 31.0
set y_driver 32.075
set din_line 34.25
set din_n_line 34.7
set wdb_line 35.15
set wd_line 35.6
set pass_vss 36.05
set y_pass 37.1
set csel_lines {38.5 38.95 39.4 39.85}
set pre_low 40.3
set y_read_precharge 41.12
set vdd_rail 41.95
set y_write_precharge 42.7
set pre_high 43.44
set y_top 43.9

hw metal1 $vss_rail 0.0 16.0 0.3
foreach y [list $wen_line $vdd_line $pass_vss $pre_low $pre_high] { hw metal2 $y 0.0 16.0 }
foreach y $csel_lines { hw metal2 $y 0.0 16.0 }
hw metal1 $vdd_rail 0.0 15.6 0.3
foreach side {L R} {
    stack 0.225 $vss_rail
    drop 0.875 $vdd_line
    drop 0.225 $pass_vss

    # series pair and its taps
    set data_line [expr {$side eq "L" ? $din_line : $din_n_line}]
    set out_line [expr {$side eq "L" ? $wdb_line : $wd_line}]
    device write_series nfet 3.0 0.15 2 4.5 $y_driver
    via1p 4.26 $wen_line
    stub 4.74 [top_pad nfet 3.0 $y_driver] $data_line
    vw metal1 4.02 [expr {$y_driver + 1.4}] [expr {$out_line + 0.16}] 0.23
    via1 4.02 $out_line
    vw metal1 4.98 $vss_rail [expr {$y_driver - 1.4}] 0.23
    tap ptap 3.0 $y_driver
    vw metal1 3.0 $vss_rail $y_driver 0.29
}

# vdd up the left edge to the precharge rail, the two pre_n lines joined at the right edge
set side L
vw metal1 0.1 $vdd_line [expr {$vdd_rail + 0.15}] 0.2
mrect metal1 0.0 [expr {$vdd_line - 0.16}] 0.32 [expr {$vdd_line + 0.16}]
mrect via1 0.03 [expr {$vdd_line - 0.13}] 0.29 [expr {$vdd_line + 0.13}]
vw metal1 15.9 [expr {$pre_low - 0.13}] [expr {$pre_high + 0.13}] 0.2
foreach y [list $pre_low $pre_high] {
    mrect metal1 15.68 [expr {$y - 0.16}] 16.0 [expr {$y + 0.16}]
    mrect via1 15.71 [expr {$y - 0.13}] 15.97 [expr {$y + 0.13}]
}

# data inverter
set side L
set y_inverter 32.875
device data_inv_n nfet 0.42 0.15 1 6.6 $y_inverter botc 0
device data_inv_p pfet 0.84 0.15 1 9.0 $y_inverter botc 0
stub 6.6 [top_pad nfet 0.42 $y_inverter] $din_line
stub 9.0 [top_pad pfet 0.84 $y_inverter] $din_line
vw metal1 6.36 $vss_rail [expr {$y_inverter - 0.2}] 0.23
via1 6.84 $y_inverter
via1 8.76 $y_inverter
hw metal2 $y_inverter 6.68 10.43
vw metal2 10.3 $y_inverter $din_n_line
hw metal2 $din_n_line 10.17 11.42
vw metal1 9.24 [expr {$vdd_line - 0.16}] [expr {$y_inverter - 0.4}] 0.23
via1 9.24 $vdd_line
tap ntap 10.0 $y_inverter
vw metal1 10.0 [expr {$vdd_line - 0.16}] $y_inverter 0.29
via1 10.0 $vdd_line
rect nwell 8.3 32.1 10.45 33.55
hw metal2 $din_line 0.0 9.16
hw metal2 $wdb_line 2.85 15.17
hw metal2 $wd_line 0.83 13.15

# Write pass, precharge and equalizer, column by column
foreach side {L R} {
    foreach c {0 1} {
        set base [expr {4.0 * $c}]
        set line [lindex $csel_lines [expr {$side eq "L" ? $c : 3 - $c}]]
        set near_line [expr {$side eq "L" ? $wd_line : $wdb_line}]
        set far_line [expr {$side eq "L" ? $wdb_line : $wd_line}]
        device write_pass_$c nfet 1.5 0.15 1 [expr {$base + 0.75}] $y_pass botc 0
        device write_pass_b$c nfet 1.5 0.15 1 [expr {$base + 3.25}] $y_pass botc 0
        foreach x [list [expr {$base + 0.75}] [expr {$base + 3.25}]] { stub $x [top_pad nfet 1.5 $y_pass] $line }
        vw metal1 [expr {$base + 0.99}] [expr {$near_line - 0.16}] [expr {$y_pass - 0.7}] 0.23
        via1 [expr {$base + 0.99}] $near_line
        vw metal1 [expr {$base + 3.01}] [expr {$far_line - 0.16}] [expr {$y_pass - 0.7}] 0.23
        via1 [expr {$base + 3.01}] $far_line
        via1 [expr {$base + 0.51}] $y_pass
        via2 [expr {$base + 0.5}] $y_pass
        via1 [expr {$base + 3.49}] $y_pass
        via2 [expr {$base + 3.5}] $y_pass
        tap ptap [expr {$base + 2.0}] $y_pass
        vw metal1 [expr {$base + 2.0}] [expr {$pass_vss - 0.16}] $y_pass 0.29
        via1 [expr {$base + 2.0}] $pass_vss

        # read precharge and equalizer, gates below
        device read_pre_$c pfet 1.0 0.15 1 [expr {$base + 0.9}] $y_read_precharge topc 0
        device equalize_$c pfet 0.5 0.15 1 [expr {$base + 2.0}] [expr {$y_read_precharge - 0.25}] topc 0
        device read_pre_b$c pfet 1.0 0.15 1 [expr {$base + 3.1}] $y_read_precharge topc 0
        foreach x {0.9 2.0 3.1} { via1p [expr {$base + $x}] $pre_low }
        foreach x {0.66 3.34} { vw metal1 [expr {$base + $x}] [expr {$y_read_precharge + 0.4}] $vdd_rail 0.23 }
        set y_eq [expr {$y_read_precharge - 0.25}]
        foreach x {1.14 1.76 2.24 2.86} { via1 [expr {$base + $x}] $y_eq }
        hw metal2 $y_eq [expr {$base + 0.98}] [expr {$base + 1.92}]
        hw metal2 $y_eq [expr {$base + 2.08}] [expr {$base + 3.02}]
        via2 [expr {$base + 1.5}] $y_eq
        via2 [expr {$base + 2.5}] $y_eq

        # write precharge, gates above
        device write_pre_$c pfet 0.84 0.15 1 [expr {$base + 0.75}] $y_write_precharge botc 0
        device write_pre_b$c pfet 0.84 0.15 1 [expr {$base + 3.25}] $y_write_precharge botc 0
        foreach x {0.75 3.25} { via1p [expr {$base + $x}] $pre_high }
        foreach x {0.99 3.01} { vw metal1 [expr {$base + $x}] $vdd_rail [expr {$y_write_precharge - 0.3}] 0.23 }
        via1 [expr {$base + 0.51}] $y_write_precharge
        via2 [expr {$base + 0.5}] $y_write_precharge
        via1 [expr {$base + 3.49}] $y_write_precharge
        via2 [expr {$base + 3.5}] $y_write_precharge
        tap ntap [expr {$base + 2.0}] $y_write_precharge
        vw metal1 [expr {$base + 2.0}] $vdd_rail $y_write_precharge 0.29

        # bitlines
        foreach x {0.5 3.5} { vw metal3 [expr {$base + $x}] $y_pass $y_top 0.3 }
        foreach x {1.5 2.5} { vw metal3 [expr {$base + $x}] $y_mux $y_top 0.3 }
    }
}
set side L
rect nwell 0.0 39.95 16.0 43.95

# Straps, steering outputs, dout and ports

set height [expr {$steer_height + 1.9 + $iso_height + $y_top}]
set lift 0.0
# sae stops at its highest use, the isolation gates, so that it passes over no bitline
foreach side {L R} {
    vw metal4 0.2 0.0 $height 0.4
    vw metal4 0.875 0.0 $height 0.35
    vw metal4 1.55 0.0 [expr {$steer_height + $iso_gate + 0.4}] 0.35
}

set lift $steer_height
foreach side {L R} {
    # steering outputs up to their trim groups
    foreach {x y} [list 2.5 $y_upper_units 5.45 $y_lower_units 6.1 $y_upper_units 6.85 $y_lower_units] {
        vw metal4 $x [expr {-0.01}] $y 0.3
        drop $x $y
    }
}

# dout down to the bottom edge, between the steering halves
set side L
hw metal2 0.1 7.835 9.33
via2 8.0 0.1
vw metal3 8.0 [expr {-$steer_height}] 0.1 0.33

# ports, in the schematic's order
set lift 0.0
set top $height
proc port_label {net layer x y index} {
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c $layer
    port make $index
}
set index 0
foreach group {{rbl 1.5} {rblb 2.5} {wbl 0.5} {wblb 3.5}} {
    lassign $group name offset
    foreach c {0 1 2 3} { port_label $name$c metal3 [expr {4.0 * $c + $offset}] [expr {$top - 0.2}] [incr index] }
}
set base [expr {$steer_height + 1.9 + $iso_height}]
foreach c {0 1 2 3} y $csel_lines { port_label csel$c metal2 0.4 [expr {$base + $y}] [incr index] }
foreach c {0 1 2 3} y $csel_n_lines { port_label csel_n$c metal2 0.4 [expr {$base + $y}] [incr index] }
port_label pre_n metal2 0.4 [expr {$base + $pre_low}] [incr index]
port_label wen metal2 0.4 [expr {$base + $wen_line}] [incr index]
port_label din metal2 0.4 [expr {$base + $din_line}] [incr index]
port_label sae metal4 1.55 0.3 [incr index]
foreach {net layer x} {trim0 metal2 11.18 trim1 metal2 4.82 trim2 metal2 1.26 trim3 metal3 12.80 round_en metal2 14.74} {
    port_label $net $layer $x 0.15 [incr index]
}
port_label dout metal3 8.0 0.15 [incr index]
port_label vdd metal4 0.875 0.3 [incr index]
port_label vss metal4 0.2 0.3 [incr index]

# flatten, so that the generated devices and the wiring are one cell, and write the GDS
set out [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout/sense_column.gds"}]
set side L
set lift 0.0
flatten sense_column
load sense_column
gds write $out
puts "wrote $out"
quit -noprompt
