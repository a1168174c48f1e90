# a window whose clock slew range runs backwards
input_net_transition = [18.6, 329.4]
total_output_net_capacitance = [1, 64.8]
constrained_pin_transition = [18.6, 216]
related_pin_transition = [216, 18.6]
