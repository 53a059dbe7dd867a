read_db $::env(FINAL_ODB)
foreach library $::env(CORNER_LIBRARIES) {
    read_liberty $library
}
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

puts "$::env(CORNER_NAME) setup [format %.4f [sta::worst_slack -max]]"
puts "$::env(CORNER_NAME) hold [format %.4f [sta::worst_slack -min]]"
