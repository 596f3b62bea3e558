# Sense column layout

set width 16.0
set track_pitch 0.70
set trunk_pitch 0.70

proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# gate pad centre above the device centre
proc gate_offset {type w} {
    if {$type eq "pfet"} { return [expr {$w / 2.0 + 0.32}] }
    return [expr {$w / 2.0 + 0.275}]
}

proc fet {name w l left gate right} { return [list fet $name $w $l $left $gate $right] }

# Rows, top to bottom: type, items packed from the left edge, and "flip" for a row whose
# gates go down and whose sources and drains go up

# precharge and equalizer, four columns, and the data inverter's pfet
set items {}
foreach c {0 1 2 3} {
    set tile [list [fet prl$c 1.0 0.15 vdd pre_n rbl$c] [fet eq$c 0.5 0.15 rbl$c pre_n rblb$c] \
        [fet prr$c 1.0 0.15 rblb$c pre_n vdd]]
    set extra [expr {$c == 1 ? [fet wdip 0.84 0.15 vdd din din_n] : {ntap vdd}}]
    set items [concat $items [expr {$c < 2 ? [linsert $tile 0 $extra] : [linsert $tile end $extra]}]]
}
set rowdefs [list [list pfet $items]]

# write bitline precharge and read mux
set items {}
foreach c {0 1 2 3} {
    lappend items [fet pwl$c 0.84 0.15 wbl$c pre_n vdd] [fet rp$c 1.0 0.15 rbl$c csel_n$c sa_in] \
        [fet rn$c 1.0 0.15 sa_inb csel_n$c rblb$c] [fet pwr$c 0.84 0.15 vdd pre_n wblb$c]
}
lappend rowdefs [list pfet $items]

# write pass, write driver and the data inverter's nfet
set pass {}
foreach c {0 1 2 3} {
    lappend pass [list [fet wp$c 1.5 0.15 wbl$c csel$c wd] [fet wn$c 1.5 0.15 wdb csel$c wblb$c]]
}
lappend rowdefs [list nfet [concat [lindex $pass 0] [list [fet wdin 0.42 0.15 vss din din_n]] [lindex $pass 1] \
    [list [fet be 3.0 0.15 wdb wen mb] [fet bd 3.0 0.15 mb din vss] {ptap vss} \
          [fet td 3.0 0.15 vss din_n mt] [fet te 3.0 0.15 mt wen wd]] \
    [lindex $pass 2] {{gap 1.0}} [lindex $pass 3]]]

# no devices: a channel of its own keeps the bitline trunks clear of the amplifier's
lappend rowdefs [list nfet {{gap 16.0}}]

# SR latch and output driver
lappend rowdefs [list pfet [list {ntap vdd} [fet sap 1.68 0.15 vdd setb ms] [fet sbp 1.68 0.15 ms q qb] \
    [fet d1p 1.68 0.15 vdd q qd] [fet d2pa 1.25 0.15 vdd qd dout] [fet d2pb 1.25 0.15 dout qd vdd] \
    [fet rbp 1.68 0.15 mr qb q] [fet rap 1.68 0.15 vdd rstb mr]]]
lappend rowdefs [list nfet [list {ptap vss} [fet san 0.84 0.15 vss setb qb] [fet sbn 0.84 0.15 qb q vss] \
    [fet d1n 0.84 0.15 vss q qd] [fet d2n 1.2 0.15 vss qd dout] [fet rbn 0.84 0.15 vss qb q] \
    [fet ran 0.84 0.15 q rstb vss]] flip]

# The amplifier core is drawn mirror-antisymmetric: each row read right to left, with intp and
# intn, outp and outn, sa_in and sa_inb, setb and rstb exchanged, is the same row. The pairs are
# two-finger units, drains inside, A on the left of one row and on the right of the next.
set mirror {intp intn outp outn sa_in sa_inb setb rstb sdp0 sdn0 sdp1 sdn1 sdp2 sdn2 sdph sdnh selp0 seln0 selp1 seln1 selp2 seln2 selph selnh
    rbl0 rblb3 rbl1 rblb2 rbl2 rblb1 rbl3 rblb0 wbl0 wblb3 wbl1 wblb2 wbl2 wblb1 wbl3 wblb0
    csel0 csel3 csel1 csel2 csel_n0 csel_n3 csel_n1 csel_n2 wd wdb mb mt din din_n}

# pfet latch, integrating and output node resets; then pfet latch and output inverters
set core_first [llength $rowdefs]
proc units {prefix count left gate drain right} {
    set fingers {}
    for {set i 0} {$i < $count} {incr i} {
        lappend fingers [fet ${prefix}${i}a 1.26 0.3 $left $gate $drain] [fet ${prefix}${i}b 1.26 0.3 $drain $gate $right]
    }
    return $fingers
}
set latch_p_a [units lpa 2 vdd outp outn vdd]
set latch_p_b [units lpb 2 vdd outn outp vdd]
set latch_p_c [units lpc 2 vdd outn outp vdd]
set latch_p_d [units lpd 2 vdd outp outn vdd]
lappend rowdefs [list pfet [list {ntap vdd} [fet ripa 2.0 0.15 vdd sae intp] [fet ripb 2.0 0.15 intp sae vdd] \
    [fet ron 2.0 0.15 outn sae vdd] [fet rop 2.0 0.15 vdd sae outp] [fet rinb 2.0 0.15 vdd sae intn] \
    [fet rina 2.0 0.15 intn sae vdd] {ntap vdd}]]
lappend rowdefs [list pfet [concat [list {ntap vdd} [fet dlp_l 1.26 0.3 vdd vdd vdd]] $latch_p_a $latch_p_b \
    [list [fet dlp_r 1.26 0.3 vdd vdd vdd] {ntap vdd}]]]
lappend rowdefs [list pfet [concat [list {ntap vdd} [fet iop 1.68 0.15 vdd outn setb] [fet dlp_m 1.26 0.3 vdd vdd vdd]] \
    $latch_p_c $latch_p_d [list [fet dlp_n 1.26 0.3 vdd vdd vdd] [fet irp 1.68 0.15 rstb outp vdd] {ntap vdd}]] flip]

# nfet latch with the output inverters' nfets, then nfet latch
lappend rowdefs [list nfet [concat [list {ptap vss} [fet ion 0.84 0.15 vss outn setb] [fet dln_l 1.26 0.3 vss vss vss]] \
    [units lna 2 intp outp outn intp] {{gap 0.5}} [units lnb 2 intn outn outp intn] \
    [list [fet dln_r 1.26 0.3 vss vss vss] [fet irn 0.84 0.15 rstb outp vss] {ptap vss}]]]
lappend rowdefs [list nfet [concat [list {ptap vss} [fet dln_m 1.26 0.3 vss vss vss]] \
    [units lnc 2 intn outn outp intn] {{gap 0.5}} [units lnd 2 intp outp outn intp] \
    [list [fet dln_n 1.26 0.3 vss vss vss] {ptap vss}]] flip]

# input pair, A A B B over B B A A, with the tail and the dummies at the row ends
proc input_unit {name gate drain} {
    return [list [fet ${name}a 1.0 0.25 tail $gate $drain] [fet ${name}b 1.0 0.25 $drain $gate tail]]
}
proc input_row {tag units} {
    set items [list {ptap vss} [fet tail_${tag}l 1.5 0.15 tail sae vss] [fet dum_${tag}l 1.0 0.25 vss vss tail]]
    foreach unit $units {
        lassign $unit name gate drain
        set items [concat $items [input_unit $name $gate $drain]]
    }
    lappend items [fet dum_${tag}r 1.0 0.25 tail vss vss] [fet tail_${tag}r 1.5 0.15 vss sae tail] {ptap vss}
    return $items
}
lappend rowdefs [list nfet [input_row a {{ia1 sa_in intp} {ia2 sa_in intp} {ib1 sa_inb intn} {ib2 sa_inb intn}}]]
lappend rowdefs [list nfet [input_row b {{ib3 sa_inb intn} {ib4 sa_inb intn} {ia3 sa_in intp} {ia4 sa_in intp}}] flip]

# fixed load, intp on the left and intn on the right
set items {}
foreach i {0 1} { lappend items [fet fixp$i 2.1 0.15 vss intp vss] }
foreach i {1 0} { lappend items [fet fixn$i 2.1 0.15 vss intn vss] }
lappend rowdefs [list nfet $items]

# trim units of weight 4
set items {}
foreach i {0 1 2 3 4 5 6 7} { lappend items [fet up2_$i 0.52 0.15 sdp2 intp sdp2] }
foreach i {7 6 5 4 3 2 1 0} { lappend items [fet un2_$i 0.52 0.15 sdn2 intn sdn2] }
lappend rowdefs [list nfet $items flip]

# trim units of weight 1 and 2 and the half step
set items [list {ptap vss}]
foreach {g n} {0 2 1 4 h 1} {
    for {set i 0} {$i < $n} {incr i} { lappend items [fet up${g}_$i 0.52 0.15 sdp$g intp sdp$g] }
}
foreach {g n} {h 1 1 4 0 2} {
    for {set i 0} {$i < $n} {incr i} { lappend items [fet un${g}_$i 0.52 0.15 sdn$g intn sdn$g] }
}
lappend items {ptap vss}
lappend rowdefs [list nfet $items]
set core_last [expr {[llength $rowdefs] - 1}]

# unit drivers, then the select gates, then the bit inverters
proc drivers {type side} {
    set rail [expr {$type eq "pfet" ? "vdd" : "vss"}]
    set tag [string index $type 0]
    return [list [fet d${side}0$tag 0.84 0.15 $rail sel${side}0 sd${side}0] \
        [fet d${side}1$tag 1.68 0.15 sd${side}1 sel${side}1 $rail] \
        [fet d${side}2a$tag 1.68 0.15 $rail sel${side}2 sd${side}2] \
        [fet d${side}2b$tag 1.68 0.15 sd${side}2 sel${side}2 $rail] \
        [fet d${side}h$tag 0.42 0.15 $rail sel${side}h sd${side}h]]
}
proc mirrored_drivers {type} {
    set right {}
    foreach item [lreverse [drivers $type n]] {
        lassign $item kind name w l left gate right_net
        lappend right [list $kind $name $w $l $right_net $gate $left]
    }
    return $right
}
lappend rowdefs [list pfet [concat [drivers pfet p] {{ntap vdd}} [mirrored_drivers pfet]]]
lappend rowdefs [list nfet [concat [drivers nfet p] {{ptap vss}} [mirrored_drivers nfet]] flip]

set items {}
foreach g {0 1 2 h} {
    lappend items [fet spc$g 0.42 0.15 vss bit_n$g selp$g] [fet spd$g 0.42 0.15 selp$g sign_n vss]
}
foreach g {h 2 1 0} {
    lappend items [fet snd$g 0.42 0.15 vss trim3 seln$g] [fet snc$g 0.42 0.15 seln$g bit_n$g vss]
}
lappend rowdefs [list nfet $items flip]

set items {}
foreach g {0 1 2 h} {
    lappend items [fet spa$g 0.42 0.15 vdd bit_n$g mp$g] [fet spb$g 0.42 0.15 mp$g sign_n selp$g]
}
foreach g {h 2 1 0} {
    lappend items [fet snb$g 0.42 0.15 seln$g trim3 mn$g] [fet sna$g 0.42 0.15 mn$g bit_n$g vdd]
}
lappend rowdefs [list pfet $items flip]

proc inverters {type} {
    set rail [expr {$type eq "pfet" ? "vdd" : "vss"}]
    set tag [string index $type 0]
    set tap [expr {$type eq "pfet" ? {ntap vdd} : {ptap vss}}]
    return [list [fet si$tag 0.42 0.15 $rail trim3 sign_n] [fet b0$tag 0.42 0.15 bit_n0 trim0 $rail] \
        [fet b1$tag 0.42 0.15 $rail trim1 bit_n1] $tap [fet b2$tag 0.42 0.15 bit_n2 trim2 $rail] \
        [fet bh$tag 0.42 0.15 $rail round_en bit_nh]]
}
lappend rowdefs [list pfet [inverters pfet] flip]
lappend rowdefs [list nfet [inverters nfet] flip]

# Placement, pins and channels

# Every device is a single-finger cell from the kit's generator. Gates leave a row one way
# and sources and drains the other, on metal2, to metal3 tracks in the channel between rows.
# A net that meets more than one track has its own metal4 trunk. Tracks for the nets of the
# row above sit in the upper half of a channel, tracks for the row below in the lower half,
# so metal2 from the two rows never meets.

proc item_span {item} {
    switch -- [lindex $item 0] {
        gap { return [lindex $item 1] }
        ptap - ntap { return 1.0 }
        fet { return [expr {[lindex $item 3] + 0.85}] }
    }
    error "unknown item $item"
}

# x of every item, and the pins that each row brings: gates to the channel above it,
# sources, drains and taps to the channel below
set count [llength $rowdefs]
set placed {}
set pins {}
for {set k 0} {$k < $count} {incr k} {
    set items [lindex $rowdefs $k 1]
    set flip [expr {[lindex $rowdefs $k 2] eq "flip"}]
    set gate_pin [expr {$flip ? [list [expr {$k + 1}] down] : [list $k up]}]
    set strip_pin [expr {$flip ? [list $k up] : [list [expr {$k + 1}] down]}]
    set total 0.0
    foreach item $items { set total [expr {$total + [item_span $item]}] }
    if {$total > $width + 1e-6} { error "row $k is $total um wide" }
    set x [expr {($width - $total) / 2.0}]
    set row_items {}
    foreach item $items {
        set span [item_span $item]
        set cx [expr {$x + $span / 2.0}]
        lappend row_items [list $cx $item]
        switch -- [lindex $item 0] {
            fet {
                lassign $item kind name w l left gate right
                set strip [expr {$l / 2.0 + 0.145}]
                lassign $gate_pin kk dir
                lappend pins [list $gate $kk [grid $cx] $dir]
                lassign $strip_pin kk dir
                lappend pins [list $left $kk [grid [expr {$cx - $strip}]] $dir]
                lappend pins [list $right $kk [grid [expr {$cx + $strip}]] $dir]
            }
            ptap - ntap {
                lassign $strip_pin kk dir
                lappend pins [list [lindex $item 1] $kk [grid $cx] $dir]
            }
        }
        set x [expr {$x + $span}]
    }
    lappend placed $row_items
}

# Middle tracks, each net on its own, ordered so that a net reached from above lies over any
# net reached from below at nearly the same place, or their metal2 would meet.
proc middle_order {k segs} {
    global pins
    set names [lmap seg $segs {lindex $seg 0}]
    set above [dict create]
    foreach a $names { dict set above $a {} }
    foreach pa $pins {
        lassign $pa a ka xa da
        if {$ka != $k || $da ne "down" || $a ni $names} { continue }
        foreach pb $pins {
            lassign $pb b kb xb db
            if {$kb == $k && $db eq "up" && $b ne $a && $b in $names && abs($xa - $xb) < 0.42} {
                if {$b ni [dict get $above $a]} { dict lappend above $a $b }
            }
        }
    }
    set order {}
    set left $names
    while {[llength $left] > 0} {
        set pick ""
        foreach n $left {
            set blocked 0
            foreach m $left { if {$m ne $n && $n in [dict get $above $m]} { set blocked 1; break } }
            if {!$blocked} { set pick $n; break }
        }
        if {$pick eq ""} { error "middle tracks of channel $k cannot be ordered: $left" }
        lappend order $pick
        set left [lsearch -all -inline -not -exact $left $pick]
    }
    return [lmap n $order {lindex $segs [lsearch -index 0 $segs $n]}]
}

# The amplifier's matched nets are routed as two halves, each with a trunk on its own side, so
# that no track has to carry one of them across the centre line. The halves of a net meet once,
# on a bridge track (see below).
set split {intp intn outp outn sa_in sa_inb}
set pins [lmap pin $pins {
    lassign $pin net k x dir
    if {$net in $split} {
        # outside the amplifier the first of each pair keeps to the left, its mirror to the right
        if {$k < $core_first || $k > $core_last + 1} {
            set side [expr {[lsearch -exact $mirror $net] % 2 ? {R} : {L}}]
        } else {
            set side [expr {$x < $width / 2.0 ? {L} : {R}}]
        }
        list "$net<$side" $k $x $dir
    } else {
        set pin
    }
}]

# channels that each net reaches, a half each (upper: from the row above, lower: from below)
set reach [dict create]
foreach pin $pins {
    lassign $pin net k x dir
    set half [expr {$dir eq "down" ? "upper" : "lower"}]
    dict lappend reach $net "$k $half $x"
}
# A net reached from both rows of a channel takes one middle track there, unless the middle
# tracks of that channel cannot be stacked (see middle_order); then it keeps two.
set candidates [dict create]
dict for {net list} $reach {
    foreach entry $list {
        lassign $entry k half
        if {"$k upper" in [lmap e $list {lrange $e 0 1}] && "$k lower" in [lmap e $list {lrange $e 0 1}]} {
            if {$net ni [dict get [dict merge [dict create $k {}] $candidates] $k]} { dict lappend candidates $k $net }
        }
    }
}
proc mirror_of {net} {
    global mirror
    if {[regexp {^(.*)<([LR])$} $net -> base side]} {
        return "[mirror_of $base]<[expr {$side eq {L} ? {R} : {L}}]"
    }
    set i [lsearch -exact $mirror $net]
    if {$i < 0} { return $net }
    return [lindex $mirror [expr {$i ^ 1}]]
}
set middle_ok {}
dict for {k names} $candidates {
    if {[catch {middle_order $k [lmap n $names {list $n 0 0}]}]} {
        set names [lmap n $names {expr {[mirror_of $n] eq $n ? $n : [continue]}}]
        if {[catch {middle_order $k [lmap n $names {list $n 0 0}]}]} { set names {} }
        dict set candidates $k $names
    }
    lappend middle_ok $k
}
dict for {net list} $reach {
    dict set reach $net [lmap entry $list {
        set k [lindex $entry 0]
        expr {$k in $middle_ok && [dict exists $candidates $k] && $net in [dict get $candidates $k] ? [lreplace $entry 1 1 middle] : $entry}
    }]
}

# Trunks: each net with more than one track gets a metal4 trunk. Matched nets take mirrored
# places, then each other net takes the free place nearest the mean of its pins.
set trunk_places {}
for {set i -11} {$i <= 11} {incr i} { lappend trunk_places [grid [expr {$width / 2.0 + $i * $trunk_pitch}]] }
set matched {intp intn outp outn sa_in sa_inb sdp0 sdn0 sdp1 sdn1 sdp2 sdn2 sdph sdnh}
set trunks [dict create]
set spans [dict create]
dict for {net list} $reach {
    set keys {}
    set channels {}
    set sum 0.0
    foreach entry $list {
        lassign $entry k half x
        if {"$k $half" ni $keys} { lappend keys "$k $half" }
        lappend channels $k
        set sum [expr {$sum + $x}]
    }
    if {[llength $keys] > 1 || [string match {[rw]bl*} $net] || [string match *<* $net]} {
        set first [tcl::mathfunc::min {*}$channels]
        if {[string match {[rw]bl*} $net]} { set first 0 }
        dict set spans $net [list $first [tcl::mathfunc::max {*}$channels] [expr {$sum / [llength $list]}]]
    }
}
# channels that the trunk of a net at x reaches: all of the net's, or a narrower span
proc trunk_span {net x} {
    global spans xspans
    if {[dict exists $xspans "$net $x"]} { return [dict get $xspans "$net $x"] }
    return [lrange [dict get $spans $net] 0 1]
}
proc trunk_free {x first last} {
    global trunks trunk_pitch
    dict for {other places} $trunks {
        foreach place $places {
            lassign [trunk_span $other $place] a b
            if {$a <= $last && $first <= $b && abs($place - $x) < $trunk_pitch - 1e-6} { return 0 }
        }
    }
    return 1
}
proc trunk_nearest {net preferred {mirror ""}} {
    global trunks spans trunk_places width
    lassign [dict get $spans $net] first last
    set best ""
    foreach x $trunk_places {
        if {![trunk_free $x $first $last]} { continue }
        if {$mirror ne ""} {
            set m [grid [expr {$width - $x}]]
            lassign [dict get $spans $mirror] mf ml
            if {abs($m - $x) < 0.7 || ![trunk_free $m $mf $ml]} { continue }
        }
        if {$best eq "" || abs($x - $preferred) < abs($best - $preferred)} { set best $x }
    }
    if {$best eq ""} {
        set taken {}
        dict for {o ps} $trunks { foreach p $ps { lassign [trunk_span $o $p] a b; if {$a <= $last && $first <= $b} { lappend taken "$o@$p" } } }
        error "no trunk place for $net (channels $first to $last): $taken"
    }
    dict set trunks $net $best
    if {$mirror ne ""} { dict set trunks $mirror [grid [expr {$width - $best}]] }
}
# Fixed places: the bitlines and the amplifier's nets mirrored about the centre line, with the
# sense enable on it, and the supplies in mirrored pairs. A vss trunk runs between the outp and
# outn trunks of each half: side by side they coupled 10.2 fF, which the latch's two outputs,
# moving apart, see twice over, and which slowed its regeneration most at 1.62 V and -40 C.
set fixed {sae 8.0 pre_n 8.0 vdd {0.3 15.7} vss {1.7 14.3 5.2 10.8} setb 2.4 rstb 13.6 din 7.3 din_n 8.7
    wbl0 1.0 rbl0 1.7 rblb0 2.4 wblb0 3.1 wbl1 4.5 rbl1 5.2 rblb1 5.9 wblb1 6.6
    wbl2 9.4 rbl2 10.1 rblb2 10.8 wblb2 11.5 wbl3 12.9 rbl3 13.6 rblb3 14.3 wblb3 15.0
    sa_inb<L 3.1 sa_in<L 3.8 outp<L 4.5 outn<L 5.9 intn<L 6.6 intp<L 7.3
    intn<R 8.7 intp<R 9.4 outp<R 10.1 outn<R 11.5 sa_inb<R 12.2 sa_in<R 12.9}
# each shield: its place, the channels that it takes, and the two trunks that it runs beside
set shields {5.2 {7 11 outp<L outn<L} 10.8 {7 11 outp<R outn<R}}
set xspans [dict create]
dict for {x shield} $shields { dict set xspans "vss $x" [lrange $shield 0 1] }
dict for {net places} $fixed {
    foreach x $places {
        if {![trunk_free $x {*}[trunk_span $net $x]]} { error "fixed trunk $net meets another" }
    }
    dict set trunks $net $places
}
foreach {p n} $matched {
    if {[dict exists $spans $p] && ![dict exists $trunks $p]} { trunk_nearest $p [lindex [dict get $spans $p] 2] $n }
}
set order [lsort -command {apply {{a b} {
    lassign [dict get $::spans $a] a1 a2
    lassign [dict get $::spans $b] b1 b2
    expr {($b2 - $b1) - ($a2 - $a1)}
}}} [dict keys $spans]]
foreach net $order {
    if {![dict exists $trunks $net]} { trunk_nearest $net [lindex [dict get $spans $net] 2] }
}

# Track spans: from the first pin or trunk to the last, with room for the via pads
set segments [dict create]
dict for {net list} $reach {
    foreach entry $list {
        lassign $entry k half x
        set key "$k $half $net"
        if {[dict exists $segments $key]} {
            lassign [dict get $segments $key] lo hi
            dict set segments $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set segments $key [list $x $x]
        }
    }
}
dict for {key span} $segments {
    lassign $key k half net
    lassign $span lo hi
    if {[dict exists $trunks $net]} {
        foreach t [dict get $trunks $net] {
            lassign [trunk_span $net $t] a b
            if {$k < $a || $k > $b} { continue }
            set lo [expr {min($lo, $t)}]
            set hi [expr {max($hi, $t)}]
        }
    }
    # metal3 needs 0.24 um2
    if {$hi - $lo < 0.5} {
        set mid [expr {($hi + $lo) / 2.0}]
        set lo [expr {$mid - 0.25}]
        set hi [expr {$mid + 0.25}]
    }
    dict set segments $key [list [grid [expr {$lo - 0.25}]] [grid [expr {$hi + 0.25}]]]
}
# Symmetric tracks for the amplifier's channels: every track, read right to left with the
# mirrored nets exchanged, is itself. A pair whose spans overlap takes two tracks of its own,
# with empty tracks on their outer sides, so each of the two has the other and an empty track
# for neighbours.
proc sym_pack {here lead_guard} {
    global width
    set span [dict create]
    foreach seg $here {
        lassign $seg net lo hi
        dict set span $net [list $lo $hi]
    }
    set groups {}
    set done {}
    foreach net [dict keys $span] {
        if {$net in $done} { continue }
        set other [mirror_of $net]
        lassign [dict get $span $net] lo hi
        if {$other eq $net || ![dict exists $span $other]} {
            dict set span $net [list [grid [expr {min($lo, $width - $hi)}]] [grid [expr {max($hi, $width - $lo)}]]]
            lappend groups [list $net]
            lappend done $net
            continue
        }
        lassign [dict get $span $other] olo ohi
        set lo [grid [expr {min($lo, $width - $ohi)}]]
        set hi [grid [expr {max($hi, $width - $olo)}]]
        dict set span $net [list $lo $hi]
        dict set span $other [list [grid [expr {$width - $hi}]] [grid [expr {$width - $lo}]]]
        lappend groups [expr {$lo <= $width - $hi ? [list $net $other] : [list $other $net]}]
        lappend done $net $other
    }
    set lanes {}
    set crossing {}
    foreach group [lsort -command [list apply {{span a b} {
        expr {[lindex [dict get $span [lindex $a 0]] 0] < [lindex [dict get $span [lindex $b 0]] 0] ? -1 : 1}
    }} $span] $groups] {
        if {[llength $group] == 2} {
            lassign [dict get $span [lindex $group 0]] alo ahi
            lassign [dict get $span [lindex $group 1]] blo bhi
            if {$ahi + 0.35 > $blo} { lappend crossing $group; continue }
        }
        set placed 0
        for {set i 0} {$i < [llength $lanes] && !$placed} {incr i} {
            set fits 1
            foreach net $group {
                lassign [dict get $span $net] lo hi
                foreach other [lindex $lanes $i] {
                    lassign [dict get $span $other] olo ohi
                    if {$lo < $ohi + 0.35 && $olo < $hi + 0.35} { set fits 0 }
                }
            }
            if {$fits} { lset lanes $i [concat [lindex $lanes $i] $group]; set placed 1 }
        }
        if {!$placed} { lappend lanes $group }
    }
    # which of a crossing pair lies on top alternates from one channel to the next
    global crossings_seen
    foreach group $crossing {
        set key [lsort $group]
        set seen [expr {[dict exists $crossings_seen $key] ? [dict get $crossings_seen $key] : 0}]
        dict set crossings_seen $key [expr {$seen + 1}]
        if {$seen % 2} { set group [lreverse $group] }
        while {[llength $lanes] < 2 || [llength [lindex $lanes end]] > 0 || [llength [lindex $lanes end-1]] > 0} {
            lappend lanes {}
        }
        lappend lanes [list [lindex $group 0]] [list [lindex $group 1]] {} {}
    }
    if {$lead_guard && [llength $lanes] > 0 && [llength [lindex $lanes 0]] > 0} { set lanes [linsert $lanes 0 {}] }
    return [list $lanes $span]
}

# Bridges: the two halves of a matched net meet on one track, in the last channel that both
# trunks reach.
set bridges [dict create]
foreach base $split {
    lassign [dict get $spans "$base<L"] first_l last_l
    lassign [dict get $spans "$base<R"] first_r last_r
    set kb [expr {min($last_l, $last_r)}]
    if {$kb < max($first_l, $first_r)} {
        # the halves share no channel: stretch the shorter trunk to the other's first
        set kb [expr {max($first_l, $first_r)}]
        foreach side {L R} {
            lassign [dict get $spans "$base<$side"] first last mean
            dict set spans "$base<$side" [list [expr {min($first, $kb)}] [expr {max($last, $kb)}] $mean]
        }
    }
    set half upper
    foreach h {upper middle lower} {
        if {[dict exists $segments "$kb $h $base<L"] || [dict exists $segments "$kb $h $base<R"]} { set half $h; break }
    }
    set xl [dict get $trunks "$base<L"]
    set xr [dict get $trunks "$base<R"]
    dict set segments "$kb $half $base" [list [grid [expr {min($xl, $xr) - 0.25}]] [grid [expr {max($xl, $xr) + 0.25}]]]
    dict set bridges $base [list $kb $half]
}

# Below the amplifier, nets whose spans leave a gap share a track, lowest left end first.
set lanes [dict create]
set crossings_seen [dict create]
for {set k 0} {$k <= $count} {incr k} {
    set before 0
    foreach half {upper middle lower} {
        set here {}
        dict for {key span} $segments {
            lassign $key kk hh net
            if {$kk == $k && $hh eq $half} { lappend here [list $net {*}$span] }
        }
        if {$k <= $core_last + 1} {
            if {$half eq "middle"} { set here [middle_order $k $here] }
            lassign [sym_pack $here [expr {$before > 0}]] packed span
            set i 0
            foreach lane $packed {
                foreach net $lane {
                    dict set lanes "$k $half $net" $i
                    dict set segments "$k $half $net" [dict get $span $net]
                }
                incr i
            }
            dict set lanes "$k $half" [llength $packed]
            incr before [llength $packed]
            continue
        }
        set ends {}
        set here [lsort -real -index 1 $here]
        if {$half eq "middle"} { set here [middle_order $k $here] }
        foreach seg $here {
            lassign $seg net lo hi
            set lane -1
            for {set i 0} {$i < [llength $ends] && $half ne "middle"} {incr i} {
                if {[lindex $ends $i] + 0.35 <= $lo} { set lane $i; break }
            }
            if {$lane < 0} {
                lappend ends $hi
                set lane [expr {[llength $ends] - 1}]
            } else {
                lset ends $lane $hi
            }
            dict set lanes "$k $half $net" $lane
        }
        dict set lanes "$k $half" [llength $ends]
    }
}

# heights: channel k above row k, then the row
set cursor 0.0
set track_y [dict create]
set row_y {}
for {set k 0} {$k <= $count} {incr k} {
    set upper [dict get $lanes "$k upper"]
    set middle [dict get $lanes "$k middle"]
    set lower [dict get $lanes "$k lower"]
    set top [expr {$cursor - 0.6}]
    dict set track_y "$k upper" $top
    dict set track_y "$k middle" [expr {$top - $upper * $track_pitch}]
    dict set track_y "$k lower" [expr {$top - ($upper + $middle) * $track_pitch}]
    set lanes_here [expr {$upper + $middle + $lower}]
    set cursor [expr {$top - ($lanes_here - 1) * $track_pitch - 0.6}]
    if {$lanes_here == 0} { set cursor [expr {$top - 0.4}] }
    if {$k == $count} { break }
    set tallest 0.42
    foreach item [lindex $rowdefs $k 1] {
        if {[lindex $item 0] eq "fet" && [lindex $item 2] > $tallest} { set tallest [lindex $item 2] }
    }
    set cy [expr {$cursor - $tallest / 2.0 - 0.8}]
    lappend row_y [list $cursor $cy]
    set cursor [expr {$cy - $tallest / 2.0 - 0.8}]
}
set height [grid [expr {-$cursor}]]
proc lane_y {k half net} {
    global track_y lanes track_pitch
    return [grid [expr {[dict get $track_y "$k $half"] - [dict get $lanes "$k $half $net"] * $track_pitch}]]
}
puts "sense column: $count rows, [dict size $segments] track segments, $width um by $height um"

# Drawing

load sense_column_parts -force
box 0 0 0 0

# devices
proc draw_fet {name type w l cx cy flip} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [grid [expr {$cx - ($x2 - $x1) / 400.0}]]um [grid [expr {$cy - ($y2 - $y1) / 400.0}]]um
    select clear
    set strip [expr {$l / 2.0 + 0.145}]
    set sign [expr {$flip ? -1 : 1}]

    # via on each strip, at its foot or, flipped, at its head
    set foot [expr {$cy - $sign * ($w / 2.0 - 0.16)}]
    foreach side {-1 1} {
        set x [expr {$cx + $side * $strip}]
        rect metal1 [expr {$x - 0.13}] [expr {$foot - 0.16}] [expr {$x + 0.13}] [expr {$foot + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$foot - 0.13}] [expr {$x + 0.13}] [expr {$foot + 0.13}]
        rect metal2 [expr {$x - 0.13}] [expr {$foot - 0.16}] [expr {$x + 0.13}] [expr {$foot + 0.16}]
    }

    # the unused gate pad, widened to metal1's least area
    set other [expr {$cy - $sign * ([gate_offset $type $w] + 0.015)}]
    rect metal1 [expr {$cx - 0.17}] [expr {$other - 0.13}] [expr {$cx + 0.17}] [expr {$other + 0.13}]

    # via on the top gate pad or, flipped, the bottom one
    set gy [expr {$cy + $sign * ([gate_offset $type $w] + 0.015)}]
    rect metal1 [expr {$cx - 0.17}] [expr {$gy - 0.13}] [expr {$cx + 0.17}] [expr {$gy + 0.13}]
    rect via1 [expr {$cx - 0.13}] [expr {$gy - 0.13}] [expr {$cx + 0.13}] [expr {$gy + 0.13}]
    rect metal2 [expr {$cx - 0.13}] [expr {$gy - 0.16}] [expr {$cx + 0.13}] [expr {$gy + 0.16}]
    return [list [grid $foot] [grid $gy]]
}

proc draw_tap {type cx cy} {
    if {$type eq "ptap"} { set diff psd; set cut psc } else { set diff nsd; set cut nsc }
    rect $diff [expr {$cx - 0.265}] [expr {$cy - 0.265}] [expr {$cx + 0.265}] [expr {$cy + 0.265}]
    rect $cut [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    rect locali [expr {$cx - 0.165}] [expr {$cy - 0.165}] [expr {$cx + 0.165}] [expr {$cy + 0.165}]
    rect viali [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    rect metal1 [expr {$cx - 0.13}] [expr {$cy - 0.16}] [expr {$cx + 0.13}] [expr {$cy + 0.16}]
    rect via1 [expr {$cx - 0.13}] [expr {$cy - 0.13}] [expr {$cx + 0.13}] [expr {$cy + 0.13}]
    rect metal2 [expr {$cx - 0.13}] [expr {$cy - 0.16}] [expr {$cx + 0.13}] [expr {$cy + 0.16}]
}

# Each pin's metal2 runs from its via to its track: pin_y holds the via heights in pin order.
set pin_y {}
for {set k 0} {$k < $count} {incr k} {
    lassign [lindex $row_y $k] top cy
    set type [lindex $rowdefs $k 0]
    set flip [expr {[lindex $rowdefs $k 2] eq "flip"}]
    set tallest 0.42
    set left $width
    set right 0.0
    foreach placed_item [lindex $placed $k] {
        lassign $placed_item cx item
        set span [item_span $item]
        set left [expr {min($left, $cx - $span / 2.0)}]
        set right [expr {max($right, $cx + $span / 2.0)}]
        switch -- [lindex $item 0] {
            fet {
                lassign $item kind name w l
                if {$w > $tallest} { set tallest $w }
                lassign [draw_fet $name $type $w $l $cx $cy $flip] foot gy
                lappend pin_y $gy $foot $foot
            }
            ptap - ntap {
                draw_tap [lindex $item 0] $cx $cy
                lappend pin_y [grid $cy]
            }
        }
    }
    if {$type eq "pfet"} {
        set well_bottom [expr {$cy - $tallest / 2.0 - 0.55}]
        if {$k + 1 < $count && [lindex $rowdefs [expr {$k + 1}] 0] eq "pfet"} {
            set well_bottom [expr {[lindex $row_y [expr {$k + 1}] 1] - 1.0}]
        }
        rect nwell [expr {$left - 0.1}] $well_bottom [expr {$right + 0.1}] [expr {$cy + $tallest / 2.0 + 0.55}]
    }
}

# pin stubs and via2 onto the tracks
set stubs {}
foreach pin $pins y $pin_y {
    lassign $pin net k x dir
    set half [expr {$dir eq "down" ? "upper" : "lower"}]
    if {![dict exists $lanes "$k $half $net"]} { set half middle }
    set ty [lane_y $k $half $net]
    rect metal2 [expr {$x - 0.07}] [expr {min($y, $ty)}] [expr {$x + 0.07}] [expr {max($y, $ty)}]
    rect metal2 [expr {$x - 0.14}] [expr {$ty - 0.185}] [expr {$x + 0.14}] [expr {$ty + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$ty - 0.165}] [expr {$x + 0.165}] [expr {$ty + 0.165}]
    lappend stubs [list $net $x [expr {min($y, $ty) - 0.185}] [expr {max($y, $ty) + 0.185}]]
}

# metal2 of different nets must keep apart
foreach a $stubs {
    lassign $a net1 x1 lo1 hi1
    foreach b $stubs {
        lassign $b net2 x2 lo2 hi2
        if {$net1 ne $net2 && abs($x1 - $x2) < 0.42 && $lo1 < $hi2 + 0.14 && $lo2 < $hi1 + 0.14} {
            error "metal2 of $net1 and $net2 meet near x $x1"
        }
    }
}

# tracks
dict for {key span} $segments {
    lassign $key k half net
    lassign $span lo hi
    set ty [lane_y $k $half $net]
    rect metal3 $lo [expr {$ty - 0.165}] $hi [expr {$ty + 0.165}]
}

# trunks, with via3 onto each track of their net
proc trunk_ys {net x} {
    global segments bridges
    lassign [trunk_span $net $x] a b
    set ys {}
    dict for {key span} $segments {
        lassign $key k half n
        if {$n eq $net && $k >= $a && $k <= $b} { lappend ys [lane_y $k $half $net] }
    }
    if {[regexp {^(.*)<[LR]$} $net -> base]} {
        lassign [dict get $bridges $base] kb hb
        lappend ys [lane_y $kb $hb $base]
    }
    return $ys
}
dict for {net places} $trunks {
    if {[string match keepout_* $net]} { continue }
    foreach x $places {
        set ys [trunk_ys $net $x]
        set top [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
        set bottom [expr {[tcl::mathfunc::min {*}$ys] - 0.17}]
        if {$net eq "vss" && [dict exists $shields $x]} {
            # a shield runs the whole length of the trunks beside it, past its own vias
            set beside {}
            foreach other [lrange [dict get $shields $x] 2 3] {
                set beside [concat $beside [trunk_ys $other [dict get $trunks $other]]]
            }
            set top [expr {max($top, [tcl::mathfunc::max {*}$beside] + 0.17)}]
            set bottom [expr {min($bottom, [tcl::mathfunc::min {*}$beside] - 0.17)}]
        }
        if {[string match {[rw]bl*} $net]} { set top 0.0 }
        rect metal4 [expr {$x - 0.17}] $bottom [expr {$x + 0.17}] $top
        foreach ty $ys {
            rect metal3 [expr {$x - 0.19}] [expr {$ty - 0.16}] [expr {$x + 0.19}] [expr {$ty + 0.16}]
            rect via3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
        }
    }
}

# ports, labelled on their trunk or their first track, in the schematic's order
set ports {}
foreach group {rbl rblb wbl wblb} { foreach c {0 1 2 3} { lappend ports $group$c } }
foreach c {0 1 2 3} { lappend ports csel$c }
foreach c {0 1 2 3} { lappend ports csel_n$c }
lappend ports pre_n wen din sae trim0 trim1 trim2 trim3 round_en dout vdd vss
set index 0
foreach net $ports {
    incr index
    if {[dict exists $trunks $net]} {
        set x [lindex [dict get $trunks $net] 0]
        set y -0.3
        if {![string match {[rw]bl*} $net]} {
            dict for {key span} $segments {
                lassign $key k half n
                if {$n eq $net} { set y [lane_y $k $half $net]; break }
            }
        }
        box [grid [expr {$x - 0.15}]]um [grid [expr {$y - 0.15}]]um [grid [expr {$x + 0.15}]]um [grid [expr {$y + 0.15}]]um
        label $net c metal4
    } else {
        set found 0
        dict for {key span} $segments {
            lassign $key k half n
            if {$n eq $net} {
                lassign $span lo hi
                set y [lane_y $k $half $net]
                set x [expr {($lo + $hi) / 2.0}]
                box [grid [expr {$x - 0.15}]]um [grid [expr {$y - 0.15}]]um [grid [expr {$x + 0.15}]]um [grid [expr {$y + 0.15}]]um
                label $net c metal3
                set found 1
                break
            }
        }
        if {!$found} { error "port $net has no metal" }
    }
    port make $index
}

# inner nets labelled too, so that the extracted netlist reads like the schematic
set named {}
dict for {key span} $segments {
    lassign $key k half net
    if {$net in $ports || $net in $named || [string match *<* $net]} { continue }
    lappend named $net
    lassign $span lo hi
    set y [lane_y $k $half $net]
    set x [expr {($lo + $hi) / 2.0}]
    box [grid [expr {$x - 0.15}]]um [grid [expr {$y - 0.15}]]um [grid [expr {$x + 0.15}]]um [grid [expr {$y + 0.15}]]um
    label $net c metal3
}

select top cell
puts "sense column drawn: [llength $pins] pins, [dict size $trunks] trunks"

# flatten, so that the generated devices and the wiring are one cell, and write the GDS
set out [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout/sense_column.gds"}]
flatten sense_column
load sense_column
gds write $out
puts "wrote $out"
quit -noprompt
