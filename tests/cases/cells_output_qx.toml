# sg13g2_dfrbp_1 with an output that is not one of its pins
[sg13g2_dfrbp_1]
kind = "ff"
pins = ["Q", "Q_N", "CLK", "D", "RESET_B"]
clock = "CLK"
data = ["D"]
outputs = ["Q", "QX"]
levels = { RESET_B = 1 }
probability = { D = 0.5, CLK = 0.5 }
rule = "paper"
function = { Q = "IQ", QX = "IQN" }
ff = { clocked_on = "CLK", next_state = "D", clear = "!RESET_B" }
