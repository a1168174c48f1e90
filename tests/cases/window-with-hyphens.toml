# a well-formed window under a name with hyphens, which is not a word
input_net_transition = [18.6, 329.4]
total_output_net_capacitance = [1, 64.8]
constrained_pin_transition = [18.6, 216]
related_pin_transition = [18.6, 216]
