# Reads the small subset of TOML that sizes.toml uses: [table.names], key = number, string or boolean,
# and comments. Returns a flat dict keyed "table.key". Anything else is an error, never a skip.
proc toml_read {path} {
    if {![file readable $path]} {
        error "sizes file $path is missing or unreadable"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set result [dict create]
    set table ""
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim [regsub {\s+#.*$|^#.*$} $line ""]]
        if {$line eq ""} continue
        if {[regexp {^\[([A-Za-z0-9_.]+)\]$} $line -> name]} {
            set table "$name."
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: cannot read '$line'"
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {$value eq "true" || $value eq "false"} {
        } elseif {![string is double -strict $value]} {
            error "$path:$number: cannot read value '$value'"
        }
        dict set result "$table$key" $value
    }
    return $result
}
