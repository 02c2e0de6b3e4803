# mustick_test_xor2: a two-input cell whose arcs need side states, for the Liberty and Verilog tests
name = "mustick_test_xor2"
description = "exclusive OR, a test case only"
inputs = ["A", "B"]
outputs = ["Y"]
supplies = ["VGND", "VNB", "VPB", "VPWR"]

[functions]
Y = "A ^ B"

[[arc]]
related = "A"
pin = "Y"
sense = "positive_unate"
when = "!B"

[[arc]]
related = "A"
pin = "Y"
sense = "negative_unate"
when = "B"

[[arc]]
related = "B"
pin = "Y"
sense = "positive_unate"
when = "!A"

[[arc]]
related = "B"
pin = "Y"
sense = "negative_unate"
when = "A"
