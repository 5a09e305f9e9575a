# Limits without corners
kind = "analog"
kit = "sky130"

[[spec]]
name = "area"
figure = "comparator.area_um2"
max = 2500
unit = "um2"
