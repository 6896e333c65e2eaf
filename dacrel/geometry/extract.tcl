# Lumped extraction of every layout named in DACREL_LAYOUTS

# Resistance extraction and port makeall are left out on purpose. With them
# the ground term of an outer line came out as ground plus coupling, and
# extresist crashed, so R is the lumped value on each node line.
extract style ngspice()
extract do capacitance
extract do coupling
extract do lumped
extract no resistance
extract do local

if {[catch {
    foreach entry [split [string trim $::env(DACREL_LAYOUTS)] "\n"] {
        set name [lindex $entry 0]
        if {![file exists $name.mag]} {
            error "layout $name.mag is missing"
        }
        load $name -silent
        extract all
    }
} message]} {
    puts stderr "extract.tcl: $message"
    exit 1
}
quit -noprompt
