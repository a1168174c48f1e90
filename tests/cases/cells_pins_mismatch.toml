# Two entries that disagree with the kit's subcircuits: sg13g2_dfrbp_1 lists a SET_B
# it does not have, and sg13g2_dfrbp_2 leaves out its RESET_B.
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
ff = { clocked_on = "CLK", next_state = "D", clear = "!RESET_B", preset = "!SET_B" }

[sg13g2_dfrbp_2]
kind = "ff"
pins = ["Q", "Q_N", "CLK", "D"]
clock = "CLK"
data = ["D"]
outputs = ["Q", "Q_N"]
levels = {}
probability = { D = 0.5, CLK = 0.5 }
rule = "paper"
function = { Q = "IQ", Q_N = "IQN" }
ff = { clocked_on = "CLK", next_state = "D" }
