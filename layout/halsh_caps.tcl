# halsh_caps layout

load halsh_caps -silent
catch {cellname delete (UNNAMED)}

# Unit centres on a 20 um grid, with the centre channel 4 um wider for its two tracks. Every
# shape is drawn point-symmetric about the origin with P and N exchanged, so that both sides
# extract the same parasitics.
set xs {-50 -30 -10 10 30 50}
set ys {52 32 12 -12 -32 -52}
set pattern {{A B B A} {B A A B} {A B B A} {B A A B}}
set xring 60.0
set yring 62.0
set xedge 61.3
set yedge 63.3
set xo 75.7
set yo 15.65

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc span {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

proc place {def name x y {angle 0}} {
    box values 0 0 0 0
    getcell $def $angle child 0 0 parent ${x}um ${y}um
    identify $name
}

proc pin {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# Generate the two capacitor sizes
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim unit_proto w 14.5 l 14.5
select cell unit_proto
set unit_def [instance list celldef]
delete
magic::gencell sg13g2::cap_cmim out_proto w 25.8 l 25.8
select cell out_proto
set out_def [instance list celldef]
delete

# Place the sampling units
for {set row 1} {$row <= 4} {incr row} {
    for {set column 1} {$column <= 4} {incr column} {
        set side [lindex $pattern [expr {$row - 1}] [expr {$column - 1}]]
        place $unit_def X$side$row$column [lindex $xs $column] [lindex $ys $row]
    }
}

# Place the dummy ring
set dummies {}
for {set column 0} {$column <= 5} {incr column} {lappend dummies [list 0 $column 0 1]}
for {set row 1} {$row <= 4} {incr row} {lappend dummies [list $row 5 1 0]}
for {set column 5} {$column >= 0} {incr column -1} {lappend dummies [list 5 $column 0 -1]}
for {set row 4} {$row >= 1} {incr row -1} {lappend dummies [list $row 0 -1 0]}
set count 0
foreach dummy $dummies {
    lassign $dummy row column
    incr count
    place $unit_def [format XD%02d $count] [lindex $xs $column] [lindex $ys $row]
}

# Place the output capacitor halves
place $out_def XCO1 $xo $yo
place $out_def XCO2 $xo [expr {-$yo}] 180

# Paint the TopMetal1 shield mesh
foreach y [list $yring 42 22 -22 -42 -$yring] {
    rect m6 -$xedge [expr {$y - 1.3}] $xedge [expr {$y + 1.3}]
}
rect m6 -$xedge -3.3 $xedge 3.3
foreach x [list -$xring -40 -20 0 20 40 $xring] {
    rect m6 [expr {$x - 1.3}] -$yedge [expr {$x + 1.3}] $yedge
}

# Tie each dummy's plates to the ring outside it
foreach dummy $dummies {
    lassign $dummy row column dx dy
    set x [lindex $xs $column]
    set y [lindex $ys $row]
    set wide_x [expr {1.0 - abs($dx)}]
    set wide_y [expr {1.0 - abs($dy)}]
    span m7 [expr {$x + $dx * 5.05 - $wide_x}] [expr {$y + $dy * 5.05 - $wide_y}] \
        [expr {$x + $dx * 10.95 + $wide_x}] [expr {$y + $dy * 10.95 + $wide_y}]
    span m5 [expr {$x + $dx * 7.5 - $wide_x}] [expr {$y + $dy * 7.5 - $wide_y}] \
        [expr {$x + $dx * 10.8 + $wide_x}] [expr {$y + $dy * 10.8 + $wide_y}]
    square via6 [expr {$x + $dx * 6.05}] [expr {$y + $dy * 6.05}] 0.95
    square via6 [expr {$x + $dx * 10}] [expr {$y + $dy * 10}] 0.95
    square via5 [expr {$x + $dx * 10}] [expr {$y + $dy * 10}] 0.31
}

# Run the summing-node collectors, SUMP left and SUMN right
rect m7 -41 -$yedge -39 $yedge
rect m7 39 -$yedge 41 $yedge

# Run the summing-node tracks along the channels
foreach track {{-41 31 22} {-41 31 -2} {-41 11 -42} {-31 41 -22} {-31 41 2} {-11 41 42}} {
    lassign $track x1 x2 y
    rect m7 $x1 [expr {$y - 1}] $x2 [expr {$y + 1}]
}

# Drop each sampling unit's top plate onto a track
foreach stub {
    {1 4 22} {2 2 22} {2 3 22} {3 4 -2} {4 2 -42} {4 3 -42}
    {3 2 -22} {3 3 -22} {4 1 -22} {2 1 2} {1 2 42} {1 3 42}
} {
    lassign $stub row column track
    set x [lindex $xs $column]
    set y [lindex $ys $row]
    set toward [expr {$track > $y ? 1 : -1}]
    span m7 [expr {$x - 1}] $track [expr {$x + 1}] [expr {$y + $toward * 5.05}]
    square via6 $x [expr {$y + $toward * 6.05}] 0.95
}

# Join the edge units straight to their collector
foreach stub {{1 1 -40} {3 1 -40} {2 4 40} {4 4 40}} {
    lassign $stub row column collector
    set x [lindex $xs $column]
    set y [lindex $ys $row]
    set toward [expr {$collector > $x ? 1 : -1}]
    span m7 $collector [expr {$y - 1}] [expr {$x + $toward * 5.05}] [expr {$y + 1}]
    square via6 [expr {$x + $toward * 6.05}] $y 0.95
}

# Run the signal-node tracks in Metal4 under each row
for {set row 1} {$row <= 4} {incr row} {
    set y [lindex $ys $row]
    rect m4 -41.5 [expr {$y + 2}] 31.5 [expr {$y + 4}]
    rect m4 -31.5 [expr {$y - 4}] 41.5 [expr {$y - 2}]
    square via3 -40 [expr {$y + 3}] 0.8
    square via3 40 [expr {$y - 3}] 0.8
    for {set column 1} {$column <= 4} {incr column} {
        set side [lindex $pattern [expr {$row - 1}] [expr {$column - 1}]]
        set offset [expr {$side eq "A" ? 3 : -3}]
        square via4 [lindex $xs $column] [expr {$y + $offset}] 0.8
    }
}

# Run the signal-node collectors in Metal3
rect m3 -41 -$yedge -39 $yedge
rect m3 39 -$yedge 41 $yedge

# Cross-couple the output capacitor plates
foreach sign {1 -1} {
    span m5 [expr {$xo + $sign * 5.0}] [expr {-$sign * 2.65}] [expr {$xo + $sign * 8.0}] [expr {$sign * 1.0}]
    span m6 [expr {$xo + $sign * 5.0}] -1.3 [expr {$xo + $sign * 10.0}] 1.3
    set x [expr {$xo + $sign * 8.8}]
    span m7 [expr {$x - 1}] [expr {-$sign * 1.0}] [expr {$x + 1}] [expr {$sign * 4.95}]
    square via5 [expr {$xo + $sign * 6.5}] [expr {-$sign * 0.5}] 0.31
    square via6 $x 0 0.95
    square via6 $x [expr {$sign * 3.95}] 0.95
}

# Tie the shield to the substrate
rect ptap -6.5 -62.6 -3.5 -61.4
rect ptapc -6.2 -62.3 -3.8 -61.7
rect m1 -6.5 -62.6 -1.5 -61.4
rect m2 -3.0 -62.6 0.5 -61.4
rect m3 -1.0 -62.6 2.5 -61.4
rect m4 1.0 -62.6 4.5 -61.4
rect m5 3.0 -62.8 6.5 -61.2
square via1 -2.4 -62.0 0.4
square via2 -0.4 -62.0 0.4
square via3 1.6 -62.0 0.4
square via4 3.6 -62.0 0.4
square via5 5.5 -62.0 0.31

# Label the ports
pin SIGP 1 m3 -41 -$yedge -39 [expr {1.0 - $yedge}]
pin SUMP 2 m7 -41 [expr {$yedge - 1.0}] -39 $yedge
pin SIGN 3 m3 39 -$yedge 41 [expr {1.0 - $yedge}]
pin SUMN 4 m7 39 [expr {$yedge - 1.0}] 41 $yedge
pin OUTP 5 m7 [expr {$xo + 7.8}] 0 [expr {$xo + 9.8}] 1.0
pin OUTN 6 m7 [expr {$xo - 9.8}] -1.0 [expr {$xo - 7.8}] 0
pin VSS 7 m6 -$xedge [expr {$yring - 1.3}] [expr {1.0 - $xedge}] [expr {$yring + 1.3}]

# Save the cell and its generated subcells
select clear
writeall force
gds write halsh_caps
quit -noprompt
