# sizes and output folder from the environment, defaults for a run from the top
set sizes [expr {[info exists ::env(SIZES)] ? $::env(SIZES) : "build/sizes.tcl"}]
set out [expr {[info exists ::env(DEVICES)] ? $::env(DEVICES) : "build/layout"}]

# gate contacts, vias and guard rings are drawn by the cell's own wiring, except that the fingers of a
# footer device keep the generator's gate contacts, which it puts above and below the fingers in turn
set plain {guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0}
set fingered {guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 full_metal 0}

proc draw_device {role out options} {
    set device $::size($role,drawn)
    set generator $::kit(generator)
    # the sizing file gives a fingered device's whole width; the generator takes the width of one finger
    set fingers [expr {[info exists ::size($role,fingers)] ? $::size($role,fingers) : 1}]
    if {$fingers != int($fingers) || $fingers < 1} {
        error "$role has $fingers fingers, which is not a whole number of at least 1"
    }
    set finger [expr {$::size($role,w) / $fingers}]
    if {abs($finger - round($finger * 1000) / 1000.0) > 1e-9} {
        error "$role: [format %g $::size($role,w)] um in $fingers fingers gives [format %g $finger] um a finger, off the 1 nm grid"
    }
    set wanted [dict create w [expr {round($finger * 1000) / 1000.0}] l $::size($role,l) nf $fingers m 1]
    set parameters [dict merge [${generator}::${device}_defaults] $options $wanted]
    set parameters [${generator}::${device}_check $parameters]

    # the check may round or clamp a size, which must not pass unnoticed
    foreach key {w l nf} {
        if {abs([dict get $parameters $key] - [dict get $wanted $key]) > 1e-6} {
            error "$role $key [dict get $wanted $key] became [dict get $parameters $key]"
        }
    }

    # the generator draws a device about its centre on the 5 nm grid, so it rounds a w or l that is no multiple
    # of 10 nm as it paints, after its check has passed the size (0.841 um is drawn as 0.84 um, which LVS's 1% lets through)
    foreach key {w l} {
        set value [dict get $wanted $key]
        if {abs($value * 100 - round($value * 100)) > 1e-6} {
            set what [expr {$key eq "w" && $fingers > 1 ? "a finger's w" : $key}]
            error "$role: $what of [format %g $value] um is no multiple of 10 nm, so the generator would draw it rounded"
        }
    }

    load $role -silent
    box values 0 0 0 0
    ${generator}::${device}_draw $parameters
    select top cell
    gds write [file join $out $role.gds]
    puts "wrote $role: $device w=[dict get $parameters w] l=[dict get $parameters l] nf=[dict get $parameters nf]"
}

# magic exits 0 after an uncaught error in a batch script
if {[catch {
    source $sizes
    file mkdir $out
    foreach role {pull_down access pull_up diode} {
        draw_device $role $out $plain
    }
    draw_device gated_ground $out $fingered
} problem]} {
    puts stderr "devices.tcl: $problem"
    exit 1
}
exit 0
