# halsh switches layout

units microns
drc off
load halsh_switches -silent
box 0 0 0 0

set devices {}
set bands [dict create]
set cells [dict create]

# Snap to the 0.005 um grid
proc g {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

# Give the contact pitch of a finger
proc pitch {l} {
    return [expr {$l + 0.38}]
}

# Record one device for its row
proc mos {row name type w l nf x gate contacts} {
    global devices
    if {[llength $contacts] != $nf + 1} {
        error "device $name needs [expr {$nf + 1}] contact nets"
    }
    lappend devices [list $row $name $type $w $l $nf $x $gate $contacts]
}

# Pick the P or N member of a net pair, written P|N
proc side {net which} {
    set parts [split $net |]
    if {[llength $parts] == 1} {
        return $net
    }
    return [lindex $parts [expr {$which eq "p" ? 0 : 1}]]
}

# Place mirrored device pairs outward from the axis
# Each entry is {name type w l nf gate contacts}, contacts as seen on the N side, or a number that
# widens the gap before the next device.
proc mirrored {row start entries} {
    set cursor $start
    foreach entry $entries {
        if {[llength $entry] == 1} {
            set cursor [expr {$cursor + $entry}]
            continue
        }
        lassign $entry name type w l nf gate contacts
        set span [expr {$nf * [pitch $l]}]
        set x [expr {$cursor + $span / 2.0}]
        set right {}
        set left {}
        foreach net $contacts {
            lappend right [side $net n]
            set left [linsert $left 0 [side $net p]]
        }
        mos $row ${name}n $type $w $l $nf $x [side $gate n] $right
        mos $row ${name}p $type $w $l $nf [expr {-$x}] [side $gate p] $left
        set cursor [expr {$cursor + $span + 0.7}]
    }
    return $cursor
}

# Place devices left to right, centred on the axis
proc inline {row entries} {
    set total -0.7
    foreach entry $entries {
        lassign $entry name type w l nf
        set total [expr {$total + $nf * [pitch $l] + 0.7}]
    }
    set cursor [expr {-$total / 2.0}]
    foreach entry $entries {
        lassign $entry name type w l nf gate contacts
        set span [expr {$nf * [pitch $l]}]
        mos $row $name $type $w $l $nf [expr {$cursor + $span / 2.0}] $gate $contacts
        set cursor [expr {$cursor + $span + 0.7}]
    }
    return $cursor
}

# Give the first free contact beside a centred device
proc beside {nf l} {
    return [expr {$nf * [pitch $l] / 2.0 + 0.7}]
}

# Alternate drain and source nets over the fingers
proc fingers {nf first second} {
    set nets {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend nets [expr {$i % 2 ? $second : $first}]
    }
    return $nets
}

# Draw the hold, output short and test mux rows
mos hold ons nmos 2 0.5 2 0 PH1 {OUTP OUTN OUTP}
mirrored hold [beside 2 0.5] [list \
    [list hn nmos 2 0.5 5 PH2 [fingers 5 OUTP|OUTN SIGP|SIGN]] \
    [list tcn nmos 1.5 0.5 2 ENCM [fingers 2 SIGP|SIGN VCM]] \
    [list tpn nmos 1.5 0.5 2 ENRP [fingers 2 SIGP|SIGN REFP|REFN]] \
    [list tnn nmos 1.5 0.5 2 ENRN [fingers 2 SIGP|SIGN REFN|REFP]]]

mos holdp ops pmos 2 0.3 4 0 PH1B {OUTP OUTN OUTP OUTN OUTP}
mirrored holdp [beside 4 0.3] [list \
    [list hp pmos 2 0.3 10 PH2B [fingers 10 OUTP|OUTN SIGP|SIGN]] \
    [list tcp pmos 2 0.3 3 ENCMB [fingers 3 SIGP|SIGN VCM]] \
    [list tpp pmos 2 0.3 3 ENRPB [fingers 3 SIGP|SIGN REFP|REFN]] \
    [list tnp pmos 2 0.3 3 ENRNB [fingers 3 SIGP|SIGN REFN|REFP]]]

# Set the isolated p-well margins
# From a well's active area outward: tie reach, hole margin, ring overlap of the deep n-well, and NWell
# beyond it. A substrate device keeps its own 1.0 um tie reach and 0.3 um from the tie to the NWell. The
# sums keep the nmosi, NBL and NW rules of the kit's deck with at least 0.06 um to spare.
set tiereach 0.65
set holemargin 0.45
set ringoverlap 0.85
set ringoutside 0.4
set divider 0.8
set isogap [expr {2 * ($tiereach + $holemargin) + $divider - 0.4}]
set subgap [expr {1.0 + 0.3 + $ringoutside + $ringoverlap + $holemargin + $tiereach - 0.4}]

# Draw the bottom-plate switches and the bootstrap devices of each channel
# MS, MN3, MN8 and MN7 reach the boosted gate, so they stand in isolated p-wells at the outer end of the
# row, one well for each bulk net. MS shares the well of MN3 and MN8 on X. Channel 0's row also holds
# the bottom-plate switches, and the other rows keep the same gap, so that the wells line up.
set channels {0 1 2 3}
set isolated [dict create]
foreach k $channels {
    set nets [dict create]
    foreach part {g p n1 x y} {
        dict set nets $part "b${k}p.$part|b${k}n.$part"
    }
    if {$k == 0} {
        set centre [list \
            [list mb nmos 2 0.15 2 PH1A [fingers 2 SUMP|SUMN VCMI]] \
            [list md nmos 2 0.15 1 PH1AB {SUMP|SUMN SUMP|SUMN}]]
    } else {
        set centre [list [expr {2 * [pitch 0.15] + 1.4 + [pitch 0.15]}]]
    }
    mirrored boot$k 0.35 [concat $centre [list \
        [list c${k}mn9 nmos 0.5 0.13 1 EN$k [list [dict get $nets p] [dict get $nets x]]] \
        [list c${k}mn1 nmos 2 0.13 1 EN${k}X [list [dict get $nets x] VSS]] \
        [list c${k}mn10 nmos 0.5 0.13 1 EN${k}B [list [dict get $nets n1] VSS]] \
        $subgap \
        [list c${k}ms nmos 2 0.13 4 [dict get $nets g] [fingers 4 SIGP|SIGN IN${k}P|IN${k}N]] \
        [list c${k}mn3 nmos 2 0.13 1 [dict get $nets g] [list [dict get $nets x] IN${k}P|IN${k}N]] \
        [list c${k}mn8 nmos 0.5 0.13 1 [dict get $nets g] [list [dict get $nets p] [dict get $nets x]]] \
        $isogap \
        [list c${k}mn7 nmos 2 0.13 2 VDD [list [dict get $nets g] [dict get $nets n1] [dict get $nets g]]]]]
    dict set isolated boot$k [list [dict get $nets x] [list c${k}ms c${k}mn3 c${k}mn8] \
        [dict get $nets n1] [list c${k}mn7]]

    # boost-well devices, one island on Y a side over the main switch
    mirrored bootp$k 10.0 [list \
        [list c${k}mp2 pmos 1 0.13 1 [dict get $nets g] [list [dict get $nets y] VDD]] \
        [list c${k}mp4 pmos 2 0.13 1 [dict get $nets p] [list [dict get $nets g] [dict get $nets y]]]]
}

# Draw the select inverters, decode gates and plate release
proc gate_n {name a b c yb y} {
    return [list \
        [list ${name}n1 nmos 1.5 0.13 1 $a [list $yb $name.n1]] \
        [list ${name}n2 nmos 1.5 0.13 1 $b [list $name.n1 $name.n2]] \
        [list ${name}n3 nmos 1.5 0.13 1 $c [list $name.n2 VSS]] \
        [list ${name}n4 nmos 1 0.13 1 $yb [list $y VSS]]]
}
proc gate_p {name a b c yb y} {
    return [list \
        [list ${name}p1 pmos 1 0.13 1 $a [list $yb VDD]] \
        [list ${name}p2 pmos 1 0.13 1 $b [list $yb VDD]] \
        [list ${name}p3 pmos 1 0.13 1 $c [list $yb VDD]] \
        [list ${name}p4 pmos 2 0.13 1 $yb [list $y VDD]]]
}

# Decode gates: name, inputs, outputs
set decodes {
    {dcm PH1 S1B SEL0 ENCMB ENCM}
    {drp PH1 SEL1 S0B ENRPB ENRP}
    {drn PH1 SEL1 SEL0 ENRNB ENRN}
}

set logic_n [list \
    {msn1 nmos 0.5 0.13 1 SEL1 {S1B VSS}} \
    {msn0 nmos 0.5 0.13 1 SEL0 {S0B VSS}} \
    {min1 nmos 0.5 0.13 1 SEL1 {INSEL VSS}} \
    {min0 nmos 0.5 0.13 1 SEL0 {INSEL VSS}} \
    {mcn1 nmos 0.5 0.13 1 CH1 {C1B VSS}} \
    {mcn0 nmos 0.5 0.13 1 CH0 {C0B VSS}}]
foreach decode $decodes {
    set logic_n [concat $logic_n [gate_n {*}$decode]]
}
inline logic $logic_n

set logic_p [list \
    {msp1 pmos 1 0.13 1 SEL1 {S1B VDD}} \
    {msp0 pmos 1 0.13 1 SEL0 {S0B VDD}} \
    {mip1 pmos 1 0.13 1 SEL1 {INSEL NI}} \
    {mip0 pmos 1 0.13 1 SEL0 {NI VDD}} \
    {mcp1 pmos 1 0.13 1 CH1 {C1B VDD}} \
    {mcp0 pmos 1 0.13 1 CH0 {C0B VDD}}]
foreach decode $decodes {
    set logic_p [concat $logic_p [gate_p {*}$decode]]
}
foreach k $channels {
    foreach which {p n} {
        lappend logic_p \
            [list b$k$which.mp11 pmos 0.5 0.13 1 EN${k}B [list b$k$which.n1 VDD]] \
            [list b$k$which.mp5 pmos 0.5 0.13 1 EN$k [list b$k$which.p VDD]]
    }
}
inline logicp $logic_p

# Draw the channel decode and plate release
# Each channel's NAND4 takes PH1 next to its output, then SEL = 00 and the two channel bits.
set chan_n {}
set chan_p {}
foreach k $channels bits {{C1B C0B} {C1B CH0} {CH1 C0B} {CH1 CH0}} {
    lassign $bits c d
    set name d$k
    lappend chan_n \
        [list ${name}n1 nmos 2 0.13 1 PH1 [list EN${k}B $name.n1]] \
        [list ${name}n2 nmos 2 0.13 1 INSEL [list $name.n1 $name.n2]] \
        [list ${name}n3 nmos 2 0.13 1 $c [list $name.n2 $name.n3]] \
        [list ${name}n4 nmos 2 0.13 1 $d [list $name.n3 VSS]] \
        [list ${name}n5 nmos 1 0.13 1 EN${k}B [list EN$k VSS]]
    lappend chan_p \
        [list ${name}p1 pmos 1 0.13 1 PH1 [list EN${k}B VDD]] \
        [list ${name}p2 pmos 1 0.13 1 INSEL [list EN${k}B VDD]] \
        [list ${name}p3 pmos 1 0.13 1 $c [list EN${k}B VDD]] \
        [list ${name}p4 pmos 1 0.13 1 $d [list EN${k}B VDD]] \
        [list ${name}p5 pmos 2 0.13 1 EN${k}B [list EN$k VDD]]

    # ENX falls some 0.3 ns after EN rises and rises with EN falling
    set name r$k
    lappend chan_n \
        [list ${name}n1 nmos 0.5 0.5 1 EN$k [list $name.end1 VSS]] \
        [list ${name}n2 nmos 0.5 0.5 1 $name.end1 [list $name.end2 VSS]] \
        [list ${name}n3 nmos 2 0.13 1 EN$k [list EN${k}X $name.n3]] \
        [list ${name}n4 nmos 2 0.13 1 $name.end2 [list $name.n3 VSS]]
    lappend chan_p \
        [list ${name}p1 pmos 1 0.5 1 EN$k [list $name.end1 VDD]] \
        [list ${name}p2 pmos 1 0.5 1 $name.end1 [list $name.end2 VDD]] \
        [list ${name}p3 pmos 2 0.13 1 EN$k [list EN${k}X VDD]] \
        [list ${name}p4 pmos 2 0.13 1 $name.end2 [list EN${k}X VDD]]
}
inline chan $chan_n
inline chanp $chan_p

# List the rows from the bottom, with their wells
set roworder {hold holdp}
set rowwell {hold sub holdp VDD}
foreach k $channels {
    lappend roworder boot$k bootp$k
    lappend rowwell boot$k sub bootp$k Y$k
}
lappend roworder chan chanp logic logicp
lappend rowwell chan sub chanp VDD logic sub logicp VDD

# Collect the nets of the bands above and below each row
proc addnet {band net} {
    global bands
    if {![dict exists $bands $band $net]} {
        dict set bands $band $net {}
    }
}

foreach device $devices {
    lassign $device row name type w l nf x gate contacts
    addnet $row.gate $gate
    foreach net $contacts {
        addnet $row.sd $net
    }
}

# Find the widest finger of a row
proc rowwidth {row} {
    global devices
    set top 0
    foreach device $devices {
        if {[lindex $device 0] eq $row && [lindex $device 3] > $top} {
            set top [lindex $device 3]
        }
    }
    return $top
}

# Find the left and right ends of a row, or of some of its devices
proc rowspan {row {only {}} {skip {}}} {
    global devices
    set low 1e9
    set high -1e9
    foreach device $devices {
        lassign $device r name type w l nf x
        if {$r ne $row} continue
        if {[llength $only] && $name ni $only} continue
        if {$name in $skip} continue
        set half [expr {$nf * [pitch $l] / 2.0 + 0.15}]
        set low [expr {min($low, $x - $half)}]
        set high [expr {max($high, $x + $half)}]
    }
    return [list $low $high]
}

# Reserve a track for each tap net in the band below its row
dict for {row well} $rowwell {
    if {$well eq "sub"} {
        addnet $row.sd VSS
    } elseif {$well eq "VDD"} {
        addnet $row.sd VDD
    } else {
        set k [string range $well 1 end]
        addnet $row.sd b${k}p.y
        addnet $row.sd b${k}n.y
    }
}

# Give every port a trunk to the lower edge, where the level above reaches it
# The summing-node trunks leave downwards through the mirrored hold rows, because upwards they would
# pass the select decode, whose nets lie on one side only.
set ports {VDD VSS IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N REFP REFN VCM VCMI SEL1 SEL0 CH1 CH0
    PH1 PH1B PH1A PH1AB PH2 PH2B SIGP SIGN SUMP SUMN OUTP OUTN}

# Number the bands from the bottom
set bandindex [dict create]
set i 0
foreach row $roworder {
    dict set bandindex $row.sd $i
    dict set bandindex $row.gate [expr {$i + 1}]
    incr i 2
}

# List each net's bands, a plate or a port counting as one more
set netbands [dict create]
dict for {band nets} $bands {
    foreach net [dict keys $nets] {
        dict lappend netbands $net [dict get $bandindex $band]
    }
}
foreach k $channels {
    set boot [dict get $bandindex boot$k.sd]
    set bootp [dict get $bandindex bootp$k.sd]
    foreach which {p n} {
        dict lappend netbands b$k$which.x [expr {$boot - 1}]
        dict lappend netbands b$k$which.y [expr {$bootp + 2}]
    }
}
foreach net $ports {
    dict lappend netbands $net -1000
}
proc trunked {nets} {
    global netbands
    set result {}
    foreach net $nets {
        if {[llength [dict get $netbands $net]] > 1} {
            lappend result $net
        }
    }
    return $result
}

# Place the trunk columns over the rows, shared nets in the middle
# The summing-node trunks stand on either side of VSS on the axis, between VDD and VCMI, so that
# every track crosses both or neither and no output or phase trunk runs beside them.
set shared {PH1 PH1B PH1A PH1AB PH2 PH2B VCM REFP REFN SEL1 SEL0 S1B S0B CH1 CH0
    C1B C0B INSEL ENCM ENCMB ENRP ENRPB ENRN ENRNB}
foreach k $channels {
    lappend shared EN$k EN${k}B EN${k}X r$k.end1 r$k.end2
}
set shared [trunked $shared]
set middle [expr {[llength $shared] / 2}]
set centrenets [concat [lrange $shared 0 [expr {$middle - 1}]] {VDD SUMP VSS SUMN VCMI} \
    [lrange $shared $middle end]]
if {[lsearch $centrenets VSS] * 2 != [llength $centrenets] - 1} {
    puts "Error: VSS is not the middle trunk"
}
set leftnets {SIGP OUTP}
set rightnets {SIGN OUTN}
foreach k $channels {
    lappend leftnets IN${k}P
    lappend rightnets IN${k}N
    foreach part {g p n1 x y} {
        lappend leftnets b${k}p.$part
        lappend rightnets b${k}n.$part
    }
}
set leftnets [trunked $leftnets]
set rightnets [trunked $rightnets]

set trunkx [dict create]
set half [expr {([llength $centrenets] - 1) * 0.3}]
set i 0
foreach net $centrenets {
    dict set trunkx $net [expr {$i * 0.6 - $half}]
    incr i
}

# Pack the side trunks into columns, mirrored
# Nets whose bands lie two apart share a column, so the channels' local nets stack over each other.
set columns {}
foreach net $leftnets right $rightnets {
    set indices [dict get $netbands $net]
    set low [tcl::mathfunc::min {*}$indices]
    set high [tcl::mathfunc::max {*}$indices]
    set placed -1
    for {set c 0} {$c < [llength $columns]} {incr c} {
        set free 1
        foreach span [lindex $columns $c] {
            lassign $span a b
            if {$low < $b + 2 && $a < $high + 2} {
                set free 0
                break
            }
        }
        if {$free} {
            set placed $c
            break
        }
    }
    if {$placed < 0} {
        lappend columns {}
        set placed [expr {[llength $columns] - 1}]
    }
    lset columns $placed [concat [lindex $columns $placed] [list [list $low $high]]]
    dict set trunkx $net [expr {-$half - ($placed + 1) * 0.6}]
    dict set trunkx $right [expr {$half + ($placed + 1) * 0.6}]
}
set sidecolumns [llength $columns]

# Find how far each net reaches along its band
# Tap nets reach across the whole band, an isolated well's net across its cut, the rest from its
# contacts to its trunk.
set plan [dict create]
proc plan_reach {band net low high} {
    global plan
    if {[dict exists $plan $band $net]} {
        lassign [dict get $plan $band $net] a b
        set low [expr {min($a, $low)}]
        set high [expr {max($b, $high)}]
    }
    dict set plan $band $net [list $low $high]
}
foreach device $devices {
    lassign $device row name type w l nf x gate contacts
    set p [pitch $l]
    for {set j 0} {$j < $nf} {incr j} {
        set px [expr {$x + ($j + 0.5 - $nf / 2.0) * $p}]
        plan_reach $row.gate $gate $px $px
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set px [expr {$x + ($i - $nf / 2.0) * $p}]
        plan_reach $row.sd [lindex $contacts $i] $px $px
    }
}
dict for {row well} $rowwell {
    if {$well eq "sub"} {
        plan_reach $row.sd VSS -1e9 1e9
    } elseif {$well eq "VDD"} {
        plan_reach $row.sd VDD -1e9 1e9
    } else {
        set k [string range $well 1 end]
        plan_reach $row.sd b${k}p.y -1e9 1e9
        plan_reach $row.sd b${k}n.y -1e9 1e9
    }
}
dict for {row holes} $isolated {
    plan_reach $row.gate VDD -1e9 1e9
    foreach {net names} $holes {
        foreach which {p n} {
            lassign [rowspan $row [lmap name $names {set name $name$which}]] low high
            plan_reach $row.sd [side $net $which] [expr {$low - $tiereach}] [expr {$high + $tiereach}]
        }
    }
}
dict for {band nets} $plan {
    dict for {net span} $nets {
        lassign $span low high
        if {[dict exists $trunkx $net]} {
            set x [dict get $trunkx $net]
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
        }
        if {$high - $low < 0.8} {
            set high [expr {$low + 0.8}]
        }
        if {$net in {SUMP SUMN}} {
            set high [expr {max(-$low, $high)}]
            set low [expr {-$high}]
        }
        dict set plan $band $net [list $low $high]
    }
}

# Share tracks between nets that do not overlap along a band
# Each net keeps 0.6 um of Metal3 clear at both ends, beyond the vias that end it.
set tracks [dict create]
dict for {band nets} $plan {
    set order [lsort -real -index 1 [lmap {net span} $nets {list $net [lindex $span 0] [lindex $span 1]}]]
    set ends {}
    foreach entry $order {
        lassign $entry net low high
        set placed -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {$low - 0.6 > [lindex $ends $t]} {
                set placed $t
                lset ends $t $high
                break
            }
        }
        if {$placed < 0} {
            set placed [llength $ends]
            lappend ends $high
        }
        dict set tracks $band $net $placed
    }
    dict set tracks $band count [llength $ends]
}

# Stack the rows and number the tracks
# A channel's rows take at least the height of its boost capacitor.
set track 0.5
set y 0
set rowy [dict create]
set channeltop 0
foreach row $roworder {
    set w [rowwidth $row]
    set count [dict get $tracks $row.sd count]
    if {[string match boot\[0-9\] $row]} {
        set y0 [expr {$y + 0.5 + ($count - 1) * $track + 0.9 + 0.695 + $w / 2.0}]
        set y [expr {$y + max(0, $channeltop - $y0)}]
    }
    dict for {net index} [dict get $tracks $row.sd] {
        if {$net ne "count"} {
            set ty($row.sd.$net) [expr {$y + 0.5 + $index * $track}]
        }
    }
    set top [expr {$y + 0.5 + ($count - 1) * $track}]
    set tapy [expr {$top + 0.9}]
    set y0 [expr {$tapy + 0.6 + 0.095 + $w / 2.0}]
    dict set rowy $row [list $y0 $tapy]
    if {[string match boot\[0-9\] $row]} {
        set channeltop [expr {$y0 + 20.0}]
    }
    set gatebase [expr {$y0 + $w / 2.0 + 1.2}]
    dict for {net index} [dict get $tracks $row.gate] {
        if {$net ne "count"} {
            set ty($row.gate.$net) [expr {$gatebase + $index * $track}]
        }
    }
    set y [expr {$gatebase + ([dict get $tracks $row.gate count] - 1) * $track + 1.0}]
}

# Find each channel's boost capacitor height and its plate tracks
set capy [dict create]
set platey [dict create]
foreach k $channels {
    set y [expr {([lindex [dict get $rowy boot$k] 0] + [lindex [dict get $rowy bootp$k] 0]) / 2.0}]
    dict set capy $k $y
    foreach which {p n} {
        dict set platey b$k$which.x [expr {$y - 5.0}]
        dict set platey b$k$which.y [expr {$y + 5.0}]
    }
}

# Give the gate via height over the device origin
# A device narrower than 1 um gets its gate via 0.45 um above the poly contact, because the
# generator's own via there comes within 0.12 um of the drain and source vias.
proc gatey {w} {
    set gy [expr {$w / 2.0 + 0.125}]
    return [expr {$w < 1 ? $gy + 0.45 : $gy}]
}

# Generate each device size once
proc generate {type w l nf} {
    global cells
    set key "$type $w $l $nf"
    if {![dict exists $cells $key]} {
        box 0 0 0 0
        magic::gencell sg13g2::sg13_lv_$type probe w $w l $l nf $nf topc 1 botc 0 \
            viagate [expr {$w < 1 ? 0 : 100}]
        set def [instance list celldef probe]
        select cell probe
        delete
        dict set cells $key $def
    }
    return [dict get $cells $key]
}

# Place every device by its origin
foreach device $devices {
    lassign $device row name type w l nf x gate contacts
    set y0 [lindex [dict get $rowy $row] 0]
    set def [generate $type $w $l $nf]
    box [g $x] [g $y0] [g $x] [g $y0]
    getcell $def child 0 0 parent [g $x] [g $y0]
    identify $name
    if {$w < 1} {
        set gy [expr {$y0 + $w / 2.0 + 0.125}]
        rect metal1 [expr {$x - 0.145}] $gy [expr {$x + 0.145}] [expr {$gy + 0.6}]
        rect via1 [expr {$x - 0.145}] [expr {$gy + 0.305}] [expr {$x + 0.145}] [expr {$gy + 0.595}]
    }
    # join the gate pads of a multi-finger device
    if {$nf > 1} {
        set p [pitch $l]
        set gy [expr {$y0 + $w / 2.0 + 0.125}]
        set gx [expr {($nf - 1) * $p / 2.0}]
        rect metal1 [expr {$x - $gx - 0.215}] [expr {$gy - 0.105}] [expr {$x + $gx + 0.215}] [expr {$gy + 0.105}]
    }
}

# Strap every pin to its track
set extent [dict create]
proc reach {band net x} {
    global extent
    if {[dict exists $extent $band.$net]} {
        lassign [dict get $extent $band.$net] low high
        dict set extent $band.$net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set extent $band.$net [list $x $x]
    }
}

# A short drop runs on past its track, to keep the Metal2 area rule.
proc drop {x from to} {
    set beyond [expr {$to + ($to > $from ? 1 : -1) * max(0, 0.75 - abs($to - $from))}]
    rect metal2 [expr {$x - 0.1}] [expr {min($from, $beyond)}] [expr {$x + 0.1}] [expr {max($from, $beyond)}]
    rect via2 [expr {$x - 0.145}] [expr {$to - 0.145}] [expr {$x + 0.145}] [expr {$to + 0.145}]
}

foreach device $devices {
    lassign $device row name type w l nf x gate contacts
    set y0 [lindex [dict get $rowy $row] 0]
    set p [pitch $l]
    for {set j 0} {$j < $nf} {incr j} {
        set px [expr {$x + ($j + 0.5 - $nf / 2.0) * $p}]
        drop $px [expr {$y0 + [gatey $w]}] $ty($row.gate.$gate)
        reach $row.gate $gate $px
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set px [expr {$x + ($i - $nf / 2.0) * $p}]
        set net [lindex $contacts $i]
        drop $px [expr {$y0 - 0.095}] $ty($row.sd.$net)
        reach $row.sd $net $px
    }
}

# Draw the wells and their taps
# A tap strip is strapped to its net's track at both ends.
proc tie {y x1 x2 band net diffusion contact} {
    global ty
    rect $diffusion $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y - 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.15}]
    foreach x [list [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]] {
        rect via1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
        drop $x $y $ty($band.$net)
        reach $band $net $x
    }
}

proc tapstrip {row x1 x2 net diffusion contact} {
    global rowy
    tie [lindex [dict get $rowy $row] 1] $x1 $x2 $row.sd $net $diffusion $contact
}

proc well {row x1 x2 net} {
    global rowy
    lassign [dict get $rowy $row] y0 tapy
    set w [rowwidth $row]
    rect nwell $x1 [expr {$tapy - 0.6}] $x2 [expr {$y0 + $w / 2.0 + 0.6}]
    tapstrip $row [expr {$x1 + 0.4}] [expr {$x2 - 0.4}] $net nsd nsc
}

foreach row {holdp chanp logicp} {
    lassign [rowspan $row] low high
    well $row [expr {$low - 1.2}] [expr {$high + 1.2}] VDD
}
foreach k $channels {
    lassign [rowspan bootp$k] low high
    well bootp$k [expr {$low - 1.2}] -8.6 b${k}p.y
    well bootp$k 8.6 [expr {$high + 1.2}] b${k}n.y
}

# Draw the isolated p-wells of one side
# Each well is a hole in an NWell ring over deep n-well, with its own p-tap strip below the devices. The
# ring is tied to VDD by an n-tap along its top, kept inside the deep n-well because Magic grows nBuLay
# over every n-tap that touches it.
proc isowells {row which holes} {
    global rowy tiereach holemargin ringoverlap ringoutside
    lassign [dict get $rowy $row] y0 tapy
    set bottom [expr {$tapy - 0.2 - $holemargin}]
    set top [expr {$y0 + [rowwidth $row] / 2.0 + 0.5}]
    set cuts {}
    foreach {net names} $holes {
        set members {}
        foreach name $names {
            lappend members $name$which
        }
        lassign [rowspan $row $members] low high
        lappend cuts [list [side $net $which] [expr {$low - $tiereach}] [expr {$high + $tiereach}]]
    }
    set left [expr {min([lindex $cuts 0 1], [lindex $cuts end 1]) - $holemargin}]
    set right [expr {max([lindex $cuts 0 2], [lindex $cuts end 2]) + $holemargin}]

    set inner $ringoverlap
    set outer [expr {$ringoverlap + $ringoutside}]
    rect dnwell [expr {$left - $inner}] [expr {$bottom - $inner}] [expr {$right + $inner}] [expr {$top + $inner}]
    rect nwell [expr {$left - $outer}] [expr {$bottom - $outer}] [expr {$right + $outer}] [expr {$top + $outer}]
    foreach cut $cuts {
        lassign $cut net x1 x2
        box [g [expr {$x1 - $holemargin}]] [g $bottom] [g [expr {$x2 + $holemargin}]] [g $top]
        erase nwell
        paint pwell
    }

    # tie each well to its own net and the ring to VDD
    foreach cut $cuts {
        lassign $cut net x1 x2
        tapstrip $row $x1 $x2 $net psd psc
    }
    set ringy [expr {$top + 0.5}]
    tie $ringy [expr {$left - $inner + 0.1}] [expr {$right + $inner - 0.1}] $row.gate VDD nsd nsc
}
dict for {row holes} $isolated {
    foreach which {p n} {
        isowells $row $which $holes
    }
}

# Tie the substrate under every NMOS row
proc substrate_ties {} {
    global isolated
    set skip {}
    dict for {row holes} $isolated {
        foreach {net names} $holes {
            foreach name $names {
                lappend skip ${name}p ${name}n
            }
        }
    }
    foreach row [concat hold [dict keys $isolated] chan logic] {
        lassign [rowspan $row {} $skip] low high
        tapstrip $row [expr {$low - 1.0}] [expr {$high + 1.0}] VSS psd psc
    }
}
substrate_ties

# Give a trunk to a net in more than one band and to each plate net
set trunky [dict create]
dict for {key span} $extent {
    set band [join [lrange [split $key .] 0 1] .]
    set net [join [lrange [split $key .] 2 end] .]
    dict lappend trunky $net $ty($band.$net)
}
foreach k $channels {
    foreach net [list b${k}p.x b${k}p.y b${k}n.x b${k}n.y] {
        dict lappend trunky $net none
    }
}

foreach net $ports {
    if {[llength [dict get $trunky $net]] < 2} {
        dict lappend trunky $net none
    }
}

# Paint the tracks and their trunk vias
dict for {key span} $extent {
    set band [join [lrange [split $key .] 0 1] .]
    set net [join [lrange [split $key .] 2 end] .]
    lassign $span low high
    set y $ty($band.$net)
    if {[llength [dict get $trunky $net]] > 1} {
        set x [dict get $trunkx $net]
        set low [expr {min($low, $x)}]
        set high [expr {max($high, $x)}]
        rect via3 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    }
    if {$high - $low < 0.8} {
        set high [expr {$low + 0.8}]
    }

    # Span the summing-node tracks symmetrically, so that both cross the same centre trunks
    if {$net in {SUMP SUMN}} {
        set high [expr {max(-$low, $high)}]
        set low [expr {-$high}]
    }
    rect metal3 [expr {$low - 0.145}] [expr {$y - 0.145}] [expr {$high + 0.145}] [expr {$y + 0.145}]
}

# Place the boost capacitors beside their switches
box 0 0 0 0
magic::gencell sg13g2::cap_cmim probe w 17 l 17
set capdef [instance list celldef probe]
select cell probe
delete
set edge [expr {$half + $sidecolumns * 0.6}]
foreach k $channels {
    foreach row [list boot$k bootp$k] {
        lassign [rowspan $row] low high
        set edge [expr {max($edge, -$low, $high)}]
    }
}
set capx [expr {$edge + 1.3 + 3.0 + 9.1}]
foreach k $channels {
    set cy [dict get $capy $k]
    foreach which {p n} sign {-1 1} {
        set cx [expr {$sign * $capx}]
        box [g $cx] [g $cy] [g $cx] [g $cy]
        getcell $capdef child 0 0 parent [g $cx] [g $cy]
        identify b$k$which.cb
        set inner [expr {$cx - $sign * 9.1}]

        # join the bottom plate to its trunk
        set xt [dict get $trunkx b$k$which.x]
        set yx [dict get $platey b$k$which.x]
        rect metal5 [expr {min($inner, $xt)}] [expr {$yx - 0.3}] [expr {max($inner, $xt)}] [expr {$yx + 0.3}]
        rect via4 [expr {$xt - 0.145}] [expr {$yx - 0.145}] [expr {$xt + 0.145}] [expr {$yx + 0.145}]

        # bring the top plate down through its own pad
        set xt [dict get $trunkx b$k$which.y]
        set yy [dict get $platey b$k$which.y]
        set pad [expr {$inner - $sign * 0.8}]
        set far [expr {$pad - $sign * 1.0}]
        set edge6 [expr {$far - $sign * 0.45}]
        rect via5 [expr {min($pad, $far)}] [expr {$yy - 0.5}] [expr {max($pad, $far)}] [expr {$yy + 0.5}]
        rect metal6 [expr {min($edge6, $cx)}] [expr {$yy - 0.95}] [expr {max($edge6, $cx)}] [expr {$yy + 0.95}]
        rect metal5 [expr {min($far, $xt)}] [expr {$yy - 0.3}] [expr {max($far, $xt)}] [expr {$yy + 0.3}]
        rect via4 [expr {$xt - 0.145}] [expr {$yy - 0.145}] [expr {$xt + 0.145}] [expr {$yy + 0.145}]
    }
}

# Find the lower edge before the port trunks leave it
select top cell
lassign [box values] - bottom
select clear
set bottom [expr {$bottom - 1.0}]

# Paint the trunks, each port's on to the lower edge
set ends [dict create]
dict for {net ys} $trunky {
    if {[llength $ys] < 2} continue
    set ys [lsearch -all -inline -not $ys none]
    if {[dict exists $platey $net]} {
        lappend ys [dict get $platey $net]
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.145}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
    set x [dict get $trunkx $net]
    if {$net in $ports} {
        set low $bottom
        dict set ends $net [list $x [expr {$bottom + 0.2}]]
    }
    rect metal4 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
}

# Label the ports in the schematic's order at their trunk ends
set index 1
foreach net $ports {
    lassign [dict get $ends $net] x y
    box [g [expr {$x - 0.1}]] [g [expr {$y - 0.2}]] [g [expr {$x + 0.1}]] [g [expr {$y + 0.2}]]
    label $net n metal4
    port make $index
    incr index
}

# Save the cell, its devices and the GDS
select clear
box 0 0 0 0
writeall force
gds write halsh_switches
quit -noprompt
