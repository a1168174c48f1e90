# a window whose D slew range ends 0.1 ps past the 216 ps point of the constraint index
input_net_transition = [18.6, 329.4]
total_output_net_capacitance = [1, 64.8]
constrained_pin_transition = [18.6, 216.1]
related_pin_transition = [18.6, 216]
