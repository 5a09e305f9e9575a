# Limits whose corner supply lies above the swept voltages
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_high"
process = "tt"
vdd = 3.6
temp = 27
