# halsh bias layout

load halsh_bias -silent
box 0 0 0 0

# Set grid and wiring sizes in um
set grid 0.005
set gap 0.6
set kind_gap 2.4
set pitch 0.5
set track 0.28
set slot 1.0
set pad 1.2
set pad_space 3.2
set left 1.6

# Load the painting procedures
source [file join [file dirname [info script]] paint.tcl]

# Paint a square via centred on a point
proc via {layer x y {size 0.2}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Give the generator's contact pitch and offsets for one finger size
# A finger narrower than 0.3 um gets dog-bone contacts, which sit 0.03 um further out and 0.02 um higher.
proc shape {w l} {
    if {$w < 0.3} {
        return [list [expr {$l + 0.44}] [expr {0.52 + $w / 2.0}] [expr {0.75 + $w}] [expr {$w + 1.2}]]
    }
    return [list [expr {$l + 0.38}] [expr {0.5 + $w / 2.0}] [expr {0.72 + $w}] [expr {$w + 1.19}]]
}

# List rows from top to bottom
# A device is its name, type, finger width, length, contact nets and finger gate nets, left to right.
# Mirror fingers are 10 um (PMOS) and 5 um (NMOS) wide, as in the schematic. A strip that ends on a
# signal net ends in a dummy tied wholly to that net, because a dummy beside a rail contact would join
# two nets, and LVS drops a dummy only when drain, gate and source are one net. An entry gap leaves
# that much of the row empty, which keeps the devices right of it and the pads where the macro
# expects them.
set rows [list \
    [list \
        [list XP2A pmos 10 1 {RS RS NC RS RS} {RS VBP VBP RS}] \
        [list XP1 pmos 10 1 {VBP VBP VDD VDD} {VBP VBP VDD}] \
        [list XP2B pmos 10 1 {RS RS NC RS RS} {RS VBP VBP RS}] \
        [list XPV pmos 10 1 {VY VY VDD VBNC VBNC} {VY VBP VBP VBNC}] \
        [list XPM pmos 10 1 {VD VD VDD VBN VDD NSC VDD QG QG} {VD VD VBP VBP VBP VD VBP QG}] \
        [list gap 88.08] \
        [list XTS nmos 4 4 {NTO NTO VSS NS VSS NS VSS NS NS} {NTO NS NS NS NS NS NS NS}] \
        [list XMS1 nmos 5 8 {VSS ST} {NC}] \
        [list XMS3 nmos 0.3 4 {VBP VSS} {ST}] \
        [list XMBNC nmos 0.5 0.7 {VBNC VSS} {VBNC}]] \
    [list \
        [list XNM nmos 5 8 {VSS VSS NM VSS NC VSS QS VSS QS VSS NC VSS NM VSS VSS} \
            {VSS NC NC NC NC QS QS QS QS NC NC NC NC VSS}] \
        [list XMN1C nmos 5 2 {NM VBP NM VBP NM} {QG QG QG QG}] \
        [list XMQ2 nmos 5 2 {QS QG QS QG QS} {QG QG QG QG}] \
        [list XNB nmos 5 2 {VY VSS VBN VSS VBPC} {VX VBN VBN VBN}] \
        [list XMVB nmos 5 2 {VD VX} {VY}] \
        [list XMS2 pmos 0.15 20 {ST VDD} {VSS}] \
        [list XMBPC pmos 0.7 0.5 {VBPC VDD} {VBPC}]] \
    [list \
        [list XTR pmos 1 10 {VDD VDD VBT VDD VBT VDD VBT VDD VBT VDD VBT VDD VBT VDD VBT VBT} \
            [concat VDD [lrepeat 14 VBT]]] \
        [list XTC nmos 2 0.5 {NS NSC NS NSC NS NSC} {NSC NSC NSC NSC NSC}] \
        [list XMTOC nmos 2 0.5 {VBT NTO} {NSC}]] \
]

# List resistor arrays by name, kind, stripe length and count, left to right
# Stripe 0 and the last stripe are dummies tied to the guard ring. Each array entry lists, for every
# stripe, its top and bottom net, and a net that is not a port and sits on one end only is a jumper.
# The rppd stripes are shortened to make up for the 70 ohm of each extra head, so that XRC keeps
# 22.48 kohm and XRV 74.3 kohm. Their drawn lengths stay within 1 % of the schematic's.
set arrays {
    {XRV rppd 24.11 8 {
        {ring ring} {VX j1} {j2 j1} {j2 j3} {j4 j3} {j4 j5} {ring j5} {ring ring}}}
    {XRC rppd 21.86 4 {
        {ring ring} {VDD k1} {RS k1} {ring ring}}}
    {XRD rhigh 6.75 10 {
        {ring ring} {VDD a} {VDM b} {VCM c} {VCMI d} {ring d} {VCMI c} {VCM b} {VDM a} {ring ring}}}
}
set ports {VDD VSS VBP VBPC VBNC VBN VBT VCM VCMI}
set fixed_pads {VCMI 111.883 VCM 141.843}
set nrows [llength $rows]
set nchannels [expr {$nrows + 1}]

# Place devices along each row
# Devices of the other kind start a new run with its own supply rail, kind_gap further on.
set right 0.0
for {set k 0} {$k < $nrows} {incr k} {
    set x $left
    set kind ""
    set runs($k) {}
    set placed($k) {}
    foreach d [lindex $rows $k] {
        if {[lindex $d 0] eq "gap"} {
            if {$kind ne ""} {lappend runs($k) [list $kind $run0 [expr {$x - $gap}]]}
            set kind ""
            set x [expr {$x + [lindex $d 1]}]
            continue
        }
        lassign $d name type w l cnets gnets
        set nf [llength $gnets]
        if {[llength $cnets] != $nf + 1} {error "$name: contact and gate counts disagree"}
        lassign [shape $w $l] dx
        set wf [expr {$nf * $dx + 1.02}]
        if {$type ne $kind} {
            if {$kind ne ""} {
                lappend runs($k) [list $kind $run0 [expr {$x - $gap}]]
                set x [expr {$x - $gap + $kind_gap}]
            }
            set kind $type
            set run0 $x
        }
        lappend placed($k) [list $name $type $w $l $cnets $gnets [expr {round($x / $grid) * $grid}] $wf]
        set x [expr {$x + $wf + $gap}]
    }
    lappend runs($k) [list $kind $run0 [expr {$x - $gap}]]
    set right [expr {max($right, $x - $gap)}]
}

# Place the resistor arrays right of the rows
set x [expr {$right + $kind_gap}]
set columns {}
foreach a $arrays {
    lassign $a name kind length count ends
    set width [expr {$count * 0.98 + 0.64}]
    lappend columns [list $name $kind $length $count $ends [expr {round($x / $grid) * $grid}]]
    set x [expr {$x + $width + $kind_gap}]
}
set right [expr {$x - $kind_gap}]

# Find the x of each contact and gate
proc contacts {device} {
    lassign $device name type w l cnets gnets x wf
    lassign [shape $w $l] dx
    set nf [llength $gnets]
    set x0 [expr {$x + $wf / 2.0 - $nf * $dx / 2.0}]
    set cx {}
    set gx {}
    for {set j 0} {$j <= $nf} {incr j} {lappend cx [expr {$x0 + $j * $dx}]}
    for {set j 0} {$j < $nf} {incr j} {lappend gx [expr {$x0 + ($j + 0.5) * $dx}]}
    return [list $cx $gx]
}

# Find the x of each resistor stripe
proc stripes {array} {
    lassign $array name kind length count ends x
    set cx [expr {$x + $count * 0.49 + 0.32}]
    set xs {}
    for {set i 0} {$i < $count} {incr i} {lappend xs [expr {$cx + ($i - ($count - 1) / 2.0) * 0.98}]}
    return $xs
}

# Average a list
proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Give the highest track lane over a finger's contact strip, or -1 for none
# Lane i lies 0.675 + i * pitch above the row bottom. Its via must sit 0.05 um inside the strip of
# Metal2 over the contacts, which ends 0.47 + w above the row bottom. A finger under 1 um leaves one
# lane, too few for its two nets, so it keeps its stubs.
proc lanes {w} {
    global pitch
    if {$w < 1} {return -1}
    return [expr {int(floor(($w - 0.35) / $pitch + 1e-6))}]
}

# Tell whether a contact joins its net's track over the row
proc onrow {k net w} {
    global forced
    return [expr {[lanes $w] >= 0 && "$k,$net" ni $forced}]
}

# Collect a pin of a channel, reached from below (a gate) or from above (a contact)
proc pin {channel net x side} {
    global pins
    lappend pins($channel) [list $net $x $side]
}

# Plan the tracks, moving to the channel below any net whose track over a row finds no lane
# Channel k lies above row k, and region ok over row k, where a contact reaches its track through a
# via on its own strip and a rail through a stub. Resistor tops join channel 0, and the divider's
# bottoms join channel 1, which passes under it.
set forced {}
for {set pass 0} {1} {incr pass} {
    foreach name {pins over xsof inchannel where span sides ceiling lane extent levels} {
        array unset $name
    }

    # Collect the pins of the rows and the resistors
    for {set k 0} {$k < $nchannels} {incr k} {set pins($k) {}}
    for {set k 0} {$k < $nrows} {incr k} {
        set over($k) {}
        foreach device $placed($k) {
            lassign [contacts $device] cx gx
            set limit [lanes [lindex $device 2]]
            foreach n [lindex $device 4] x $cx {
                if {[onrow $k $n [lindex $device 2]]} {
                    lappend over($k) [list $n $x $limit]
                } else {
                    pin [expr {$k + 1}] $n $x upper
                }
            }
            foreach n [lindex $device 5] x $gx {pin $k $n $x lower}
        }
        foreach run $runs($k) {
            lassign $run kind x0 x1
            set supply [expr {$kind eq "pmos" ? "VDD" : "VSS"}]
            set onrun 0
            foreach p $over($k) {
                lassign $p n x
                if {$n eq $supply && $x > $x0 && $x < $x1} {set onrun 1}
            }
            foreach sx [list [expr {$x0 - 0.6}] [expr {$x1 + 0.6}]] {
                pin [expr {$k + 1}] $supply $sx upper
                if {$onrun} {lappend over($k) [list $supply $sx 99]}
            }
        }
    }
    foreach a $columns {
        set xs [stripes $a]
        set ends [lindex $a 4]
        pin 0 VSS [expr {[lindex $xs 0] - 0.81}] lower
        foreach e $ends x $xs {
            lassign $e top bottom
            if {$top in $ports || $top in {RS VX VDM}} {pin 0 $top $x lower}
            if {[lindex $a 0] eq "XRD" && $bottom ne "d" && $bottom ne "ring"} {pin 1 $bottom $x upper}
        }
    }

    # Find the regions of each net
    for {set k 0} {$k < $nchannels} {incr k} {
        foreach p $pins($k) {
            lassign $p n x
            lappend xsof($n) $x
            set inchannel($n,$k) 1
        }
    }
    for {set k 0} {$k < $nrows} {incr k} {
        foreach p $over($k) {
            lassign $p n x
            lappend xsof($n) $x
            set inchannel($n,o$k) 1
        }
    }
    foreach key [array names inchannel] {
        lassign [split $key ,] n region
        if {$n in {VDD VSS} && [string match o* $region]} continue
        lappend where($n) $region
    }

    # Place each pad above the middle of its net, and a supply pair at each end
    # VCMI and VCM keep their pads over the empty stretch of the top row, where the macro routes to them.
    set wants [list [list VDD [expr {$pad / 2.0}]] [list VSS [expr {$pad / 2.0 + $pad_space}]]]
    foreach n [concat [lrange $ports 2 end] RS] {
        if {[dict exists $fixed_pads $n]} {
            lappend wants [list $n [dict get $fixed_pads $n]]
        } else {
            lappend wants [list $n [mean $xsof($n)]]
        }
    }
    lappend wants [list VSS [expr {$right - $pad / 2.0 - $pad_space}]] [list VDD [expr {$right - $pad / 2.0}]]
    set padx {}
    set last [expr {$pad / 2.0 - $pad_space}]
    foreach w [lsort -real -index 1 $wants] {
        lassign $w n want
        set last [expr {max($want, $last + $pad_space)}]
        lappend padx $n $last
    }

    # Give each net a spine where it meets more than one region or reaches a pad
    set spines {}
    foreach {n x} $padx {lappend spines [list $n $x]}
    set taken [lmap s $spines {lindex $s 1}]
    foreach n [lsort [array names where]] {
        if {$n in $ports || $n eq "RS" || [llength $where($n)] < 2} continue
        set want [expr {round([mean $xsof($n)] / $slot)}]
        for {set step 0} {1} {incr step} {
            set s [expr {($want + ($step % 2 ? ($step + 1) / 2 : -$step / 2)) * $slot + 0.5}]
            set free 1
            foreach t $taken {if {abs($t - $s) < $slot - 0.01} {set free 0}}
            if {$free && $s > 0.5} break
        }
        lappend taken $s
        lappend spines [list $n $s]
    }

    # Find the span of each net's track in each region
    for {set k 0} {$k < $nchannels} {incr k} {
        foreach p $pins($k) {
            lassign $p n x side
            lappend span($k,$n) $x
            lappend sides($k,$n) $side
        }
    }
    for {set k 0} {$k < $nrows} {incr k} {
        foreach p $over($k) {
            lassign $p n x limit
            lappend span(o$k,$n) $x
            lappend ceiling(o$k,$n) $limit
        }
    }
    foreach s $spines {
        lassign $s n x
        foreach region $where($n) {lappend span($region,$n) $x}
    }

    # Stack channel tracks as upper, shared, then lower nets, packing each group from the left
    # Stubs from the two sides then overlap only around shared tracks, and the check further down
    # reports any clash.
    for {set k 0} {$k < $nchannels} {incr k} {
        set groups {{} {} {}}
        foreach key [array names span $k,*] {
            set n [lindex [split $key ,] 1]
            set x0 [expr {[tcl::mathfunc::min {*}$span($key)] - 0.3}]
            set x1 [expr {[tcl::mathfunc::max {*}$span($key)] + 0.3}]
            set up [expr {"upper" in $sides($key)}]
            set down [expr {"lower" in $sides($key)}]
            set g [expr {$up && $down ? 1 : ($up ? 0 : 2)}]
            lset groups $g [concat [lindex $groups $g] [list [list $n $x0 $x1]]]
        }
        set level 0
        foreach group $groups {
            set ends {}
            foreach t [lsort -real -index 1 $group] {
                lassign $t n x0 x1
                set i 0
                while {$i < [llength $ends] && [lindex $ends $i] + 0.3 > $x0} {incr i}
                if {$i == [llength $ends]} {lappend ends $x1} else {lset ends $i $x1}
                set lane($k,$n) [expr {$level + $i}]
                set extent($k,$n) [list $x0 $x1]
            }
            incr level [llength $ends]
        }
        set levels($k) $level
    }

    # Give each track over a row the lowest free lane it may use, the most constrained first
    set failed {}
    for {set k 0} {$k < $nrows} {incr k} {
        set tracks {}
        foreach key [array names span o$k,*] {
            set n [lindex [split $key ,] 1]
            set x0 [expr {[tcl::mathfunc::min {*}$span($key)] - 0.3}]
            set x1 [expr {[tcl::mathfunc::max {*}$span($key)] + 0.3}]
            lappend tracks [list $n $x0 $x1 [tcl::mathfunc::min {*}$ceiling($key)]]
        }
        set used {}
        foreach t [lsort -integer -index 3 [lsort -real -index 1 $tracks]] {
            lassign $t n x0 x1 limit
            for {set i 0} {$i <= $limit} {incr i} {
                set free 1
                foreach u $used {
                    lassign $u ui u0 u1
                    if {$ui == $i && $x0 < $u1 + 0.3 && $u0 < $x1 + 0.3} {set free 0}
                }
                if {$free} break
            }
            if {$i > $limit} {
                lappend failed $k,$n
                continue
            }
            lappend used [list $i $x0 $x1]
            set lane(o$k,$n) $i
            set extent(o$k,$n) [list $x0 $x1]
        }
    }
    if {$failed eq {}} break
    if {$pass == 3} {error "tracks over the rows do not fit: $failed"}
    puts "pass $pass: to the channels below [lsort $failed]"
    lappend forced {*}$failed
}
for {set k 0} {$k < $nchannels} {incr k} {puts "channel $k: $levels($k) tracks"}

# Place pads, channels and rows from the top down
# A channel's first track runs 0.35 um under the row above, clear of its rail vias, and its last
# track 0.6 um over the highest gate pad below, which leaves a stub end 0.3 um from that pad.
for {set k 0} {$k < $nrows} {incr k} {
    set rowheight($k) 0
    foreach device $placed($k) {
        set rowheight($k) [expr {max($rowheight($k), [lindex [shape [lindex $device 2] [lindex $device 3]] 3])}]
    }
}
set height [expr {$pad + 0.5}]
for {set k 0} {$k < $nchannels} {incr k} {
    set height [expr {$height + (max($levels($k), 1) - 1) * $pitch}]
    if {$k < $nrows} {set height [expr {$height + 0.13 + $rowheight($k) + 0.35}]}
}
set top [expr {round(($height + 0.5) / $grid) * $grid}]
set y [expr {$top - $pad - 0.5}]
for {set k 0} {$k < $nchannels} {incr k} {
    foreach key [array names lane $k,*] {
        set ty($key) [expr {$y - $lane($key) * $pitch}]
    }
    set y [expr {$y - (max($levels($k), 1) - 1) * $pitch}]
    if {$k == $nrows} break
    set row_bottom($k) [expr {$y - 0.13 - $rowheight($k)}]
    foreach key [array names lane o$k,*] {
        set ty($key) [expr {$row_bottom($k) + 0.675 + $lane($key) * $pitch}]
    }
    set y [expr {$row_bottom($k) - 0.35}]
}

# Draw one vertical stub with its via to a track, and keep it for the check below
proc stub {channel net x half y0 y1} {
    global stubs ty
    set t $ty($channel,$net)
    rect metal2 [expr {$x - $half}] [expr {min($y0, $y1, $t - 0.15)}] [expr {$x + $half}] [expr {max($y0, $y1, $t + 0.15)}]
    via via2 $x $t
    lappend stubs [list $net [expr {$x - $half}] [expr {$x + $half}] [expr {min($y0, $t - 0.15)}] [expr {max($y0, $t + 0.15)}]]
}
set stubs {}

# Raise a resistor head to a track
# The generator's own vias leave a small Metal2 pad on every head (M2.d), so each head that
# reaches a track gets its via here instead.
proc head {channel net x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    via via1 $x $y
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    stub $channel $net $x 0.1 $y $y
}

# Draw the rows
for {set k 0} {$k < $nrows} {incr k} {
    puts "drawing row $k"
    set yb $row_bottom($k)
    foreach device $placed($k) {
        lassign $device name type w l cnets gnets x wf
        set nf [llength $gnets]
        lassign [shape $w $l] dx ydoff ygoff

        # Place the device with gate contacts on top only
        # The guard ring is moved 0.1 um out, because on the side without a gate contact it would
        # sit 0.25 um from the gate and break the pSD enclosure and spacing rules (pSD.i, pSD.j).
        box [format %.3fum $x] [format %.3fum $yb] [format %.3fum $x] [format %.3fum $yb]
        set cover [expr {$w < 0.5 ? 50 : 100}]
        magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 1 topc 1 botc 0 set_y_to_guard 0.32 \
            polycov $cover viagate $cover

        # Drop source and drain stubs and raise gate stubs
        lassign [contacts $device] cx gx
        set yd [expr {$yb + $ydoff}]
        set yg [expr {$yb + $ygoff}]
        set half [expr {$l < 0.5 ? 0.1 : 0.14}]
        foreach n $cnets x $cx {
            if {[onrow $k $n $w]} {
                via via2 $x $ty(o$k,$n)
            } else {
                stub [expr {$k + 1}] $n $x 0.1 $yd $yd
            }
        }
        foreach n $gnets x $gx {stub $k $n $x $half $yg $yg}

        # Widen the contact metal of a narrow finger toward its gate
        # Below 0.5 um the generator leaves 0.063 um2 of Metal1 on each contact (M1.d), and its gate
        # contact is shortened to half the length above, to keep clear of the widened metal (M1.b).
        if {$w < 0.5} {
            foreach x [list [lindex $cx 0] [lindex $cx end]] side {1 -1} {
                rect metal1 [expr {min($x - 0.15, $x + 0.45 * $side)}] [expr {$yd - 0.105}] \
                    [expr {max($x + 0.15, $x + 0.45 * $side)}] [expr {$yd + 0.105}]
            }
        }
    }

    # Join each run's guard rings with a rail, tied to the supply track at both ends
    foreach run $runs($k) {
        lassign $run kind x0 x1
        set supply [expr {$kind eq "pmos" ? "VDD" : "VSS"}]
        rect metal1 [expr {$x0 - 0.9}] [expr {$yb - 0.55}] [expr {$x1 + 0.9}] [expr {$yb + 0.05}]
        foreach sx [list [expr {$x0 - 0.6}] [expr {$x1 + 0.6}]] {
            via via1 $sx [expr {$yb - 0.25}]
            stub [expr {$k + 1}] $supply $sx 0.1 [expr {$yb - 0.1}] [expr {$yb - 0.1}]
            if {[info exists ty(o$k,$supply)] && $sx >= [lindex $extent(o$k,$supply) 0]
                    && $sx <= [lindex $extent(o$k,$supply) 1]} {
                stub o$k $supply $sx 0.1 [expr {$yb - 0.4}] [expr {$yb - 0.4}]
            }
        }
    }
}

# Draw the resistor arrays, top-aligned with the first row
# Stripe ends are joined in metal1 into one serpentine for each resistor. The guard ring, and with
# it the dummies, is tied to VSS from its top left corner.
set ytop [expr {$row_bottom(0) + $rowheight(0)}]
foreach a $columns {
    lassign $a name kind length count ends x
    puts "drawing $name"
    set yb [expr {$ytop - $length - 2.44}]
    box [format %.3fum $x] [format %.3fum $yb] [format %.3fum $x] [format %.3fum $yb]
    magic::gencell sg13g2::$kind $name w 0.5 l $length nx $count bar 0 guard 1 vias 0
    set cy [expr {$yb + $length / 2.0 + 0.99}]
    set xs [stripes $a]
    set padtop [expr {$cy + $length / 2.0 + 0.24}]
    set padbottom [expr {$cy - $length / 2.0 - 0.24}]
    set ring [expr {$length / 2.0 + 0.99}]

    # Tie the ring to VSS
    set rx [expr {[lindex $xs 0] - 0.81}]
    rect metal1 [expr {$rx - 0.2}] [expr {$cy + $ring - 0.2}] [expr {$rx + 0.2}] [expr {$cy + $ring + 0.2}]
    via via1 $rx [expr {$cy + $ring}]
    rect metal2 [expr {$rx - 0.1}] [expr {$cy + $ring - 0.2}] [expr {$rx + 0.1}] [expr {$cy + $ring + 0.2}]
    stub 0 VSS $rx 0.1 [expr {$cy + $ring}] [expr {$cy + $ring}]

    # Join stripe ends that share a net, tie ring ends and raise terminals
    foreach side {0 1} y [list $padtop $padbottom] sign {1 -1} {
        for {set i 0} {$i < $count} {incr i} {
            set n [lindex $ends $i $side]
            set sx [lindex $xs $i]
            if {$n eq "ring"} {
                rect metal1 [expr {$sx - 0.15}] $y [expr {$sx + 0.15}] [expr {$cy + $sign * ($ring + 0.05)}]
            }
            if {$i + 1 < $count && [lindex $ends [expr {$i + 1}] $side] eq $n} {
                rect metal1 [expr {$sx - 0.23}] [expr {$y - 0.145}] [expr {$sx + 0.98 + 0.23}] [expr {$y + 0.145}]
            }
            if {$side == 0 && [info exists ty(0,$n)]} {
                head 0 $n $sx $y
            } elseif {$side == 1 && $name eq "XRD" && [info exists ty(1,$n)]} {
                head 1 $n $sx $y
            }
        }
    }
}

# Check that no two stubs of different nets come too close
# A clash is printed as an error line, which makes make layout fail.
set count [llength $stubs]
for {set a 0} {$a < $count} {incr a} {
    lassign [lindex $stubs $a] na ax0 ax1 ay0 ay1
    for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
        lassign [lindex $stubs $b] nb bx0 bx1 by0 by1
        if {$na eq $nb} continue
        if {$ax0 < $bx1 + 0.21 && $bx0 < $ax1 + 0.21 && $ay0 < $by1 + 0.21 && $by0 < $ay1 + 0.21} {
            puts "Error: stubs of $na and $nb clash near x = $ax0"
        }
    }
}

# Paint the tracks
foreach key [array names extent] {
    lassign $extent($key) x0 x1
    set h [expr {$track / 2.0}]
    rect metal3 $x0 [expr {$ty($key) - $h}] $x1 [expr {$ty($key) + $h}]
}

# Draw the spines, and the pads above those that reach one
foreach s $spines {
    lassign $s n x
    set ys {}
    foreach k $where($n) {
        lappend ys $ty($k,$n)
        via via3 $x $ty($k,$n)
    }
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    if {$n in $ports || $n eq "RS"} {set y1 $top}
    rect metal4 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
}

# Label the pads on Metal3 in port order, with RS as a plain label for the probes of the level above
foreach {n x} $padx {
    set h [expr {$pad / 2.0}]
    set yc [expr {$top - $h}]
    rect metal4 [expr {$x - $h}] [expr {$top - $pad}] [expr {$x + $h}] $top
    via via3 $x $yc
    rect metal3 [expr {$x - $h}] [expr {$top - $pad}] [expr {$x + $h}] $top
    label $n c metal3
    if {$n in $ports} {
        select area label
        port make [expr {[lsearch $ports $n] + 1}]
        select clear
    }
    puts [format "pad %s at (%.3f, %.3f)" $n $x $yc]
}

# Generate the decoupling capacitor unit
# Each tap gets eight cap_cmim units in two rows over the devices, below the generator's 30 um
# limit. The top plate goes to the tap and the Metal5 bottom plate to VSS, because the bottom plate
# carries the larger parasitic to the substrate.
set cap_w 25.45
set cap_l 16.3
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim cap_proto w $cap_w l $cap_l
select cell cap_proto
set cap_def [instance list celldef]
delete

# Walk the columns from the left edge, with a plate pad in a gap for each tap
# A pad stands 1.4 um from its own capacitors and 2.4 um from the other tap's, which keeps its
# TopMetal1 1.64 um from the other top plate (TM1.b).
set steps {VCMI VCMI VCMI VCMI VCMI.pad VCM VCM VCM.pad VCM VCM}
set x 0.6
set columns {}
set plate_pads {}
foreach step $steps next [lrange $steps 1 end] {
    lassign [split $step .] net kind
    if {$kind eq ""} {
        lappend columns [list $net [expr {$x + $cap_w / 2.0}]]
        set x [expr {$x + $cap_w + 0.6}]
        continue
    }
    set px [expr {$x - 0.6 + 1.4}]
    lappend plate_pads [list $net $px]
    set x [expr {$px + ([lindex [split $next .] 0] eq $net ? 1.4 : 2.4)}]
}
set cap_right $x
if {$cap_right > $right} {error "capacitor plates end at $cap_right, beyond the rows at $right"}

# Place the units in two rows under the top edge
set upper [expr {$top - 0.6 - $cap_l / 2.0}]
set lower [expr {$upper - $cap_l - 0.6}]
set plate_bottom [expr {$lower - $cap_l / 2.0 - 0.6}]
set made [dict create VCMI 0 VCM 0]
foreach column $columns {
    lassign $column net cx
    foreach cy [list $upper $lower] {
        dict incr made $net
        set name [expr {$net eq "VCM" ? "XCM" : "XCI"}][dict get $made $net]
        box values 0 0 0 0
        getcell $cap_def child 0 0 parent [g $cx]um [g $cy]um
        identify $name
    }
}
puts [format "capacitors: %d units of %.2f x %.2f um, plates from %.3f to %.3f" \
    [llength $columns] $cap_w $cap_l $plate_bottom $cap_right]

# Join each tap's top plates in one TopMetal1 sheet
foreach net {VCMI VCM} {
    set xs {}
    foreach column $columns {
        if {[lindex $column 0] eq $net} {lappend xs [lindex $column 1]}
    }
    set sx0 [expr {[tcl::mathfunc::min {*}$xs] - $cap_w / 2.0 + 0.2}]
    set sx1 [expr {[tcl::mathfunc::max {*}$xs] + $cap_w / 2.0 - 0.2}]
    set sheet($net) [list $sx0 $sx1]
    rect metal6 $sx0 [expr {$lower - $cap_l / 2.0 + 0.2}] $sx1 [expr {$upper + $cap_l / 2.0 - 0.2}]
}

# Bring each top plate down to its tap's spine at the pad row
# The pad sits in a hole of the VSS bottom plate, on a Metal5 island with a TopVia1 above and a
# Via4 below, and a Metal4 strap runs across channel 0 to the spine.
set plate_y [expr {$top - $pad - 1.0}]
foreach plate_pad $plate_pads {
    lassign $plate_pad net px
    lassign $sheet($net) sx0 sx1
    rect metal6 [expr {min($sx0, $px - 0.82)}] [expr {$plate_y - 0.82}] [expr {max($sx1, $px + 0.82)}] [expr {$plate_y + 0.82}]
    via via5 $px $plate_y 0.62
    via via4 $px $plate_y 0.29
    set spine [dict get $padx $net]
    rect metal4 [expr {min($px, $spine) - 0.2}] [expr {$plate_y - 0.2}] [expr {max($px, $spine) + 0.2}] [expr {$plate_y + 0.2}]

    # Check that the strap crosses no other spine
    foreach s $spines {
        lassign $s n x
        if {$n eq $net || $x < min($px, $spine) - 0.8 || $x > max($px, $spine) + 0.8} continue
        set ys {}
        foreach k $where($n) {lappend ys $ty($k,$n)}
        set y1 [expr {$n in $ports || $n eq "RS" ? $top : [tcl::mathfunc::max {*}$ys] + 0.2}]
        if {$y1 > $plate_y - 0.65} {puts "Error: the $net strap crosses the spine of $n at x = $x"}
    }

    # Close the bottom plate around the island
    set x0 [expr {$px - 0.8}]
    set x1 [expr {$px + 0.8}]
    foreach column $columns {
        set edge [expr {[lindex $column 1] - $cap_w / 2.0 - 0.6}]
        if {$edge > $px && $edge < $px + 3.0} {set x1 $edge}
    }
    rect metal5 $x0 $plate_bottom $x1 [expr {$plate_y - 0.81}]
    rect metal5 $x0 [expr {$plate_y + 0.81}] $x1 $top
}

# Tie the bottom plate to both VSS spines
foreach {n x} $padx {
    if {$n ne "VSS"} continue
    set ys {}
    foreach k $where(VSS) {lappend ys $ty($k,VSS)}
    for {set y [expr {[tcl::mathfunc::min {*}$ys] + 0.5}]} {$y < $top - 1.5} {set y [expr {$y + 4.0}]} {
        via via4 $x $y 0.29
    }
}

# Save the cell and the GDS
select top cell
puts "halsh_bias bounding box [box values]"
writeall force
gds write halsh_bias
quit -noprompt
