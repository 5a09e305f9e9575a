[group.input_n]
w = [5.0, 12.0
w_reason = "the closing bracket is missing"
