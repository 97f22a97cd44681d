# halsh OTA layout

load halsh_ota -silent
box 0 0 0 0

# Set grid and wiring sizes in um
set grid 0.005
set gap 0.6
set pitch 0.6
set track 0.3
set spine_pitch 1.0

# Paint one rectangle, snapped to the grid
proc rect {layer x0 y0 x1 y1} {
    global grid
    set c {}
    foreach v [list $x0 $y0 $x1 $y1] {
        lappend c [format %.3fum [expr {round($v / $grid) * $grid}]]
    }
    box {*}$c
    paint $layer
}

# Paint a square via centred on a point
proc via {layer x y {size 0.2}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Set the mirror axis
set axis 0.0

# Share one VBP diffusion among tail, loads, boost tails and reference top
set p1_drains {GBP BTAILP LOADP LOADN LOADN LOADP TAIL TAIL TAIL TAIL REFTOP
    TAIL TAIL TAIL TAIL LOADP LOADN LOADN LOADP BTAILN GBN}
set p1_contacts {}
foreach d $p1_drains {lappend p1_contacts $d VDD}
set p1_contacts [lrange $p1_contacts 0 end-1]
set p1_gates [lrepeat 40 VBP]

# Interleave the input pair ABBAABBA between dummies tied to the tail
set pair_units {A B B A A B B A}
set pair_contacts {TAIL TAIL}
set pair_gates {TAIL}
foreach u $pair_units {
    if {$u eq "A"} {
        lappend pair_contacts FOLDN TAIL
        lappend pair_gates INP INP
    } else {
        lappend pair_contacts FOLDP TAIL
        lappend pair_gates INN INN
    }
}
lappend pair_contacts TAIL
lappend pair_gates TAIL

# Interleave sink row A with a drain at each edge
# Each side has nine fingers here, so one drain sits at each edge. Its dummy is tied to that drain,
# gate included, because LVS drops a dummy only when every terminal is on one net.
set sinka_contacts {FOLDP FOLDP VSS FOLDN VSS FOLDP VSS FOLDN VSS FOLDP VSS
    FOLDN VSS FOLDP VSS FOLDN VSS FOLDP VSS FOLDN FOLDN}
set sinka_gates [concat FOLDP [lrepeat 4 CMFB] [lrepeat 10 VBN] [lrepeat 4 CMFB] FOLDN]

# Interleave sink row B ABBAABBA between dummies tied to VSS
set sinkb_contacts {VSS VSS FOLDP VSS FOLDN VSS FOLDN VSS FOLDP VSS FOLDP VSS
    FOLDN VSS FOLDN VSS FOLDP VSS VSS}
set sinkb_gates [concat VSS [lrepeat 16 CMFB] VSS]

# List rows from top to bottom
# A device is its name, type, finger width, length, contact nets and finger gate nets, left to right.
# Fingers are 10 um (PMOS) and 5 um (NMOS) wide, the width of the bias units.
set rows [list \
    [list pmos [list \
        [list XP1 pmos 10 1 $p1_contacts $p1_gates]]] \
    [list pmos [list \
        [list XBOOSTP pmos 10 0.5 {VSS BTAILP BDIODEP BTAILP VSS} {FOLDP REF REF FOLDP}] \
        [list XCPA1 pmos 10 0.5 {LOADP OUTP LOADP OUTP LOADP} [lrepeat 4 VBPC]] \
        [list XCPB1 pmos 10 0.5 {LOADN OUTN LOADN OUTN LOADN} [lrepeat 4 VBPC]] \
        [list XPAIR pmos 10 0.5 $pair_contacts $pair_gates] \
        [list XCPB2 pmos 10 0.5 {LOADN OUTN LOADN OUTN LOADN} [lrepeat 4 VBPC]] \
        [list XCPA2 pmos 10 0.5 {LOADP OUTP LOADP OUTP LOADP} [lrepeat 4 VBPC]] \
        [list XBOOSTN pmos 10 0.5 {VSS BTAILN BDIODEN BTAILN VSS} {FOLDN REF REF FOLDN}]]] \
    [list nmos [list \
        [list XCNP nmos 5 0.5 {FOLDP OUTP FOLDP OUTP FOLDP OUTP FOLDP OUTP FOLDP} [lrepeat 8 GBP]] \
        [list XREFC nmos 5 0.5 {REFTOP REF} {VBNC}] \
        [list XREFS nmos 5 2 {REF VSS} {VBN}] \
        [list XCNN nmos 5 0.5 {FOLDN OUTN FOLDN OUTN FOLDN OUTN FOLDN OUTN FOLDN} [lrepeat 8 GBN]]]] \
    [list nmos [list \
        [list XSINKA nmos 5 2 $sinka_contacts $sinka_gates]]] \
    [list nmos [list \
        [list XMIRP nmos 5 2 {BDIODEP VSS GBP} {BDIODEP BDIODEP}] \
        [list XSINKB nmos 5 2 $sinkb_contacts $sinkb_gates] \
        [list XMIRN nmos 5 2 {GBN VSS BDIODEN} {BDIODEN BDIODEN}]]] \
    [list nmos [list \
        [list XSWAPT nmos 1 0.5 {OUTP BOTAP VCM} {PH1 PH2}] \
        [list XSWAPS nmos 1 0.5 {CMFB SENSEAP VBN} {PH1 PH2}] \
        [list XSWBPT nmos 1 0.5 {OUTP BOTBP VCM} {PH2 PH1}] \
        [list XSWBPS nmos 1 0.5 {CMFB SENSEBP VBN} {PH2 PH1}] \
        [list XSWBNS nmos 1 0.5 {VBN SENSEBN CMFB} {PH1 PH2}] \
        [list XSWBNT nmos 1 0.5 {VCM BOTBN OUTN} {PH1 PH2}] \
        [list XSWANS nmos 1 0.5 {VBN SENSEAN CMFB} {PH2 PH1}] \
        [list XSWANT nmos 1 0.5 {VCM BOTAN OUTN} {PH2 PH1}]]] \
    [list pmos [list \
        [list XSWAP pmos 2 0.3 {OUTP BOTAP VCM} {PH1B PH2B}] \
        [list XSWBP pmos 2 0.3 {OUTP BOTBP VCM} {PH2B PH1B}] \
        [list XSWBN pmos 2 0.3 {VCM BOTBN OUTN} {PH1B PH2B}] \
        [list XSWAN pmos 2 0.3 {VCM BOTAN OUTN} {PH2B PH1B}]]] \
]

# List capacitors by name, side, top and bottom plate nets, channel above and centre
# The boost capacitors sit beside the narrow switch row and reach up into the channel above it.
# On the right the stubs are mirrored, so every top plate stub is the one nearer the axis.
set caps {
    {XBCP 8 GBP VSS 5 -25.04}
    {XCAP 14 SENSEAP BOTAP 7 -24.3}
    {XCBP 14 SENSEBP BOTBP 7 -8.1}
    {XCBN 14 SENSEBN BOTBN 7 8.1}
    {XCAN 14 SENSEAN BOTAN 7 24.3}
    {XBCN 8 GBN VSS 5 25.04}
}

# Collect channel nets
# Channel k lies above row k, and the last one above the bottom capacitors.
set nrows [llength $rows]
for {set k 0} {$k <= $nrows} {incr k} {
    set upper($k) {}
    set lower($k) {}
}
for {set k 0} {$k < $nrows} {incr k} {
    lassign [lindex $rows $k] kind devices
    set supply [expr {$kind eq "pmos" ? "VDD" : "VSS"}]
    set below [expr {$k + 1}]
    lappend upper($below) $supply
    foreach d $devices {
        lassign $d name type w l cnets gnets
        foreach n $cnets {lappend upper($below) $n}
        foreach n $gnets {lappend lower($k) $n}
    }
}
foreach c $caps {
    lassign $c name side top bottom channel
    lappend lower($channel) $top $bottom
}

# Order tracks as upper, shared, then lower nets
# Stubs from the two rows then overlap only around shared tracks, and the check further down
# reports any clash.
for {set k 0} {$k <= $nrows} {incr k} {
    set up [lsort -unique $upper($k)]
    set lo [lsort -unique $lower($k)]
    set order {}
    foreach n $up {if {$n ni $lo} {lappend order $n}}
    foreach n $up {if {$n in $lo} {lappend order $n}}
    foreach n $lo {if {$n ni $up} {lappend order $n}}
    set tracks($k) $order
}

# Place channels and rows from the top down
set y 0.0
for {set k 0} {$k <= $nrows} {incr k} {
    set i 0
    foreach n $tracks($k) {
        set ty($k,$n) [expr {$y - 0.6 - $i * $pitch}]
        set tx($k,$n) {}
        incr i
    }
    set y [expr {$y - 0.6 - ($i - 1) * $pitch - 0.9}]
    if {$k == $nrows} break
    set height 0
    foreach d [lindex $rows $k 1] {
        set height [expr {max($height, [lindex $d 2] + 1.19)}]
    }
    set row_bottom($k) [expr {$y - $height}]
    set y [expr {$row_bottom($k) - 0.7}]
}

# Draw one vertical stub with its via to a track, and keep it for the check below
proc stub {channel net x0 x1 y0 y1 xv yv} {
    global stubs tx
    rect metal2 $x0 $y0 $x1 $y1
    via via2 $xv $yv
    lappend tx($channel,$net) $xv
    lappend stubs [list $channel $net $x0 $x1 $y0 $y1]
}

# Draw rows
set stubs {}
for {set k 0} {$k < $nrows} {incr k} {
    puts "drawing row $k"
    set below [expr {$k + 1}]

    # Measure the row
    lassign [lindex $rows $k] kind devices
    set width [expr {-$gap}]
    set height 0
    foreach d $devices {
        lassign $d name type w l cnets gnets
        set nf [llength $gnets]
        set width [expr {$width + $nf * ($l + 0.38) + 1.02 + $gap}]
        set height [expr {max($height, $w + 1.19)}]
    }
    set yb $row_bottom($k)
    set x [expr {round(($axis - $width / 2.0) / 0.01) * 0.01}]
    set xrow0 $x

    # Draw each device and its stubs
    foreach d $devices {
        lassign $d name type w l cnets gnets
        set nf [llength $gnets]
        if {[llength $cnets] != $nf + 1} {error "$name: contact and gate counts disagree"}
        set dx [expr {$l + 0.38}]
        set wf [expr {$nf * $dx + 1.02}]

        # Place the device with gate contacts on top only
        # The guard ring is moved 0.1 um out, because on the side without a gate contact it would
        # sit 0.25 um from the gate and break the pSD enclosure and spacing rules (pSD.i, pSD.j).
        box [format %.3fum $x] [format %.3fum $yb] [format %.3fum $x] [format %.3fum $yb]
        magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 1 topc 1 botc 0 set_y_to_guard 0.32

        # Locate the diffusion centre and the gate pads as the generator draws them
        set cx [expr {$x + $wf / 2.0}]
        set cy [expr {$yb + ($w + 1.19) / 2.0}]
        set yd [expr {$cy - 0.095}]
        set yg [expr {$yd + $w / 2.0 + 0.22}]
        set x0 [expr {$cx - $nf * $dx / 2.0}]

        # Drop source and drain stubs to the channel below
        set j 0
        foreach n $cnets {
            set sx [expr {$x0 + $j * $dx}]
            set t $ty($below,$n)
            stub $below $n [expr {$sx - 0.1}] [expr {$sx + 0.1}] [expr {$t - 0.15}] $yd $sx $t
            incr j
        }

        # Raise gate stubs to the channel above
        set half [expr {$l < 0.5 ? 0.1 : 0.14}]
        set j 0
        foreach n $gnets {
            set gx [expr {$x0 + ($j + 0.5) * $dx}]
            set t $ty($k,$n)
            stub $k $n [expr {$gx - $half}] [expr {$gx + $half}] $yg [expr {$t + 0.15}] $gx $t
            incr j
        }
        set x [expr {$x + $wf + $gap}]
    }
    set xrow1 [expr {$x - $gap}]

    # Join the guard rings with a rail, tied to the supply track at both ends
    set supply [expr {$kind eq "pmos" ? "VDD" : "VSS"}]
    rect metal1 [expr {$xrow0 - 1.4}] [expr {$yb - 0.55}] [expr {$xrow1 + 1.4}] [expr {$yb + 0.05}]
    set t $ty($below,$supply)
    foreach sx [list [expr {$xrow0 - 1.0}] [expr {$xrow1 + 1.0}]] {
        via via1 $sx [expr {$yb - 0.25}]
        stub $below $supply [expr {$sx - 0.1}] [expr {$sx + 0.1}] [expr {$t - 0.15}] [expr {$yb - 0.1}] $sx $t
    }
}

# Draw the capacitors
# Each plate comes up on its own stub, the top plate through TopVia1 and the bottom plate from a Metal5 tab.
puts "drawing capacitors"
set reserved {}
foreach c $caps {
    lassign $c name side top bottom channel cx
    set plate [expr {$side + 1.2}]
    set ypt [expr {$ty($channel,[lindex $tracks($channel) end]) - 3.9}]
    set x [expr {$cx - $plate / 2.0}]
    box [format %.3fum $x] [format %.3fum [expr {$ypt - $plate}]] [format %.3fum $x] [format %.3fum [expr {$ypt - $plate}]]
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    set side_sign [expr {$cx < $axis ? 1.0 : -1.0}]
    set xtop [expr {$cx + 2.0 * $side_sign}]
    set xbot [expr {$cx - 2.0 * $side_sign}]
    set ystack [expr {$ypt + 1.8}]

    # Bring the top plate down through TopVia1
    rect metal6 [expr {$xtop - 1.0}] [expr {$ypt - 3.0}] [expr {$xtop + 1.0}] [expr {$ystack + 0.75}]
    via via5 $xtop $ystack 0.62
    rect metal5 [expr {$xtop - 0.5}] [expr {$ystack - 0.5}] [expr {$xtop + 0.5}] [expr {$ystack + 0.5}]

    # Extend the bottom plate as a tab
    rect metal5 [expr {$xbot - 0.4}] [expr {$ypt - 0.5}] [expr {$xbot + 0.4}] [expr {$ystack + 0.4}]

    # Stack both plates down to Metal2
    foreach sx [list $xtop $xbot] n [list $top $bottom] {
        via via4 $sx $ystack
        rect metal4 [expr {$sx - 0.25}] [expr {$ystack - 0.25}] [expr {$sx + 0.25}] [expr {$ystack + 0.25}]
        via via3 $sx $ystack
        rect metal3 [expr {$sx - 0.25}] [expr {$ystack - 0.25}] [expr {$sx + 0.25}] [expr {$ystack + 0.25}]
        via via2 $sx $ystack
        set t $ty($channel,$n)
        stub $channel $n [expr {$sx - 0.1}] [expr {$sx + 0.1}] [expr {$ystack - 0.2}] [expr {$t + 0.15}] $sx $t
        if {$channel < $nrows} {lappend reserved $sx}
    }
}

# Check that no two stubs of different nets touch
# A clash is printed as an error line, which makes make layout fail.
set nstubs [llength $stubs]
for {set a 0} {$a < $nstubs} {incr a} {
    lassign [lindex $stubs $a] ka na ax0 ax1 ay0 ay1
    for {set b [expr {$a + 1}]} {$b < $nstubs} {incr b} {
        lassign [lindex $stubs $b] kb nb bx0 bx1 by0 by1
        if {$na eq $nb} continue
        if {$ax0 < $bx1 + 0.21 && $bx0 < $ax1 + 0.21 && $ay0 < $by1 + 0.21 && $by0 < $ay1 + 0.21} {
            puts "Error: stubs of $na and $nb touch near x = $ax0"
        }
    }
}

# Find where each net has tracks
set nets {}
for {set k 0} {$k <= $nrows} {incr k} {
    foreach n $tracks($k) {lappend nets $n}
}
foreach n [lsort -unique $nets] {
    set where($n) {}
    set xs {}
    for {set k 0} {$k <= $nrows} {incr k} {
        if {[info exists ty($k,$n)]} {
            lappend where($n) $k
            set xs [concat $xs $tx($k,$n)]
        }
    }
    set mean($n) [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs]) - $axis}]
}

# Keep spines clear of the boost capacitor stacks, which stand among them
set used {}
foreach sx $reserved {
    for {set s [expr {int(floor($sx)) - 1}]} {$s <= int(ceil($sx)) + 1} {incr s} {
        if {abs($s * $spine_pitch - $sx) < 0.7} {lappend used $s}
    }
}

# Draw one spine at a slot
proc spine {n s} {
    global axis spine_pitch ty tx where spine_at
    set sx [expr {$axis + $s * $spine_pitch}]
    set ys {}
    foreach k $where($n) {
        lappend ys $ty($k,$n)
        lappend tx($k,$n) $sx
        via via3 $sx $ty($k,$n)
    }
    rect metal4 [expr {$sx - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$sx + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    set spine_at($n) [list $sx [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    puts "spine $n at x = $sx"
}

# Place the spines of each P and N pair as mirror images, then the rest
set done {}
foreach n [lsort [array names where]] {
    if {[llength $where($n)] < 2 || $n eq "VBP" || ![string match *P $n]} continue
    set mate "[string range $n 0 end-1]N"
    if {![info exists where($mate)] || [llength $where($mate)] < 2} continue
    set slot [expr {round(($mean($n) - $mean($mate)) / 2.0 / $spine_pitch)}]
    if {$slot >= 0} {set slot -1}
    for {set step 0} {1} {incr step} {
        set s [expr {$slot + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        if {$s < 0 && $s ni $used && -$s ni $used} break
    }
    lappend used $s [expr {-$s}]
    spine $n $s
    spine $mate [expr {-$s}]
    lappend done $n $mate
}
foreach n [lsort [array names where]] {
    if {[llength $where($n)] < 2 || $n in $done} continue
    set slot [expr {round($mean($n) / $spine_pitch)}]
    for {set step 0} {1} {incr step} {
        set s [expr {$slot + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        if {$s ni $used} break
    }
    lappend used $s
    spine $n $s
}

# Give the ports with one track a spine too
# Slots 16 to 19 and -16 to -18 stay clear of the bottom capacitors' stacks, which a spine to the
# lower edge passes.
set ports {VDD VSS INP INN OUTP OUTN FOLDP FOLDN VBP VBPC VBNC VBN VCM PH1 PH1B PH2 PH2B}
foreach {n s} {INN -10 INP 10 VBP -18 VBPC -17 VBNC -16 PH1 16 PH1B 17 PH2 18 PH2B 19} {
    if {$s in $used} {puts "Error: slot $s of $n is taken"}
    lappend used $s
    spine $n $s
}

# Run each port's spine to an edge, INP and INN up to the summing-node routes and the rest down
units microns
select top cell
lassign [box values] - bottom - top
select clear
set bottom [expr {$bottom - 1.0}]
set top [expr {$top + 1.0}]
foreach n $ports {
    lassign $spine_at($n) sx low high
    if {$n in {INP INN}} {
        rect metal4 [expr {$sx - 0.2}] $high [expr {$sx + 0.2}] $top
        set port_at($n) [list $sx [expr {$top - 0.3}]]
    } else {
        rect metal4 [expr {$sx - 0.2}] $bottom [expr {$sx + 0.2}] $low
        set port_at($n) [list $sx [expr {$bottom + 0.3}]]
    }
}

# Paint the tracks
for {set k 0} {$k <= $nrows} {incr k} {
    foreach n $tracks($k) {
        set xs $tx($k,$n)
        set h [expr {$track / 2.0}]
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ty($k,$n) - $h}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty($k,$n) + $h}]
        if {![info exists label_at($n)]} {
            set label_at($n) [list [tcl::mathfunc::min {*}$xs] $ty($k,$n)]
        }
    }
}

# Label the ports in the schematic's order at their spine ends, then the boost outputs
# Plain labels keep GBP and GBN in the extracted netlist, where a bench breaks the boost loop.
set index 1
foreach n $ports {
    lassign $port_at($n) lx ly
    box [format %.3fum [expr {$lx - 0.2}]] [format %.3fum [expr {$ly - 0.2}]] \
        [format %.3fum [expr {$lx + 0.2}]] [format %.3fum [expr {$ly + 0.2}]]
    label $n c metal4
    select area label
    port make $index
    select clear
    incr index
}
foreach n {GBP GBN} {
    lassign $label_at($n) lx ly
    box [format %.3fum [expr {$lx - 0.28}]] [format %.3fum [expr {$ly - 0.1}]] \
        [format %.3fum [expr {$lx - 0.12}]] [format %.3fum [expr {$ly + 0.1}]]
    label $n c metal3
}

# Save the cell, its devices and the GDS
select top cell
puts "halsh_ota bounding box [box values]"
writeall force
gds write halsh_ota
quit -noprompt
