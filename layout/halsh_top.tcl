# halsh top layout

units microns
drc off
load halsh_top -silent
catch {cellname delete (UNNAMED)}

# Load the painting procedures
source [file join [file dirname [info script]] paint.tcl]

# Paint a wire of a given width between two points on one axis
proc wire {layer x1 y1 x2 y2 width} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } else {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    }
}

# Stack vias from one metal to another, with a pad on every metal between them
set via_half {0 0.145 0.145 0.145 0.145 0.31 0.95}
set pad_half {0 0.3 0.3 0.3 0.3 0.6 1.3 1.0}
proc stack {x y from to} {
    global via_half pad_half
    for {set m $from} {$m < $to} {incr m} {
        set h [lindex $via_half $m]
        rect via$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set m [expr {$from + 1}]} {$m < $to} {incr m} {
        set h [lindex $pad_half $m]
        rect metal$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Read a drawn cell's port labels from its .mag, in um about its origin, the last of each name
proc ports_of {cell} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set scale 0.01
    if {[regexp {magscale (\d+) (\d+)} $text - num den]} {
        set scale [expr {0.01 * $num / $den}]
    }
    set result [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set kind [lindex $fields 0]
        if {$kind ne "rlabel" && $kind ne "flabel"} continue
        set at 2
        if {![string is double [lindex $fields 2]]} {set at 3}
        lassign [lrange $fields $at [expr {$at + 3}]] x1 y1 x2 y2
        set name [lindex $fields end]
        dict set result $name [list [lindex $fields 1] \
            [expr {($x1 + $x2) * $scale / 2.0}] [expr {($y1 + $y2) * $scale / 2.0}]]
    }
    return $result
}

# Place a cell with its origin at a point, flipped left to right with h, and keep its ports
proc place {cell instance x y {orient 0}} {
    global pins outline
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [g $x] [g $y]
    identify $instance
    dict set outline $instance [box values]
    set sign [expr {$orient eq "h" ? -1.0 : 1.0}]
    dict for {net at} [ports_of $cell] {
        lassign $at layer px py
        dict set pins $instance.$net [list $layer [expr {$x + $sign * $px}] [expr {$y + $py}]]
    }
    puts "placed $instance at [dict get $outline $instance]"
}
# Find a cell's outline about its origin
proc outline_of {cell} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    set result [box values]
    delete
    return $result
}

proc pin {key} {
    global pins
    return [dict get $pins $key]
}

# Ring and channel sizes in um
set ring_vss {0.5 2.5}
set ring_vdd {2.5 4.5}
set vss_ring [expr {([lindex $ring_vss 0] + [lindex $ring_vss 1]) / 2.0}]
set vdd_ring [expr {([lindex $ring_vdd 0] + [lindex $ring_vdd 1]) / 2.0}]
set inner 5.5
set pitch 0.6
set track 0.3
set power_track 0.6
set pins [dict create]
set outline [dict create]

# Place the lower line: the bias, the clock generator over its left end and the trim DAC beside it
# The bias's supply ports at its right end serve, so the clock generator may cover those at its left end.
lassign [outline_of halsh_bias] bx0 by0 bx1 by1
lassign [outline_of halsh_clkgen] cx0 cy0 cx1 cy1
lassign [outline_of halsh_trimdac] tx0 ty0 tx1 ty1
set x_bias [expr {$inner + 10.0 - $bx0}]
place halsh_bias xbias $x_bias [expr {$inner - $by0}]
set bias_top [expr {$inner + $by1 - $by0}]
place halsh_clkgen xclkgen [expr {$inner - $cx0}] [expr {$bias_top + 0.5 - $cy0}]
set bias_right [expr {$x_bias + $bx1}]
place halsh_trimdac xtrimdac [expr {$bias_right + 5.0 - $tx0}] [expr {$inner - $ty0}]
set line_top [expr {max($bias_top + 0.5 + $cy1 - $cy0, $inner + $ty1 - $ty0)}]

# List the channel's tracks from the top down
# The left-edge pins come in port order from the top, and the right-edge pins from the bottom.
# CH1 and CH0 stand above the bias's tracks, because the switches' trunks for them pass over its VBP port.
set order {SIGP SIGN VCM OUTN OUTP IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N CH1 CH0 REFP REFN VCMI VBP VBPC
    VBNC VBN VBT FOLDP FOLDN PH1 PH1B PH1A PH1AB PH2 PH2B SEL1 SEL0}
set channel [expr {0.9 + [llength $order] * $pitch + 1.7 + 0.6}]
set row_y [expr {$line_top + $channel}]
set track_y [dict create]
set y [expr {$row_y - 0.9}]
foreach net $order {
    dict set track_y $net $y
    set y [expr {$y - $pitch}]
}
dict set track_y VDD [expr {$y - 0.4}]
dict set track_y VSS [expr {$y - 1.4}]

# Place the row: switches, capacitor array and OTA, bottoms on the channel
# The switches and the OTA are flipped, so that each summing node's route encloses or stays clear of
# the other's and the two never cross.
lassign [outline_of halsh_switches] sx0 sy0 sx1 sy1
set x_switches [expr {$inner + $sx1}]
place halsh_switches xswitches $x_switches [expr {$row_y - $sy0}] h
set switches_top [expr {$row_y + $sy1 - $sy0}]
set x_caps [expr {$x_switches - $sx0 + 3.0 + 61.3}]
place halsh_caps xcaps $x_caps [expr {$row_y + 63.3}]
set x_ota [expr {$x_caps + 89.2 + 1.5 + 31.9}]
place halsh_ota xota $x_ota [expr {$row_y + 128.63}] h
set right [expr {max($x_ota + 31.9, [lindex [dict get $outline xtrimdac] 2])}]
set width [expr {$right + $inner}]

# Collect each net's drops to its track, as x and the far end's y
set drops [dict create]
proc drop {net x y} {
    global drops
    dict lappend drops $net [list $x $y]
}

# Take the switches' and OTA's port trunks straight down
foreach net {VDD VSS IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N REFP REFN VCM VCMI SEL1 SEL0 CH1 CH0 PH1 PH1B PH1A PH1AB PH2 PH2B
        SIGP SIGN OUTP OUTN} {
    lassign [pin xswitches.$net] - x
    drop $net $x [expr {$row_y + 0.4}]
}
foreach net {VDD VSS OUTP OUTN FOLDP FOLDN VBP VBPC VBNC VBN VCM PH1 PH1B PH2 PH2B} {
    lassign [pin xota.$net] - x
    drop $net $x [expr {$row_y + 0.4}]
}

# Take the array's SIG collectors down through Metal4
foreach net {SIGP SIGN} {
    lassign [pin xcaps.$net] - x
    stack $x [expr {$row_y + 0.5}] 3 4
    drop $net $x [expr {$row_y + 0.5}]
}

# Bring the array's outputs down its right column in TopMetal2 to a stack below it
foreach net {OUTP OUTN} {
    lassign [pin xcaps.$net] - x y
    set ys [expr {$row_y - 1.8}]
    wire metal7 $x $y $x $ys 2.0
    stack $x $ys 4 7
    drop $net $x $ys
}

# Take the bias ports straight up
foreach net {VDD VSS VBP VBPC VBNC VBN VBT VCM VCMI} {
    lassign [pin xbias.$net] - x y
    drop $net $x $y
}

# Bring the clock generator's phases off its right edge on stubs to drops clear of the switches' drops
lassign [dict get $outline xclkgen] - - clkgen_right -
set x [expr {$clkgen_right + 0.5}]
dict for {key at} $pins {
    if {[string match xswitches.* $key]} {
        set x [expr {max($x, [lindex $at 1] + 0.65)}]
    }
}
foreach net {PH1 PH1B PH1A PH1AB PH2 PH2B} {
    lassign [pin xclkgen.$net] - px py
    wire metal3 [expr {$px - 0.1}] $py $x $py 0.2
    stack $x $py 3 4
    drop $net $x $py
    set x [expr {$x + $pitch}]
}

# Bring the trim DAC's folding outputs off its left edge and VBT off its right edge
set x [expr {[lindex [dict get $outline xtrimdac] 0] - 0.5}]
foreach net {FOLDP FOLDN} {
    lassign [pin xtrimdac.$net] - px py
    wire metal3 [expr {$px + 0.1}] $py $x $py $track
    stack $x $py 3 4
    drop $net $x $py
    set x [expr {$x - $pitch}]
}
lassign [pin xtrimdac.VBT] - px py
set x [expr {[lindex [dict get $outline xtrimdac] 2] + 0.5}]
wire metal3 [expr {$px - 0.1}] $py $x $py $track
stack $x $py 3 4
drop VBT $x $py

# Run SEL1 and SEL0 down to the lower edge beside the clock generator
set sel_x {SEL1 6.3 SEL0 6.9 CH1 7.5 CH0 8.1}
dict for {net x} $sel_x {
    drop $net $x 0.1
}

# Check that no two drops of different nets come within a spacing of each other
set all {}
dict for {net list} $drops {
    set ty [dict get $track_y $net]
    foreach d $list {
        lassign $d x y
        lappend all [list $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
    }
}
foreach a $all {
    foreach b $all {
        lassign $a na xa la ha
        lassign $b nb xb lb hb
        if {$na eq $nb || abs($xa - $xb) >= 0.46} continue
        if {$la < $hb && $lb < $ha} {
            puts "Error: drops of $na and $nb clash at x = $xa"
        }
    }
}

# Paint the drops and the tracks
dict for {net list} $drops {
    set ty [dict get $track_y $net]
    set xs {}
    foreach d $list {
        lassign $d x y
        wire metal4 $x $y $x $ty 0.2
        stack $x $ty 3 4
        lappend xs $x
    }
    dict set span $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# Extend the edge pins' tracks and the supplies to the edges and rings
foreach net {IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N REFP REFN} {
    dict set span $net [list [expr {$track / 2.0}] [lindex [dict get $span $net] 1]]
}
foreach net {OUTP OUTN VCM} {
    dict set span $net [list [lindex [dict get $span $net] 0] [expr {$width - $track / 2.0}]]
}
dict set span VDD [list $vdd_ring [expr {$width - $vdd_ring}]]
dict set span VSS [list $vss_ring [expr {$width - $vss_ring}]]
dict for {net xs} $span {
    lassign $xs x1 x2
    set width_t [expr {$net in {VDD VSS} ? $power_track : $track}]
    wire metal3 $x1 [dict get $track_y $net] $x2 [dict get $track_y $net] $width_t
}
foreach x [list $vdd_ring [expr {$width - $vdd_ring}]] {
    stack $x [dict get $track_y VDD] 3 5
}
foreach x [list $vss_ring [expr {$width - $vss_ring}]] {
    stack $x [dict get $track_y VSS] 3 6
}

# Route the summing nodes from the switches to the array's lower ports, SUMP inside SUMN
# The two trunks leave the switches 1.2 um apart, so their stacks stand at different heights, far
# enough apart for the TopMetal1 spacing between their pads.
set sum_y [dict create SUMP [expr {$row_y - 3.5}] SUMN [expr {$row_y - 8.0}]]
set hole [expr {1.3 + 1.64}]
foreach net {SUMP SUMN} {
    set y [dict get $sum_y $net]
    lassign [pin xswitches.$net] - x1
    lassign [pin xcaps.$net] - x2
    wire metal4 $x1 [expr {$row_y + 0.4}] $x1 $y 0.2
    stack $x1 $y 4 7
    wire metal7 $x1 $y $x2 $y 2.0
    wire metal7 $x2 [expr {$row_y + 0.5}] $x2 $y 2.0
    dict set sum_x $net $x1
}

# Shield them from the channel below with VSS in TopMetal1, joined to the array's mesh
# The plane covers the whole channel under the routes, because a TopMetal2 edge still reaches the
# phase tracks several micrometres beside a narrower plane. It keeps the TopMetal1 spacing from the
# pads of the two stacks.
set low [expr {$line_top + 1.0}]
set right [expr {[lindex [pin xcaps.SUMN] 1] + 1.5}]
set near [expr {max([dict get $sum_x SUMP], [dict get $sum_x SUMN]) + $hole}]
set below [expr {min([dict get $sum_y SUMP], [dict get $sum_y SUMN]) - $hole}]
rect metal6 $near $low $right $row_y
rect metal6 [expr {min([dict get $sum_x SUMP], [dict get $sum_x SUMN]) - $hole}] $low $near $below

# Lift the OTA's summing-node inputs to TopMetal2
foreach net {INN INP} {
    lassign [pin xota.$net] - x
    set top [lindex [dict get $outline xota] 3]
    wire metal4 $x [expr {$top - 0.3}] $x [expr {$top + 1.0}] 0.2
    stack $x [expr {$top + 1.0}] 4 7
    dict set lift $net [list $x [expr {$top + 1.0}]]
}

# Route the summing nodes from the array's upper ports to the OTA, SUMN inside SUMP
# SUMP reaches INN and SUMN reaches INP, which closes the hold loop negative.
set caps_top [lindex [dict get $outline xcaps] 3]
set ota_top [lindex [dict get $outline xota] 3]
set shield_low [expr {$ota_top + 1.0 + $hole}]
set upper_y [dict create SUMN [expr {$shield_low + 1.0}] SUMP [expr {$shield_low + 5.0}]]
foreach net {SUMN SUMP} input {INP INN} {
    set y [dict get $upper_y $net]
    lassign [pin xcaps.$net] - x1
    lassign [dict get $lift $input] x2 y2
    wire metal7 $x1 [expr {$caps_top - 0.5}] $x1 $y 2.0
    wire metal7 $x1 $y $x2 $y 2.0
    wire metal7 $x2 $y2 $x2 $y 2.0
}
set sump_y [dict get $upper_y SUMP]

# Draw the supply rings, VSS in TopMetal1 outside VDD in Metal5
# The switches stand taller than the OTA, but they use neither Metal5 nor TopMetal1 above their boost
# capacitors, so the upper rings and the plane may cover their top.
set height [expr {max($sump_y + 1.2, $switches_top + 1.0)}]
lassign $ring_vss a b
rect metal6 $a $a [expr {$width - $a}] $b
rect metal6 $a $a $b [expr {$height - $a}]
rect metal6 [expr {$width - $b}] $a [expr {$width - $a}] [expr {$height - $a}]
lassign $ring_vdd a b
rect metal5 $a $a [expr {$width - $a}] $b
rect metal5 $a $a $b [expr {$height - $a}]
rect metal5 [expr {$width - $b}] $a [expr {$width - $a}] [expr {$height - $a}]
rect metal5 $a [expr {$height - $b}] [expr {$width - $a}] [expr {$height - $a}]

# Shield the upper summing-node tracks with VSS in TopMetal1, and close the ring at the top
# The plane stops 1.2 um above SUMP's track, because a wider one needs the slits of rule Slt.c.
set a [lindex $ring_vss 0]
rect metal6 $a $shield_low [expr {$width - $a}] [expr {$sump_y + 1.2 - $a}]
rect metal6 $a [expr {$height - [lindex $ring_vss 1]}] [expr {$width - $a}] [expr {$height - $a}]

# Tie the array's shield mesh up to the plane
foreach offset {-20 0 20 60} {
    set x [expr {$x_caps + $offset}]
    rect metal6 [expr {$x - 1.3}] [expr {$caps_top - 0.5}] [expr {$x + 1.3}] [expr {$shield_low + 0.5}]
}

# Tie the clock generator's rails to the left rings
lassign [pin xclkgen.VDD] - x y
wire metal1 [expr {$x + 0.2}] $y $vdd_ring $y 0.4
stack $vdd_ring $y 1 5
lassign [pin xclkgen.VSS] - x y
wire metal1 [expr {$x + 0.2}] $y $vss_ring $y 0.4
stack $vss_ring $y 1 6

# Tie the trim DAC's supply bus and tap strip to the right and lower rings
lassign [pin xtrimdac.VDD] - x y
wire metal2 $x $y [expr {$width - $vdd_ring}] $y 0.4
stack [expr {$width - $vdd_ring}] $y 2 5
lassign [pin xtrimdac.VSS] - x y
wire metal1 $x $y $x $vss_ring 0.4
stack $x $vss_ring 1 6

# Bring CLK in from the left edge and TRIM down to the lower edge
lassign [pin xclkgen.CLK] - x y
wire metal3 0.1 $y [expr {$x + 0.5}] $y 0.2
foreach net {TRIM4 TRIM3 TRIM2 TRIM1 TRIM0} {
    lassign [pin xtrimdac.$net] - x y
    wire metal2 $x 0.15 $x $y 0.3
}

# Give each port the direction and use that the LEF carries
# The signal inputs and outputs are analog, the select, channel and trim pins logic levels.
proc port_kind {name} {
    switch -glob -- $name {
        VDD {return {inout power}}
        VSS {return {inout ground}}
        CLK {return {input clock}}
        IN* - REF* {return {input analog}}
        OUT* - VCM {return {output analog}}
        SEL* - CH* - TRIM* {return {input signal}}
    }
    error "port $name has no direction"
}

# Label the ports in the schematic's order at the edges
proc port_label {name index layer x1 y1 x2 y2} {
    box [g $x1] [g $y1] [g $x2] [g $y2]
    label $name c $layer
    port make $index
    lassign [port_kind $name] direction use
    port class $direction
    port use $use
}
set index 1
port_label VDD $index metal5 {*}[lrange $ring_vdd 0 0] [expr {$height - 20.0}] [lindex $ring_vdd 1] [expr {$height - 19.0}]
incr index
port_label VSS $index metal6 [lindex $ring_vss 0] [expr {$height - 20.0}] [lindex $ring_vss 1] [expr {$height - 19.0}]
incr index
foreach net {IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N REFP REFN} {
    set y [dict get $track_y $net]
    port_label $net $index metal3 0.0 [expr {$y - 0.15}] 0.4 [expr {$y + 0.15}]
    incr index
}
lassign [pin xclkgen.CLK] - x y
port_label CLK $index metal3 0.0 [expr {$y - 0.1}] 0.4 [expr {$y + 0.1}]
incr index
dict for {net x} $sel_x {
    port_label $net $index metal4 [expr {$x - 0.1}] 0.0 [expr {$x + 0.1}] 0.4
    incr index
}
foreach net {TRIM4 TRIM3 TRIM2 TRIM1 TRIM0} {
    lassign [pin xtrimdac.$net] - x y
    port_label $net $index metal2 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] 0.4
    incr index
}
foreach net {OUTP OUTN VCM} {
    set y [dict get $track_y $net]
    port_label $net $index metal3 [expr {$width - 0.4}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    incr index
}

# Label the inner nets that the benches probe
foreach net {PH1 PH1A PH2} {
    set y [dict get $track_y $net]
    set x [lindex [dict get $span $net] 0]
    box [g $x] [g [expr {$y - 0.15}]] [g [expr {$x + 0.3}]] [g [expr {$y + 0.15}]]
    label $net c metal3
}

# Save the cell
select top cell
puts "halsh_top outline [box values]"
select clear
save halsh_top
gds write halsh_top
lef write halsh_top -hide
quit -noprompt
