# Antennas are repaired here instead of in the stock step (SKIP_ANTENNA_REPAIR), with a 20 % margin
# on the ratio, so that the detailed routes seldom need a repair of their own. That repair reruns
# pin access for the whole block (flow/detail_route.tcl). No separate check follows, because the
# repair ends with one and a second costs some ten CPU seconds.
repair_antennas -ratio_margin 20 -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT)
check_placement -verbose
