# a window without a load range
input_net_transition = [18.6, 329.4]
constrained_pin_transition = [18.6, 216]
related_pin_transition = [18.6, 216]
