# Timing repair on the built tree

# source the constraints again
# The port budgets count from the mean clock arrival, known only now.
set ::clock_tree_built 1
source $::env(DIGIT_SDC)

# repair setup and hold at both corners
repair_timing_helper

# legalise the repaired cells
detailed_placement
check_placement -verbose
