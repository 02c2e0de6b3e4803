# NOR2 function for the settling bench's expected levels
name = "hand_nor2"
description = "two-input NOR"
inputs = ["A", "B"]
outputs = ["Y"]
supplies = ["VGND", "VNB", "VPB", "VPWR"]

[functions]
Y = "!(A | B)"

[[arc]]
related = "A"
pin = "Y"
sense = "negative_unate"
when = ""

[[arc]]
related = "B"
pin = "Y"
sense = "negative_unate"
when = ""
