# Add diodes with a margin
# The flow's own repair puts jumpers on the global routes, and a net that it leaves just under
# the ratio can cross it once detailed routing has drawn it. A diode found after detailed
# routing costs a second whole routing run, about a quarter of the flow's CPU time.
repair_antennas -diode_only -ratio_margin 30 -iterations 3
check_placement -verbose
