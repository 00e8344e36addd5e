# cell, layout, schematic and output from the environment, defaults for the wake buffer from the top
set cell [expr {[info exists ::env(CELL)] ? $::env(CELL) : "wake_buffer"}]
set gds [expr {[info exists ::env(GDS)] ? $::env(GDS) : "build/gds/$cell.gds"}]
set netlist [expr {[info exists ::env(NETLIST)] ? $::env(NETLIST) : "build/netlist/$cell.spice"}]
set lef [expr {[info exists ::env(LEF)] ? $::env(LEF) : "build/lef/$cell.lef"}]

# vgnd is declared a signal, so that no supply hookup at the level above ties the virtual ground to vss
set uses {vdd power vss ground}
set classes {I input O output B inout}

# the schematic's ports in order, with the directions of its PININFO line
proc read_ports {netlist cell} {
    set file [open $netlist]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set ports {}
    set directions [dict create]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
        } elseif {$ports ne {} && [string equal -nocase [lindex $words 0] *.pininfo]} {
            foreach entry [lrange $words 1 end] {
                regexp {^(.*):(\w)$} $entry -> name direction
                if {[regexp {^(.*)\[(\d+):(\d+)\]$} $name -> bus first last]} {
                    set step [expr {$first <= $last ? 1 : -1}]
                    for {set bit $first} {$bit != $last + $step} {incr bit $step} {
                        dict set directions "$bus\[$bit\]" $direction
                    }
                } else {
                    dict set directions $name $direction
                }
            }
            break
        } elseif {$ports ne {}} {
            break
        }
    }
    if {$ports eq {}} {
        error "$netlist has no .subckt $cell"
    }
    return [list $ports $directions]
}

proc write_lef {gds cell netlist lef} {
    lassign [read_ports $netlist $cell] ports directions
    if {![file exists $gds]} {
        error "missing $gds"
    }

    gds read $gds
    if {[lsearch -exact [cellname list top] $cell] < 0} {
        error "$gds has no top cell $cell"
    }
    load $cell

    # labels of the top cell only; a subcell's come with its instance name
    select top cell
    select area labels
    set labels {}
    foreach label [lindex [what -list] 1] {
        lassign $label text layer instance
        if {$instance eq {}} {
            lappend labels $text
        }
    }
    select clear
    foreach port $ports {
        if {$port ni $labels} {
            error "$cell has no label $port in its top cell"
        }
    }
    foreach text [lsort -unique $labels] {
        if {$text ni $ports} {
            error "$cell has a label $text that is no port of the schematic"
        }
    }

    # magic reports a failed findlabel or port make but carries on, so every port is read back
    set index 0
    foreach port $ports {
        incr index
        findlabel $port
        port make $index
        if {[port $port index -quiet] != $index} {
            error "$cell: the label $port did not become port $index"
        }
        set direction [expr {[dict exists $directions $port] ? [dict get $directions $port] : "B"}]
        port $port class [dict get $::classes $direction]
        port $port use [expr {[dict exists $::uses $port] ? [dict get $::uses $port] : "signal"}]
    }

    # pins on their top metal, with the layers under them as obstructions
    file mkdir [file dirname $lef]
    lef write $lef -toplayer
    if {![file exists $lef] || [file size $lef] == 0} {
        error "magic wrote no $lef"
    }
    puts "wrote $lef: $cell with [llength $ports] pins"
}

# magic exits 0 after an uncaught error in a batch script
if {[catch {write_lef $gds $cell $netlist $lef} problem]} {
    puts stderr "lef.tcl: $problem"
    catch {file delete $lef}
    exit 1
}
exit 0
