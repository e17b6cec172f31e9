# ==============================================================================
# liberty.tcl : Liberty reader and text helpers
# ==============================================================================

package require Tcl 8.6
package require exalt::util
package provide exalt::liberty 1.0

namespace eval liberty {}

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

# A statement is one of
#   {attr NAME VALUE}            simple attribute
#   {complex NAME ARGS}          complex attribute
#   {group NAME ARGS BODY}       group, BODY a list of statements
proc liberty::parse {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\r?\n} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text]
    set position 0
    set body [parse_body $tokens position]
    if {$position < [llength $tokens]} {
        error "liberty: unexpected '[lindex $tokens $position]' at token $position"
    }
    return $body
}

proc liberty::parse_body {tokens positionName} {
    upvar $positionName position
    set body {}
    set count [llength $tokens]
    while {$position < $count} {
        set name [lindex $tokens $position]
        if {$name eq "\}"} {
            return $body
        }
        if {$name in {( ) \{ : ; ,}} {
            error "liberty: unexpected '$name' at token $position"
        }
        incr position
        set next [lindex $tokens $position]
        if {$next eq ":"} {
            incr position
            set value {}
            while {$position < $count && [lindex $tokens $position] ni {; \}}} {
                lappend value [unquote [lindex $tokens $position]]
                incr position
            }
            if {[lindex $tokens $position] eq ";"} {
                incr position
            }
            if {[llength $value] != 1} {
                error "liberty: attribute $name has [llength $value] values"
            }
            lappend body [list attr $name [lindex $value 0]]
            continue
        }
        if {$next ne "("} {
            error "liberty: '$name' is followed by '$next'"
        }
        incr position
        set arguments {}
        while {$position < $count && [lindex $tokens $position] ne ")"} {
            set token [lindex $tokens $position]
            if {$token ne ","} {
                lappend arguments [unquote $token]
            }
            incr position
        }
        if {$position >= $count} {
            error "liberty: unclosed '(' after $name"
        }
        incr position
        if {[lindex $tokens $position] eq "\{"} {
            incr position
            set inner [parse_body $tokens position]
            if {[lindex $tokens $position] ne "\}"} {
                error "liberty: unclosed group $name"
            }
            incr position
            lappend body [list group $name $arguments $inner]
            continue
        }
        if {[lindex $tokens $position] eq ";"} {
            incr position
        }
        lappend body [list complex $name $arguments]
    }
    return $body
}

proc liberty::unquote {token} {
    if {[string index $token 0] eq "\"" && [string index $token end] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# ------------------------------------------------------------------------------
# Queries
# ------------------------------------------------------------------------------

proc liberty::groups {body type {name *}} {
    set found {}
    foreach statement $body {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq $type
            && [string match $name [lindex $statement 2 0]]} {
            lappend found $statement
        }
    }
    return $found
}

proc liberty::group {body type {name *}} {
    set found [groups $body $type $name]
    if {[llength $found] != 1} {
        error "liberty: [llength $found] groups $type ($name), expected one"
    }
    return [lindex $found 0]
}

proc liberty::body {group} {
    return [lindex $group 3]
}

proc liberty::attr {body name {default \0}} {
    foreach statement $body {
        if {[lindex $statement 0] eq "attr" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    if {$default ne "\0"} {
        return $default
    }
    error "liberty: attribute $name is missing"
}

proc liberty::complex {body name} {
    foreach statement $body {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    error "liberty: attribute $name is missing"
}

proc liberty::numbers {arguments} {
    set values {}
    foreach argument $arguments {
        foreach word [split $argument ", "] {
            if {$word eq ""} {
                continue
            }
            if {![util::is_number $word]} {
                error "liberty: '$word' is not a number"
            }
            lappend values [expr {double($word)}]
        }
    }
    return $values
}

# Returns {index_1 index_2 values} of a two-dimensional table group, with
# values as a list of rows.
proc liberty::table {group} {
    set body [body $group]
    set first [numbers [complex $body index_1]]
    set second [numbers [complex $body index_2]]
    set rows {}
    foreach row [complex $body values] {
        set numbers [numbers [list $row]]
        if {[llength $numbers] != [llength $second]} {
            error "liberty: table [lindex $group 1] row has [llength $numbers] values, index_2 has [llength $second]"
        }
        lappend rows $numbers
    }
    if {[llength $rows] != [llength $first]} {
        error "liberty: table [lindex $group 1] has [llength $rows] rows, index_1 has [llength $first]"
    }
    return [list $first $second $rows]
}

# The cell group of one cell, cut from a library file without parsing the rest.
proc liberty::cell_text {text cell} {
    set pattern "cell\\s*\\(\\s*\"?[string map {. \\.} $cell]\"?\\s*\\)"
    if {![regexp -indices $pattern $text range]} {
        error "liberty: cell $cell is not in the library"
    }
    set start [lindex $range 0]
    set open [string first "\{" $text $start]
    set depth 0
    set length [string length $text]
    for {set i $open} {$i < $length} {incr i} {
        switch -- [string index $text $i] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [string range $text $start $i]
                }
            }
        }
    }
    error "liberty: cell $cell is not closed"
}

# Text of the library group up to its first cell.
proc liberty::header_text {text} {
    set first [string first "cell (" $text]
    if {$first < 0} {
        error "liberty: no cell group found"
    }
    return "[string range $text 0 [expr {$first - 1}]]\}"
}

# ------------------------------------------------------------------------------
# Writer helpers
# ------------------------------------------------------------------------------

proc liberty::quoted_list {values} {
    set words {}
    foreach value $values {
        lappend words [util::liberty_number $value]
    }
    return "\"[join $words {, }]\""
}

proc liberty::table_text {indent name template first second rows {extra {}}} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name (\"$template\") \{"]
    lappend lines "$pad    index_1 ([quoted_list $first]);"
    lappend lines "$pad    index_2 ([quoted_list $second]);"
    set rendered {}
    foreach row $rows {
        lappend rendered [quoted_list $row]
    }
    lappend lines "$pad    values ([join $rendered ", \\\n$pad            "]);"
    foreach line $extra {
        lappend lines "$pad    $line"
    }
    lappend lines "$pad\}"
    return [join $lines \n]
}
