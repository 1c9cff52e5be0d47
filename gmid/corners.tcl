namespace eval gmid {
    variable toml_value {"[^"\\]*"|[-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?|true|false}
}

# TOML READER

# Only the TOML this project writes: comments, [table] and [[array]] headers,
# and key = value lines whose value is a plain string, a number, a boolean or
# an inline table of those. Any other line is refused. Each table comes back
# as its name, 1 for an array entry or 0, and its fields.
proc gmid::read_toml {path} {
    variable toml_value
    if {![file readable $path]} {
        error "no TOML file at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set tables [list [list "" 0 {}]]
    set current 0
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set array [regexp {^\[\[\s*([A-Za-z0-9_]+)\s*\]\]$} $line -> kind]
        if {$array || [regexp {^\[\s*([A-Za-z0-9_]+)\s*\]$} $line -> kind]} {
            lappend tables [list $kind $array {}]
            set current [expr {[llength $tables] - 1}]
            continue
        }
        set pattern "^(\[A-Za-z0-9_\]+)\\s*=\\s*($toml_value|\\{\[^{}\]*\\})\\s*(?:#.*)?\$"
        if {![regexp $pattern $line -> key value]} {
            error "$path:$number: cannot read '$line'"
        }
        if {[string index $value 0] eq "\{"} {
            set value [inline_table $path $number [string range $value 1 end-1]]
        } else {
            set value [toml_scalar $value]
        }
        set fields [lindex $tables $current 2]
        if {[dict exists $fields $key]} {
            error "$path:$number: key '$key' given twice in one table"
        }
        dict set fields $key $value
        lset tables $current 2 $fields
    }
    return $tables
}

proc gmid::toml_scalar {value} {
    if {[string index $value 0] eq "\""} {
        return [string range $value 1 end-1]
    }
    return $value
}

proc gmid::inline_table {path number text} {
    variable toml_value
    set fields [dict create]
    set rest [string trim $text]
    while {$rest ne ""} {
        if {![regexp "^(\[A-Za-z0-9_\]+)\\s*=\\s*($toml_value)\\s*(?:,\\s*(.*))?\$" $rest -> key value tail]} {
            error "$path:$number: cannot read the inline table '{$text}'"
        }
        if {[dict exists $fields $key]} {
            error "$path:$number: key '$key' given twice in one inline table"
        }
        dict set fields $key [toml_scalar $value]
        if {[regexp {,\s*$} $rest] && [string trim $tail] eq ""} {
            error "$path:$number: trailing comma in the inline table '{$text}'"
        }
        set rest [string trim $tail]
    }
    return $fields
}

# CORNERS

# Each [[corner]] as a dict of name, process, temp, res and cap. res and cap
# are empty where the corner leaves them at the kit's nominal.
proc gmid::read_corners {path} {
    set corners {}
    set names {}
    foreach table [read_toml $path] {
        lassign $table kind array fields
        if {$kind ne "corner" || !$array} {
            continue
        }
        set position [expr {[llength $corners] + 1}]
        foreach key {name process temp} {
            if {![dict exists $fields $key]} {
                error "$path: corner $position has no $key"
            }
        }
        set name [dict get $fields name]
        if {![regexp {^[a-z0-9_]+$} $name]} {
            error "$path: corner name '$name' is not lower-case letters, digits and underscores"
        }
        if {$name in $names} {
            error "$path: corner $name given twice"
        }
        lappend names $name
        if {![regexp {^[a-z]+$} [dict get $fields process]]} {
            error "$path: corner $name has the process '[dict get $fields process]'"
        }
        if {![string is double -strict [dict get $fields temp]]} {
            error "$path: corner $name has the temperature '[dict get $fields temp]'"
        }
        set corner [dict create name $name process [dict get $fields process] temp [dict get $fields temp] res "" cap ""]
        foreach key {res cap} {
            if {[dict exists $fields $key]} {
                dict set corner $key [dict get $fields $key]
            }
        }
        lappend corners $corner
    }
    if {![llength $corners]} {
        error "$path has no \[\[corner\]\] table"
    }
    return $corners
}
