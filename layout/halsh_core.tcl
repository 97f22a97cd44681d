# halsh_core floorplan

load halsh_core -silent
catch {cellname delete (UNNAMED)}

# Place the switches, the capacitor array and the OTA in a row, SIG and SUM facing their neighbours.
# The 10 um channels between them are kept for the routes, which are not drawn yet.
set channel 10.0
set x 0.0
foreach cell {halsh_switches halsh_caps halsh_ota} {
    box values ${x}um 0um ${x}um 0um
    getcell $cell child ll
    puts "placed $cell [box values] um"
    set x [expr {[lindex [box values] 2] + $channel}]
}

# Report the outline
select top cell
set outline [box values]
puts "outline [lindex $outline 0] [lindex $outline 1] [lindex $outline 2] [lindex $outline 3] um"

# Save the floorplan alone, leaving the drawn cells as their own scripts wrote them
select clear
save halsh_core
gds write halsh_core
quit -noprompt
