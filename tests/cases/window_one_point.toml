# a window whose load range keeps a single point of the index
input_net_transition = [18.6, 329.4]
total_output_net_capacitance = [1, 1]
constrained_pin_transition = [18.6, 216]
related_pin_transition = [18.6, 216]
