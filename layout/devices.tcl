# sizes and output folder from the environment, defaults for a run from the top
set sizes [expr {[info exists ::env(SIZES)] ? $::env(SIZES) : "build/sizes.tcl"}]
set out [expr {[info exists ::env(DEVICES)] ? $::env(DEVICES) : "build/layout"}]

# gate contacts, vias and guard rings are drawn by the cell's own wiring
set plain {guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0}

proc draw_device {role out plain} {
    set device sky130_fd_pr__$::size($role,model)
    set wanted [dict create w $::size($role,w) l $::size($role,l) nf 1 m 1]
    set parameters [dict merge [sky130::${device}_defaults] $plain $wanted]
    set parameters [sky130::${device}_check $parameters]

    # the check may round or clamp a size, which must not pass unnoticed
    foreach key {w l} {
        if {abs([dict get $parameters $key] - [dict get $wanted $key]) > 1e-6} {
            error "$role $key [dict get $wanted $key] became [dict get $parameters $key]"
        }
    }

    load $role -silent
    box values 0 0 0 0
    sky130::${device}_draw $parameters
    select top cell
    gds write [file join $out $role.gds]
    puts "wrote $role: $device w=[dict get $parameters w] l=[dict get $parameters l]"
}

# magic exits 0 after an uncaught error in a batch script
if {[catch {
    source $sizes
    file mkdir $out
    foreach role {pull_down access pull_up} {
        draw_device $role $out $plain
    }
} problem]} {
    puts stderr "devices.tcl: $problem"
    exit 1
}
exit 0
