# a window with a range that does not close
input_net_transition = [18.6, 329.4
total_output_net_capacitance = [1, 64.8]
