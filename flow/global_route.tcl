# Antennas are repaired once more with a 20 % margin on the ratio, so that the detailed routes
# meet the rule without a repair pass of their own. Each such pass repeats pin access, which
# costs some five CPU minutes here.
repair_antennas -ratio_margin 20 -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT)
check_placement -verbose
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas_margin.log
