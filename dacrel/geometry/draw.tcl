# Three parallel lines per layout, from the entries in DACREL_LAYOUTS

proc um {value} {
    return "[format %.3f $value]um"
}

proc draw_layout {name layer width spacing length} {
    load $name -silent

    # lines 1 to 3 bottom up, so line 2 is the middle one
    for {set line 1} {$line <= 3} {incr line} {
        set bottom [expr {($line - 1) * ($width + $spacing)}]
        set top [expr {$bottom + $width}]
        box values 0 [um $bottom] [um $length] [um $top]
        paint $layer

        # end labels
        box values 0 [um $bottom] 0 [um $top]
        label line${line}_a c $layer
        box values [um $length] [um $bottom] [um $length] [um $top]
        label line${line}_b c $layer
    }

    # Magic stamps a saved cell with the wall clock. We fix the stamp so that a
    # redraw reproduces the committed layout byte for byte.
    cellname timestamp $name 1
    save $name
}

if {[catch {
    foreach entry [split [string trim $::env(DACREL_LAYOUTS)] "\n"] {
        lassign $entry name layer width spacing length
        draw_layout $name $layer $width $spacing $length
    }
} message]} {
    puts stderr "draw.tcl: $message"
    exit 1
}
quit -noprompt
