# Tables in reStructuredText

namespace eval rst {}

# A reStructuredText simple table of ROWS (dicts); COLUMNS holds key, title and format of each column.
proc rst::table {columns rows} {
    set header {}
    foreach {key title format} $columns {
        lappend header $title
    }
    set body {}
    foreach row $rows {
        set cells {}
        foreach {key title format} $columns {
            lappend cells [format $format [dict get $row $key]]
        }
        lappend body $cells
    }
    set widths [lmap title $header {string length $title}]
    foreach cells $body {
        set index 0
        foreach cell $cells {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set out [list $rule [join [lmap title $header width $widths {format %-*s $width $title}] " "] $rule]
    foreach cells $body {
        lappend out [string trimright [join [lmap cell $cells width $widths {format %-*s $width $cell}] " "]]
    }
    lappend out $rule
    return [join $out \n]
}
