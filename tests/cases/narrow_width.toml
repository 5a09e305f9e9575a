# Width below 0.42 um in group tail_n

[group.input_n]
device = "nfet_g5v0d10v5"
w = 9.0
l = 1.0
count = 4
method = "hand calculation"
calculation = "x"

[group.input_p]
device = "pfet_g5v0d10v5"
w = 9.0
l = 2.0
count = 4
method = "hand calculation"
calculation = "x"

[group.tail_n]
device = "nfet_g5v0d10v5"
w = 0.41
l = 14.0
count = 1
method = "hand calculation"
calculation = "x"

[group.tail_p]
device = "pfet_g5v0d10v5"
w = 0.42
l = 8.0
count = 1
method = "hand calculation"
calculation = "x"

[group.fold_n]
device = "nfet_g5v0d10v5"
w = 2.0
l = 6.0
count = 1
method = "hand calculation"
calculation = "x"

[group.load_p]
device = "pfet_g5v0d10v5"
w = 2.5
l = 8.0
count = 1
method = "hand calculation"
calculation = "x"

[group.latch_tail]
device = "nfet_g5v0d10v5"
w = 2.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "x"

[group.latch_in]
device = "nfet_g5v0d10v5"
w = 4.0
l = 1.0
count = 1
method = "hand calculation"
calculation = "x"

[group.latch_n]
device = "nfet_g5v0d10v5"
w = 2.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "x"

[group.latch_p]
device = "pfet_g5v0d10v5"
w = 2.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "x"

[group.latch_reset]
device = "pfet_g5v0d10v5"
w = 1.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "x"

[group.out_n]
device = "nfet_g5v0d10v5"
w = 1.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "x"

[group.out_p]
device = "pfet_g5v0d10v5"
w = 2.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "x"

[group.clk_n]
device = "nfet_g5v0d10v5"
w = 1.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "x"

[group.clk_p]
device = "pfet_g5v0d10v5"
w = 2.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "x"

[group.enable_n]
device = "nfet_g5v0d10v5"
w = 1.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "x"

[group.enable_p]
device = "pfet_g5v0d10v5"
w = 2.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "x"
