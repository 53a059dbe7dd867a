namespace eval tables {}

proc tables::nanoamps {value} {
    set size [expr {abs($value)}]
    if {$size == 0} {
        return 0
    }
    set format [expr {$size >= 100 ? "%.0f" : $size >= 10 ? "%.1f" : $size >= 1 ? "%.2f"
        : $size >= 0.001 ? "%.3f" : "%.1e"}]
    return [format $format $value]
}

proc tables::table {header rows} {
    set text "| [join $header { | }] |\n|[string repeat {---|} [llength $header]]\n"
    foreach row $rows {
        append text "| [join $row { | }] |\n"
    }
    return $text
}
