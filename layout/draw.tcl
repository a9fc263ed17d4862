# Draws one cell from sizes.toml and writes its GDS. Run by make as
#   CELL=or_branch SIZES=designs/or_neuron/sizes.toml OUT=build magic -dnull -noconsole -rcfile <kit magicrc> layout/draw.tcl
set here [file dirname [file normalize [info script]]]
source [file join $here toml.tcl]
source [file join $here rows.tcl]
if {[catch {
    set cell $env(CELL)
    source [file join $here $cell.tcl]
    set sizes [toml_read $env(SIZES)]
    if {[dict get $sizes kit] ne "sky130"} {
        error "kit [dict get $sizes kit] is not sky130"
    }
    file mkdir [file join $env(OUT) gds] [file join $env(OUT) mag]
    ${cell}::draw $sizes
    load $cell -silent
    cd [file join $env(OUT) mag]
    writeall force
    cd [file join $env(OUT) gds]
    gds write $cell.gds
} message]} {
    puts stderr "layout: $message"
    exit 1
}
exit 0
