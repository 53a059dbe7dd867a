source [file join [file dirname [info script]] wave.tcl]

set usage {usage: tclsh retention_check.tcl ?--data FILE?

Prints errors, the number of cells that lose their data, and cells, the
number of cells in FILE. FILE is a transient with the column time and a pair
of columns q<R>_<C> and qb<R>_<C> for the two storage nodes of each cell in
row R and column C, by default $SIGNOFF_DIR/retention.dat. A cell is in error
when q - qb at the last sample has the other sign from the first sample, or
has shrunk below a tenth of its first magnitude. A cell that starts with q
equal to qb holds nothing and is in error too.}

set shrink_limit 0.1    ;# smallest last/first ratio of |q - qb| that still reads

# Cells named by the q and qb columns present, as "R_C".
proc cell_names {wave} {
    set nodes [dict create]
    foreach vector [lrange [dict get $wave names] 1 end] {
        set bare [string tolower $vector]
        regexp {^v\((.*)\)$} $bare -> bare
        set bare [lindex [split $bare .] end]
        if {[regexp {^(q|qb)([0-9]+_[0-9]+)$} $bare -> node cell]} {
            dict lappend nodes $cell $node
        }
    }
    if {[dict size $nodes] == 0} {
        wave::fail "[dict get $wave path] has no columns q<R>_<C> and qb<R>_<C>"
    }
    dict for {cell found} $nodes {
        foreach node {q qb} other {qb q} {
            if {$node ni $found} {
                wave::fail "[dict get $wave path] has $other$cell but no $node$cell"
            }
        }
    }
    return [lsort -dictionary [dict keys $nodes]]
}

# MAIN

wave::main {
    set options [wave::options $argv $usage {data}]
    set wave [wave::read [wave::data_file $options retention.dat]]
    wave::time $wave
    if {[wave::rows $wave] < 2} {
        wave::fail "[dict get $wave path] holds a single sample, so there is no hold time"
    }

    set cells [cell_names $wave]
    set errors 0
    foreach cell $cells {
        set q [wave::column $wave q$cell]
        set qb [wave::column $wave qb$cell]
        set first [expr {[lindex $q 0] - [lindex $qb 0]}]
        set last [expr {[lindex $q end] - [lindex $qb end]}]
        if {$first * $last <= 0 || abs($last) < $shrink_limit * abs($first)} {
            wave::note [format "q%s - qb%s goes from %.1f mV to %.1f mV" \
                $cell $cell [expr {1000.0 * $first}] [expr {1000.0 * $last}]]
            incr errors
        }
    }

    wave::figure errors $errors %d
    wave::figure cells [llength $cells] %d
}
