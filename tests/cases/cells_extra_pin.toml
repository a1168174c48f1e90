# sg13g2_dfrbp_1 with a set pin that its subcircuit does not have
[sg13g2_dfrbp_1]
kind = "ff"
pins = ["Q", "Q_N", "CLK", "D", "RESET_B", "SET_B"]
clock = "CLK"
data = ["D"]
outputs = ["Q", "Q_N"]
levels = { RESET_B = 1, SET_B = 1 }
probability = { D = 0.5, CLK = 0.5 }
rule = "paper"
function = { Q = "IQ", Q_N = "IQN" }
ff = { clocked_on = "CLK", next_state = "D", clear = "!RESET_B" }
