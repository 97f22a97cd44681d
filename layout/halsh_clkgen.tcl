# halsh clock generator layout

units microns
drc off
load halsh_clkgen -silent
box 0 0 0 0

# Load the painting procedures
source [file join [file dirname [info script]] paint.tcl]

# Paint a via centred on a point
proc via {layer x y} {
    rect $layer [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# Alternate drain and source nets over the fingers
proc fingers {nf first second} {
    set nets {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend nets [expr {$i % 2 ? $second : $first}]
    }
    return $nets
}

# Add gates as columns of one NMOS over one PMOS
# A column is its name, length, fingers, NMOS and PMOS finger widths, gate net, and the NMOS and
# PMOS contact nets from left to right.
set columns {}
proc inverter {name out in nf wn wp} {
    global columns
    lappend columns [list $name 0.13 $nf [expr {$wn / double($nf)}] [expr {$wp / double($nf)}] $in \
        [fingers $nf $out VSS] [fingers $nf $out VDD]]
}
proc delay {name out in} {
    global columns
    lappend columns [list $name 0.8 1 0.5 1 $in [list $out VSS] [list $out VDD]]
}
proc nand {name out a b} {
    global columns
    lappend columns [list ${name}a 0.13 1 1 1 $a [list $out $name.n1] [list $out VDD]]
    lappend columns [list ${name}b 0.13 1 1 1 $b [list $name.n1 VSS] [list VDD $out]]
}

# List the gates from left to right
# The hold chain runs leftward from the NAND pair and the track chain rightward, so that no delay node
# crosses another chain. PH2 and PH2B run back over the whole row to the right edge.
inverter xbp2 PH2 B4 5 5 10
inverter xbp2b PH2B B3 5 5 10
inverter xib4 B4 B3 2 1.5 3
inverter xib3 B3 B2 2 1.5 3
delay xdb2 B2 B1
delay xdb1 B1 B0
nand xnb B0 CLKB PH1B
inverter xicb CLKB CLK 1 1 2
inverter xick CLKI CLKB 1 1 2
nand xna A0 CLKI PH2B
delay xda1 A1 A0
inverter xia1 AT A1 1 0.5 1
inverter xia2 PH1A AT 1 1 2
inverter xiab PH1AB PH1A 1 0.5 1
delay xda2 A2 A1
delay xda3 A3 A2
delay xda4 A4 A3
inverter xia5 A5 A4 1 1 2
inverter xia6 A6 A5 1 1 2
inverter xbp1b PH1B A5 3 3 6
inverter xbp1 PH1 A6 3 3 6

# Set the heights of the rows
# NMOS tops and PMOS bottoms are aligned on the channel, so the gate pads form two straight lines. The
# widest device of each row stands 0.4 um from its tie.
set widestn [tcl::mathfunc::max {*}[lmap column $columns {lindex $column 3}]]
set widestp [tcl::mathfunc::max {*}[lmap column $columns {lindex $column 4}]]
set nmostop [expr {0.9 + $widestn}]
set ngate [expr {$nmostop + 0.22}]
set firsttrack [expr {$ngate + 0.6}]
set pitch 0.5

# Generate each device size once
# Each def is renamed at once, because Magic gave the 1/0.13 and the 5-finger 2/0.13 PMOS the same
# name, and the second replaced the first.
set cells [dict create]
proc generate {type w l nf} {
    global cells
    set key [format "%s %.3f %.3f %d" $type $w $l $nf]
    if {![dict exists $cells $key]} {
        box 0 0 0 0
        magic::gencell sg13g2::sg13_lv_$type probe w $w l $l nf $nf \
            topc [expr {$type eq "nmos"}] botc [expr {$type eq "pmos"}] viagate 0
        set def halsh_clkgen_$type[dict size $cells]
        cellname rename [instance list celldef probe] $def
        select cell probe
        delete
        dict set cells $key $def
    }
    return [dict get $cells $key]
}

# Place the columns and collect their pins
# The gate pads of a column are joined by a Metal1 bar to a via in the gap on its left, 0.5 um from the
# nearest contact, so that the gate and drain straps can both cross the channel.
puts "placing [llength $columns] columns"
set pins [dict create]
set placed {}
set x 1.2
foreach column $columns {
    lassign $column name l nf wn wp gate ncontacts pcontacts
    set p [expr {$l + 0.38}]
    set centre [expr {$x + $nf * $p / 2.0}]
    set xg [expr {$x - 0.5}]
    lappend placed [list $name $centre $l $nf $wn $wp]
    dict lappend pins $gate [list $xg n] [list $xg p]
    for {set i 0} {$i <= $nf} {incr i} {
        dict lappend pins [lindex $ncontacts $i] [list [expr {$x + $i * $p}] n $wn]
        dict lappend pins [lindex $pcontacts $i] [list [expr {$x + $i * $p}] p $wp]
    }
    set x [expr {$x + $nf * $p + 1.0}]
}
set right [expr {$x - 0.3}]

# Give each channel net a track, sharing a track where spans are 0.6 um apart
# The phase ports run on to the right edge and CLK to the left edge.
set spans {}
dict for {net list} $pins {
    if {$net in {VDD VSS}} continue
    if {[string match *.n1 $net]} continue
    set xs [lmap pin $list {lindex $pin 0}]
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {[string match PH* $net]} {
        set high $right
    } elseif {$net eq "CLK"} {
        set low 0
    }
    lappend spans [list $net $low $high]
}
set ends {}
foreach span [lsort -real -index 1 $spans] {
    lassign $span net low high
    set track 0
    while {$track < [llength $ends] && [lindex $ends $track] + 0.6 > $low} {
        incr track
    }
    lset ends $track $high
    set ty($net) [expr {$firsttrack + $track * $pitch}]
    set extent($net) [list $low $high]
}
set pgate [expr {$firsttrack + ([llength $ends] - 1) * $pitch + 0.6}]
set pmosbottom [expr {$pgate + 0.22}]
puts "routing [llength $spans] nets on [llength $ends] tracks"

# Place the devices
foreach entry $placed {
    lassign $entry name centre l nf wn wp
    set p [expr {$l + 0.38}]
    foreach type {nmos pmos} w [list $wn $wp] {
        if {$type eq "nmos"} {
            set y0 [expr {$nmostop - $w / 2.0 + 0.095}]
            set yg $ngate
        } else {
            set y0 [expr {$pmosbottom + $w / 2.0 - 0.095}]
            set yg $pgate
        }
        box [g $centre] [g $y0] [g $centre] [g $y0]
        getcell [generate $type $w $l $nf] child 0 0 parent [g $centre] [g $y0]
        identify $name$type

        # bar the gate pads to their via
        set xg [expr {$centre - $nf * $p / 2.0 - 0.5}]
        set last [expr {$centre + ($nf - 1) * $p / 2.0}]
        rect metal1 $xg [expr {$yg - 0.08}] $last [expr {$yg + 0.08}]
        via via1 $xg $yg
    }
}

# Give the height of a pin
proc piny {pin} {
    global nmostop pmosbottom ngate pgate
    lassign $pin x row w
    if {$w eq ""} {
        return [expr {$row eq "n" ? $ngate : $pgate}]
    }
    return [expr {$row eq "n" ? $nmostop - $w / 2.0 : $pmosbottom + $w / 2.0}]
}

# Draw the rails with their ties
# The substrate tie runs under the VSS rail and the n-tap under the VDD rail, the length of the cell.
set vddy [expr {$pmosbottom + $widestp + 0.6}]
set top [expr {$vddy + 0.5}]
proc tie {y diffusion contact} {
    global right
    rect $diffusion 0.4 [expr {$y - 0.2}] [expr {$right - 0.4}] [expr {$y + 0.2}]
    rect $contact 0.5 [expr {$y - 0.1}] [expr {$right - 0.5}] [expr {$y + 0.1}]
    rect metal1 0 [expr {$y - 0.3}] $right [expr {$y + 0.3}]
}
tie 0.3 psd psc
tie $vddy nsd nsc
rect nwell 0 [expr {$pmosbottom - 0.5}] $right $top

# Strap every pin
# Sources run on Metal1 to their rail, the NAND stack node on Metal2 along the NMOS row, and every
# other pin on Metal2 into the channel, to a via on its net's Metal3 track. A source's own Metal2 is
# lengthened to 0.8 um, because the generator leaves less than the 0.144 um2 of M2.d on a narrow one.
dict for {net list} $pins {
    foreach pin $list {
        set x [lindex $pin 0]
        set y [piny $pin]
        if {$net in {VSS VDD}} {
            rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$net eq "VSS" ? 0.3 : $vddy}]
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
        } elseif {[string match *.n1 $net]} {
            set y [expr {$nmostop - 0.25}]
            rect metal2 [lindex $list 0 0] [expr {$y - 0.1}] $x [expr {$y + 0.1}]
        } else {
            rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty($net)
            via via2 $x $ty($net)
        }
    }
    if {[info exists ty($net)]} {
        lassign $extent($net) low high
        rect metal3 $low [expr {$ty($net) - 0.1}] $high [expr {$ty($net) + 0.1}]
    }
}

# Label the ports in the schematic's order
# VDD and VSS sit on their rails, CLK at the left edge and the phases at the right edge.
set ty(VDD) $vddy
set ty(VSS) 0.3
set index 1
foreach net {VDD VSS CLK PH1 PH1B PH1A PH1AB PH2 PH2B} {
    set layer [expr {$net in {VDD VSS} ? "metal1" : "metal3"}]
    set x [expr {[string match PH* $net] ? $right - 0.4 : 0}]
    box [g $x] [g [expr {$ty($net) - 0.1}]] [g [expr {$x + 0.4}]] [g [expr {$ty($net) + 0.1}]]
    label $net c $layer
    select area label
    port make $index
    select clear
    incr index
}

# Report the outline
puts "halsh_clkgen outline 0 0 [g $right] [g $top] um, [g [expr {$right * $top}]] um2"

# Save the cell, its devices and the GDS
select clear
box 0 0 0 0
writeall force
gds write halsh_clkgen
quit -noprompt
