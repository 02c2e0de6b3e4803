# hand-written static CMOS inverter for the settling bench's real run
name = "hand_inv"
description = "static CMOS inverter, nfet_01v8_lvt 0.42/0.35 and pfet_01v8 0.675/0.15"
inputs = ["A"]
outputs = ["Y"]
supplies = ["VGND", "VNB", "VPB", "VPWR"]

[functions]
Y = "!A"

[[arc]]
related = "A"
pin = "Y"
sense = "negative_unate"
when = ""
