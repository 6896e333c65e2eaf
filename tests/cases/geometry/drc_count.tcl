# Full-rule DRC error count of every layout named in DACREL_LAYOUTS

if {[catch {
    drc style drc(full)
    foreach entry [split [string trim $::env(DACREL_LAYOUTS)] "\n"] {
        set name [lindex $entry 0]
        if {![file exists $name.mag]} {
            error "layout $name.mag is missing"
        }
        load $name -silent
        select top cell
        drc check
        drc catchup
        puts "drc_count $name [drc list count total]"
    }
} message]} {
    puts stderr "drc_count.tcl: $message"
    exit 1
}
quit -noprompt
