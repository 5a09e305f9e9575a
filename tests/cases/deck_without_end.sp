* A deck without its end line
vdd vdd 0 3.3
