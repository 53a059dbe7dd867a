package require tcltest 2.5
namespace import -force ::tcltest::*

source [file join $::root scripts lib tables.tcl]

# FORMAT

test tables-1.1 {nanoamps to three figures} -body {
    lmap value {7012.3 121.46 44.84 4.654 0.1004 -0.00042 0.0 -0.0} {tables::nanoamps $value}
} -result {7012 121 44.8 4.65 0.100 -4.2e-04 0 0}
