# halsh trim DAC layout

units microns
drc off
load halsh_trimdac -silent
box 0 0 0 0

# Load the painting procedures
source [file join [file dirname [info script]] paint.tcl]

# Paint a via centred on a point
proc via {layer x y} {
    rect $layer [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# Generate one device size
proc generate {type args} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type probe {*}$args
    set def [instance list celldef probe]
    select cell probe
    delete
    return $def
}

# Place a device by its origin
proc place {def name x y} {
    box [g $x] [g $y] [g $x] [g $y]
    getcell $def child 0 0 parent [g $x] [g $y]
    identify $name
}

# Set the unit array
# Each entry is the bit of the group that owns the place, or D for a dummy, top row first. Every
# group is point-symmetric about the LSB unit in the centre, so no group's centroid moves.
set plan {
    {3 2 4}
    {4 4 3}
    {4 4 D}
    {1 4 4}
    {4 3 2}
    {3 0 3}
    {2 3 4}
    {4 4 1}
    {D 4 4}
    {3 4 4}
    {4 2 3}
}
set columnpitch 11.0
set rowpitch 2.4
set sidex 17.5
set rows [llength $plan]
set half [expr {($rows - 1) / 2}]

# List the units of every group with their places in pitches
set places [dict create]
for {set i 0} {$i < $rows} {incr i} {
    for {set j 0} {$j < 3} {incr j} {
        set bit [lindex $plan $i $j]
        dict lappend places $bit [list [expr {$j - 1}] [expr {$half - $i}]]
    }
}
foreach bit {0 1 2 3 4} {
    if {[llength [dict get $places $bit]] != 1 << $bit} {
        error "group $bit has [llength [dict get $places $bit]] units"
    }
}

# Print each group's centroid and second moments
puts "trim DAC array: 3 x $rows places at $columnpitch x $rowpitch um, [llength [dict get $places D]] dummies"
foreach bit {0 1 2 3 4} {
    set cx 0.0
    set cy 0.0
    set xx 0.0
    set yy 0.0
    set xy 0.0
    set count [llength [dict get $places $bit]]
    foreach place [dict get $places $bit] {
        lassign $place c r
        set x [expr {$c * $columnpitch}]
        set y [expr {$r * $rowpitch}]
        set cx [expr {$cx + $c / double($count)}]
        set cy [expr {$cy + $r / double($count)}]
        set xx [expr {$xx + $x * $x / $count}]
        set yy [expr {$yy + $y * $y / $count}]
        set xy [expr {$xy + $x * $y / $count}]
    }
    puts [format "group %2d (bit %d): centroid %+.3f, %+.3f pitches; second moments x2 %.1f, y2 %.1f, xy %+.1f um2" \
        $count $bit $cx $cy $xx $yy $xy]
}

# Check the carry at the MSB under quadratic gradients
# Each gradient moves the array's corner unit by 10 % against the centre unit. A group's error e is its
# mean shift less the mean shift of all 31 units, which only scales the step. The carry error from
# code 15 to 16 is abs(16 e4 - sum of 2^k ek) in units.
set cornerx $columnpitch
set cornery [expr {$half * $rowpitch}]
proc gradient {form x y} {
    global cornerx cornery
    switch $form {
        x2 {return [expr {$x * $x / ($cornerx * $cornerx)}]}
        y2 {return [expr {$y * $y / ($cornery * $cornery)}]}
        xy {return [expr {$x * $y / ($cornerx * $cornery)}]}
        bowl {return [expr {($x * $x + $y * $y) / ($cornerx * $cornerx + $cornery * $cornery)}]}
    }
}
set worst 0.0
foreach form {x2 y2 xy bowl} {
    set shift [dict create]
    set total 0.0
    foreach bit {0 1 2 3 4} {
        set sum 0.0
        foreach place [dict get $places $bit] {
            lassign $place c r
            set sum [expr {$sum + 0.10 * [gradient $form [expr {$c * $columnpitch}] [expr {$r * $rowpitch}]]}]
        }
        dict set shift $bit [expr {$sum / (1 << $bit)}]
        set total [expr {$total + $sum}]
    }
    set mean [expr {$total / 31.0}]
    set carry [expr {16 * ([dict get $shift 4] - $mean)}]
    foreach bit {0 1 2 3} {
        set carry [expr {$carry - (1 << $bit) * ([dict get $shift $bit] - $mean)}]
    }
    set carry [expr {abs($carry)}]
    set worst [expr {max($worst, $carry)}]
    puts [format "carry error at the MSB, %s gradient of 10 %% at the corner: %.3f unit" $form $carry]
}
if {$worst >= 0.4} {
    puts "Error: carry error $worst unit is 0.4 unit or more"
}

# Generate the devices
# The unit's gate pad carries no via, so that the column buses can cross it on Metal2.
puts "generating devices"
set unitdef [generate pmos w 1 l 10 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set sidedef [generate pmos w 1 l 1 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set switchdef [generate pmos w 2 l 0.5 nf 2 topc 0 botc 1 viagate 0]
set invpdef [generate pmos w 0.6 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viagate 0]
set invndef [generate nmos w 0.3 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viagate 0]

# Give a net's bus offset from its column centre
proc busoffset {net} {
    if {$net eq "VBT"} {
        return -4.4
    }
    return [expr {-3.8 + 0.6 * $net}]
}

# Draw one array place
# A unit's drain is jogged on Metal1 to its group's bus and its gate is dropped onto the VBT bus. A dummy
# is tied wholly to VDD, its gate up to the tap strip above and both contacts down to the one below,
# so that LVS drops it.
proc unit {def name x y length bit} {
    place $def $name $x $y
    set outer [expr {$length / 2.0 + 0.32}]
    set inner [expr {$length / 2.0 + 0.06}]
    rect metal1 [expr {$x + $inner}] [expr {$y - 1.1}] [expr {$x + $outer}] [expr {$y - 0.4}]
    if {$bit eq "D"} {
        rect metal1 [expr {$x - $outer}] [expr {$y - 1.1}] [expr {$x - $inner}] [expr {$y - 0.4}]
        rect metal1 [expr {$x - 0.2}] [expr {$y + 0.6}] [expr {$x + 0.2}] [expr {$y + 1.3}]
        return
    }
    set bus [expr {$x + [busoffset $bit]}]
    rect metal1 [expr {$x - $outer}] [expr {$y - 0.265}] [expr {$bus + 0.145}] [expr {$y + 0.025}]
    via via1 $bus [expr {$y - 0.12}]
    via via1 [expr {$x + [busoffset VBT]}] [expr {$y + 0.625}]
}

# Draw the units with a dummy row above and below
# The side columns hold short dummies (1/1), because their only task is the units' near surroundings.
puts "drawing the unit array"
set top [dict create]
for {set r [expr {$half + 1}]} {$r >= -$half - 1} {incr r -1} {
    set y [expr {$r * $rowpitch}]
    foreach c {-1 0 1} {
        set x [expr {$c * $columnpitch}]
        set i [expr {$half - $r}]
        set bit [expr {abs($r) > $half ? "D" : [lindex $plan $i [expr {$c + 1}]]}]
        set name [expr {$bit eq "D" ? "XD${c}_$r" : "XU${bit}_${c}_$r"}]
        unit $unitdef $name $x $y 10 $bit
        if {$bit ne "D"} {
            foreach net [list VBT $bit] {
                if {![dict exists $top $c.$net]} {
                    dict set top $c.$net $y
                }
            }
        }
    }
    unit $sidedef XDL_$r [expr {-$sidex}] $y 1 D
    unit $sidedef XDR_$r $sidex $y 1 D
}

# Tie the well with a tap strip under every row and one over the top row
proc tap {y x1 x2 diffusion contact} {
    rect $diffusion $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y - 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.15}]
}
set tapx [expr {$sidex + 1.14}]
set taptop [expr {($half + 2) * $rowpitch - 1.15}]
set tapbottom [expr {-($half + 1) * $rowpitch - 1.15}]
for {set r [expr {-$half - 1}]} {$r <= $half + 2} {incr r} {
    set y [expr {$r * $rowpitch - 1.15}]
    tap $y [expr {-$tapx}] $tapx nsd nsc
    foreach x [list [expr {-$sidex}] $sidex] {
        via via1 $x $y
    }
}

# Join the tap strips with a VDD bus at each side
foreach x [list [expr {-$sidex}] $sidex] {
    rect metal2 [expr {$x - 0.3}] [expr {$tapbottom - 0.145}] [expr {$x + 0.3}] [expr {$taptop + 0.145}]
}

# Number the tracks under the array
set tracks {VBT 0 1 2 3 4 FOLDP FOLDN}
set tracky [dict create]
set i 0
foreach net $tracks {
    dict set tracky $net [expr {$tapbottom - 0.8 - 0.6 * $i}]
    incr i
}
set reach [dict create]
proc reach {net x} {
    global reach
    dict lappend reach $net $x
}

# Drop the column buses onto their tracks
dict for {key y} $top {
    lassign [split $key .] c net
    set x [expr {$c * $columnpitch + [busoffset $net]}]
    set end [expr {$net eq "VBT" ? $y + 0.77 : $y + 0.025}]
    set low [dict get $tracky $net]
    rect metal2 [expr {$x - 0.15}] [expr {$low - 0.145}] [expr {$x + 0.15}] $end
    via via2 $x $low
    reach $net $x
}

# Draw the steering slices
# A slice is the switch pair (FOLDP, group node, FOLDN, with gates TRIMB and TRIM) and the inverter for
# TRIMB beside it. Slices sit where their stubs miss the column buses.
puts "drawing the steering slices"
set switchy [expr {[dict get $tracky FOLDN] - 1.7}]
set inverterny [expr {$switchy - 2.3}]
set bottom [expr {$switchy - 3.7}]
set slicex {4 -11.0 3 -6.0 2 0.0 1 5.0 0 11.0}
dict for {bit xs} $slicex {
    place $switchdef XSW$bit $xs $switchy
    set xi [expr {$xs + 2.2}]
    place $invpdef XIP$bit $xi $switchy
    place $invndef XIN$bit $xi $inverterny

    # raise the switch contacts to their tracks
    foreach dx {-0.88 0 0.88} net [list FOLDP $bit FOLDN] {
        set x [expr {$xs + $dx}]
        set y [dict get $tracky $net]
        rect metal2 [expr {$x - 0.1}] [expr {$switchy + 0.9}] [expr {$x + 0.1}] $y
        via via2 $x $y
        reach $net $x
    }

    # tie the inverter sources to the rails
    rect metal1 [expr {$xi + 0.125}] [expr {$switchy + 0.2}] [expr {$xi + 0.385}] [expr {$tapbottom + 0.1}]
    rect metal1 [expr {$xi + 0.105}] [expr {$bottom + 0.55}] [expr {$xi + 0.405}] [expr {$inverterny - 0.1}]

    # join the inverter gates and drains
    # The NMOS drain contact is lengthened downwards to reach the minimum Metal1 area.
    rect metal1 [expr {$xi - 0.405}] [expr {$inverterny - 0.42}] [expr {$xi - 0.105}] [expr {$inverterny}]
    rect metal1 [expr {$xi - 0.13}] [expr {$inverterny + 0.275}] [expr {$xi + 0.13}] [expr {$switchy - 0.425}]
    rect metal2 [expr {$xi - 0.355}] [expr {$inverterny - 0.1}] [expr {$xi - 0.155}] [expr {$switchy + 0.2}]

    # take TRIM to the switch and down to the pin
    rect metal1 [expr {$xs + 0.21}] [expr {$switchy - 1.205}] [expr {$xi + 0.945}] [expr {$switchy - 1.045}]
    via via1 [expr {$xi + 0.8}] [expr {$switchy - 1.125}]
    rect metal2 [expr {$xi + 0.655}] $bottom [expr {$xi + 0.945}] [expr {$switchy - 1.125}]
    dict set pins TRIM$bit [list metal2 [expr {$xi + 0.655}] $bottom [expr {$xi + 0.945}] [expr {$bottom + 0.29}]]

    # take TRIMB to the switch
    rect metal1 [expr {$xs - 0.59}] [expr {$switchy - 1.85}] [expr {$xs - 0.29}] [expr {$switchy - 1.1}]
    via via1 [expr {$xs - 0.44}] [expr {$switchy - 1.7}]
    rect metal2 [expr {$xs - 0.585}] [expr {$switchy - 1.845}] [expr {$xi - 0.155}] [expr {$switchy - 1.555}]
}

# Tie the substrate under the inverters
set edge [expr {$tapx + 0.5}]
tap [expr {$bottom + 0.6}] [expr {-$tapx}] $tapx psd psc

# Cover the array and the switch row with one well
rect nwell [expr {-$edge + 0.2}] [expr {$switchy - 1.35}] [expr {$edge - 0.2}] [expr {$taptop + 0.6}]

# Paint the tracks, FOLDP and FOLDN to the left edge and VBT to the right
dict for {net xs} $reach {
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {$net in {FOLDP FOLDN}} {
        set low [expr {-$edge}]
    } elseif {$net eq "VBT"} {
        set high $edge
    }
    set y [dict get $tracky $net]
    rect metal3 [expr {$low - 0.145}] [expr {$y - 0.15}] [expr {$high + 0.145}] [expr {$y + 0.15}]
}
foreach net {FOLDP FOLDN} {
    set y [dict get $tracky $net]
    dict set pins $net [list metal3 [expr {-$edge - 0.145}] [expr {$y - 0.15}] [expr {-$edge + 0.3}] [expr {$y + 0.15}]]
}
set y [dict get $tracky VBT]
dict set pins VBT [list metal3 [expr {$edge - 0.3}] [expr {$y - 0.15}] [expr {$edge + 0.145}] [expr {$y + 0.15}]]
dict set pins VDD [list metal2 [expr {$sidex - 0.3}] [expr {$taptop - 0.145}] [expr {$sidex + 0.3}] [expr {$taptop + 0.145}]]
set y [expr {$bottom + 0.6}]
dict set pins VSS [list metal1 [expr {$tapx - 0.6}] [expr {$y - 0.15}] [expr {$tapx - 0.05}] [expr {$y + 0.15}]]

# Label the ports in the schematic's order
set index 1
foreach net {VDD VSS VBT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FOLDP FOLDN} {
    lassign [dict get $pins $net] layer x1 y1 x2 y2
    box [g $x1] [g $y1] [g $x2] [g $y2]
    label $net c $layer
    port make $index
    incr index
}

# Save the cell and the GDS
select top cell
puts "halsh_trimdac bounding box [box values]"
select clear
box 0 0 0 0
writeall force
gds write halsh_trimdac
quit -noprompt
