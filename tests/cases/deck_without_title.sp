.include ../comparator.spice
vdd vdd 0 3.3
.end
