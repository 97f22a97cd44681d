# halsh xschem settings

# project symbols after xschem's own devices
append XSCHEM_LIBRARY_PATH :[file normalize [file join [file dirname [info script]] .. .. symbols]]
