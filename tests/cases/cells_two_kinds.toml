# One flip-flop and one latch, the base that the cell-list tests garble one key at a time.
[sg13g2_dfrbp_1]
kind = "ff"
pins = ["Q", "Q_N", "CLK", "D", "RESET_B"]
clock = "CLK"
data = ["D"]
outputs = ["Q", "Q_N"]
levels = { RESET_B = 1 }
probability = { D = 0.5, CLK = 0.5 }
rule = "paper"
function = { Q = "IQ", Q_N = "IQN" }
ff = { clocked_on = "CLK", next_state = "D", clear = "!RESET_B" }

[sg13g2_dlhq_1]
kind = "latch"
pins = ["Q", "D", "GATE"]
clock = "GATE"
data = ["D"]
outputs = ["Q"]
levels = {}
probability = { D = 0.5, GATE = 0.5 }
rule = "latch"
function = { Q = "IQ" }
latch = { enable = "GATE", data_in = "D" }
