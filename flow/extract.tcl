# Routed engine parasitics at one corner

# read the routed layout
read_db $::env(ODB)

# extract with the corner's scale
define_process_corner -ext_model_index 0 X
adjust_rc -res_factor $::env(RC_FACTOR) -cc_factor $::env(RC_FACTOR) -gndc_factor $::env(RC_FACTOR)
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF)
