# Review table reader (reStructuredText)

namespace eval ::rsttable {
    namespace export tables check_review
}

# Strip tags, decode entities
proc ::rsttable::text_of {xml} {
    regsub -all {<[^>]*>} $xml { } text
    set text [string map {&lt; < &gt; > &quot; \" &apos; ' &amp; &} $text]
    return [join [regexp -all -inline {\S+} $text] " "]
}

# Read the cells of every row in a table part
proc ::rsttable::rows_of {xml} {
    set rows {}
    foreach {- row} [regexp -all -inline {<row>(.*?)</row>} $xml] {
        set cells {}
        foreach {- entry} [regexp -all -inline {<entry[^>]*?(?:/>|>(.*?)</entry>)} $row] {
            lappend cells [text_of $entry]
        }
        lappend rows $cells
    }
    return $rows
}

# Parse a document into its tables: {header {...} rows {{...} ...}} each
proc ::rsttable::tables {path} {
    if {![file readable $path]} {
        return -code error -errorcode {SECGM RST MISSING} "rsttable: no readable file '$path'"
    }
    if {[auto_execok rst2xml] eq ""} {
        return -code error -errorcode {SECGM RST TOOL} \
            "rsttable: rst2xml is not on PATH (Debian package python3-docutils)"
    }

    # Halt on warnings too, because docutils renders a broken table as text with a warning
    if {[catch {exec rst2xml --halt=warning --report=warning --no-generator \
                    --no-datestamp $path 2>@1} xml]} {
        return -code error -errorcode {SECGM RST PARSE} "rsttable: $path does not parse: $xml"
    }

    set out {}
    foreach table [regexp -all -inline {<table[ >].*?</table>} $xml] {
        set head {}
        set body {}
        regexp {<thead>(.*?)</thead>} $table -> head
        regexp {<tbody>(.*?)</tbody>} $table -> body
        set header [lindex [rows_of $head] 0]
        lappend out [dict create header $header rows [rows_of $body]]
    }
    if {![llength $out]} {
        return -code error -errorcode {SECGM RST TABLE} "rsttable: $path holds no table"
    }
    return $out
}

# Check the review table: its columns, a full row each, a known severity
proc ::rsttable::check_review {path columns severities} {
    set t [lindex [tables $path] 0]
    set header [dict get $t header]
    foreach c $columns {
        if {[lsearch -exact -nocase $header $c] < 0} {
            return -code error -errorcode {SECGM RST COLUMN} \
                "rsttable: $path: the table has no column '$c' (columns: [join $header {, }])"
        }
    }
    set rows [dict get $t rows]
    if {![llength $rows]} {
        return -code error -errorcode {SECGM RST ROW} "rsttable: $path: the table has no row"
    }
    set sev [lsearch -exact -nocase $header Severity]
    set ids {}
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            return -code error -errorcode {SECGM RST ROW} \
                "rsttable: $path: row '[lindex $row 0]' has [llength $row] cells, not [llength $header]"
        }
        foreach cell $row name $header {
            if {$cell eq ""} {
                return -code error -errorcode {SECGM RST ROW} \
                    "rsttable: $path: row '[lindex $row 0]' has an empty '$name'"
            }
        }
        if {$sev >= 0 && [string tolower [lindex $row $sev]] ni $severities} {
            return -code error -errorcode {SECGM RST ROW} \
                "rsttable: $path: row '[lindex $row 0]' has severity '[lindex $row $sev]', not one of [join $severities {, }]"
        }
        lappend ids [lindex $row 0]
    }
    return $ids
}
