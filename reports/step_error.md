<!-- twilight checks step-error: a section a cell, each made by the run it names -->

# Time-step error

Each row holds a figure of our decks against the same deck at a 1 ps maximum step with reltol 1e-4. The bounds are a tenth of the specification's: 0.2 ps for delay and transition, 0.3 ps for setup and hold.

Each cell has its own section from the ngspice runs in build/runs/CELL/CORNER/step_error of the run it names. The section's inputs sha256 is taken over the hashes in its table of inputs, and with `--if-changed` the check runs no ngspice for the cell while it stays the same and the verdict was a pass. Netlists are hashed without their comment lines, and the fresh netlist is the cell's own subcircuit in the kit's file.

## sg13g2_dfrbp_1

Made by `make lib` build 20261225T121317Z-8a5d0c6: `twilight checks step-error --cell sg13g2_dfrbp_1 --corners tt aged_5y`, from ngspice runs in build/runs/CELL/CORNER/step_error.

<!-- inputs sha256: 2604c019412447c879e92a3459b7a7f0b4efef58813ff15decb082839e66d09d, verdict: PASS -->

| quantity | worst error (ps) | bound (ps) |
|---|---|---|
| delay | 0.084 | 0.2 |
| hold | 0.203 | 0.3 |
| setup | 0.091 | 0.3 |
| transition | 0.080 | 0.2 |

| corner | point | figure | quantity | ours (ps) | 1 ps step (ps) | error (ps) | verdict |
|---|---|---|---|---|---|---|---|
| tt | clock slew 18.6 ps | Q fall, 1 fF, other output equal | delay | 158.913 | 158.916 | 0.002 | pass |
| tt | clock slew 18.6 ps | Q fall, 1 fF, other output equal | transition | 15.233 | 15.190 | 0.043 | pass |
| tt | clock slew 18.6 ps | Q fall, 1 fF, other output largest | delay | 154.537 | 154.533 | 0.004 | pass |
| tt | clock slew 18.6 ps | Q fall, 1 fF, other output largest | transition | 14.409 | 14.334 | 0.075 | pass |
| tt | clock slew 18.6 ps | Q fall, 1 fF, other output open | delay | 160.264 | 160.265 | 0.001 | pass |
| tt | clock slew 18.6 ps | Q fall, 1 fF, other output open | transition | 15.008 | 14.955 | 0.052 | pass |
| tt | clock slew 18.6 ps | Q fall, 39 fF, other output equal | delay | 244.040 | 244.049 | 0.009 | pass |
| tt | clock slew 18.6 ps | Q fall, 39 fF, other output equal | transition | 123.786 | 123.761 | 0.025 | pass |
| tt | clock slew 18.6 ps | Q fall, 39 fF, other output largest | delay | 243.697 | 243.710 | 0.013 | pass |
| tt | clock slew 18.6 ps | Q fall, 39 fF, other output largest | transition | 123.736 | 123.729 | 0.006 | pass |
| tt | clock slew 18.6 ps | Q fall, 39 fF, other output open | delay | 249.710 | 249.729 | 0.019 | pass |
| tt | clock slew 18.6 ps | Q fall, 39 fF, other output open | transition | 123.784 | 123.782 | 0.002 | pass |
| tt | clock slew 18.6 ps | Q fall, 300 fF, other output equal | delay | 815.777 | 815.792 | 0.016 | pass |
| tt | clock slew 18.6 ps | Q fall, 300 fF, other output equal | transition | 897.955 | 897.961 | 0.006 | pass |
| tt | clock slew 18.6 ps | Q fall, 300 fF, other output largest | delay | 815.777 | 815.792 | 0.016 | pass |
| tt | clock slew 18.6 ps | Q fall, 300 fF, other output largest | transition | 897.955 | 897.961 | 0.006 | pass |
| tt | clock slew 18.6 ps | Q fall, 300 fF, other output open | delay | 821.741 | 821.764 | 0.024 | pass |
| tt | clock slew 18.6 ps | Q fall, 300 fF, other output open | transition | 897.948 | 897.955 | 0.007 | pass |
| tt | clock slew 18.6 ps | Q rise, 1 fF, other output equal | delay | 178.915 | 178.924 | 0.010 | pass |
| tt | clock slew 18.6 ps | Q rise, 1 fF, other output equal | transition | 19.275 | 19.232 | 0.043 | pass |
| tt | clock slew 18.6 ps | Q rise, 1 fF, other output largest | delay | 170.635 | 170.638 | 0.003 | pass |
| tt | clock slew 18.6 ps | Q rise, 1 fF, other output largest | transition | 17.368 | 17.288 | 0.080 | pass |
| tt | clock slew 18.6 ps | Q rise, 1 fF, other output open | delay | 181.126 | 181.134 | 0.008 | pass |
| tt | clock slew 18.6 ps | Q rise, 1 fF, other output open | transition | 18.592 | 18.539 | 0.053 | pass |
| tt | clock slew 18.6 ps | Q rise, 39 fF, other output equal | delay | 280.029 | 280.072 | 0.043 | pass |
| tt | clock slew 18.6 ps | Q rise, 39 fF, other output equal | transition | 164.456 | 164.457 | 0.001 | pass |
| tt | clock slew 18.6 ps | Q rise, 39 fF, other output largest | delay | 279.435 | 279.481 | 0.047 | pass |
| tt | clock slew 18.6 ps | Q rise, 39 fF, other output largest | transition | 164.410 | 164.421 | 0.010 | pass |
| tt | clock slew 18.6 ps | Q rise, 39 fF, other output open | delay | 290.118 | 290.174 | 0.057 | pass |
| tt | clock slew 18.6 ps | Q rise, 39 fF, other output open | transition | 164.463 | 164.462 | 0.001 | pass |
| tt | clock slew 18.6 ps | Q rise, 300 fF, other output equal | delay | 998.057 | 998.101 | 0.044 | pass |
| tt | clock slew 18.6 ps | Q rise, 300 fF, other output equal | transition | 1206.995 | 1207.001 | 0.006 | pass |
| tt | clock slew 18.6 ps | Q rise, 300 fF, other output largest | delay | 998.057 | 998.101 | 0.044 | pass |
| tt | clock slew 18.6 ps | Q rise, 300 fF, other output largest | transition | 1206.995 | 1207.001 | 0.006 | pass |
| tt | clock slew 18.6 ps | Q rise, 300 fF, other output open | delay | 1008.699 | 1008.752 | 0.053 | pass |
| tt | clock slew 18.6 ps | Q rise, 300 fF, other output open | transition | 1206.983 | 1206.991 | 0.008 | pass |
| tt | clock slew 18.6 ps | Q_N fall, 1 fF, other output equal | delay | 136.499 | 136.508 | 0.009 | pass |
| tt | clock slew 18.6 ps | Q_N fall, 1 fF, other output equal | transition | 31.432 | 31.400 | 0.033 | pass |
| tt | clock slew 18.6 ps | Q_N fall, 1 fF, other output largest | delay | 136.358 | 136.370 | 0.011 | pass |
| tt | clock slew 18.6 ps | Q_N fall, 1 fF, other output largest | transition | 31.350 | 31.318 | 0.032 | pass |
| tt | clock slew 18.6 ps | Q_N fall, 1 fF, other output open | delay | 136.501 | 136.510 | 0.009 | pass |
| tt | clock slew 18.6 ps | Q_N fall, 1 fF, other output open | transition | 31.438 | 31.405 | 0.032 | pass |
| tt | clock slew 18.6 ps | Q_N fall, 39 fF, other output equal | delay | 265.521 | 265.589 | 0.068 | pass |
| tt | clock slew 18.6 ps | Q_N fall, 39 fF, other output equal | transition | 140.564 | 140.531 | 0.032 | pass |
| tt | clock slew 18.6 ps | Q_N fall, 39 fF, other output largest | delay | 265.475 | 265.542 | 0.067 | pass |
| tt | clock slew 18.6 ps | Q_N fall, 39 fF, other output largest | transition | 140.575 | 140.539 | 0.036 | pass |
| tt | clock slew 18.6 ps | Q_N fall, 39 fF, other output open | delay | 265.448 | 265.515 | 0.067 | pass |
| tt | clock slew 18.6 ps | Q_N fall, 39 fF, other output open | transition | 141.139 | 141.100 | 0.038 | pass |
| tt | clock slew 18.6 ps | Q_N fall, 300 fF, other output equal | delay | 841.556 | 841.625 | 0.068 | pass |
| tt | clock slew 18.6 ps | Q_N fall, 300 fF, other output equal | transition | 901.411 | 901.417 | 0.006 | pass |
| tt | clock slew 18.6 ps | Q_N fall, 300 fF, other output largest | delay | 841.556 | 841.625 | 0.068 | pass |
| tt | clock slew 18.6 ps | Q_N fall, 300 fF, other output largest | transition | 901.411 | 901.417 | 0.006 | pass |
| tt | clock slew 18.6 ps | Q_N fall, 300 fF, other output open | delay | 841.502 | 841.571 | 0.069 | pass |
| tt | clock slew 18.6 ps | Q_N fall, 300 fF, other output open | transition | 901.414 | 901.418 | 0.004 | pass |
| tt | clock slew 18.6 ps | Q_N rise, 1 fF, other output equal | delay | 122.657 | 122.660 | 0.003 | pass |
| tt | clock slew 18.6 ps | Q_N rise, 1 fF, other output equal | transition | 24.689 | 24.652 | 0.037 | pass |
| tt | clock slew 18.6 ps | Q_N rise, 1 fF, other output largest | delay | 122.543 | 122.546 | 0.003 | pass |
| tt | clock slew 18.6 ps | Q_N rise, 1 fF, other output largest | transition | 24.590 | 24.560 | 0.030 | pass |
| tt | clock slew 18.6 ps | Q_N rise, 1 fF, other output open | delay | 122.662 | 122.665 | 0.003 | pass |
| tt | clock slew 18.6 ps | Q_N rise, 1 fF, other output open | transition | 24.697 | 24.659 | 0.038 | pass |
| tt | clock slew 18.6 ps | Q_N rise, 39 fF, other output equal | delay | 248.898 | 248.935 | 0.036 | pass |
| tt | clock slew 18.6 ps | Q_N rise, 39 fF, other output equal | transition | 168.949 | 168.919 | 0.030 | pass |
| tt | clock slew 18.6 ps | Q_N rise, 39 fF, other output largest | delay | 248.874 | 248.910 | 0.036 | pass |
| tt | clock slew 18.6 ps | Q_N rise, 39 fF, other output largest | transition | 168.957 | 168.927 | 0.030 | pass |
| tt | clock slew 18.6 ps | Q_N rise, 39 fF, other output open | delay | 248.909 | 248.946 | 0.036 | pass |
| tt | clock slew 18.6 ps | Q_N rise, 39 fF, other output open | transition | 169.354 | 169.324 | 0.029 | pass |
| tt | clock slew 18.6 ps | Q_N rise, 300 fF, other output equal | delay | 968.286 | 968.332 | 0.046 | pass |
| tt | clock slew 18.6 ps | Q_N rise, 300 fF, other output equal | transition | 1208.463 | 1208.466 | 0.003 | pass |
| tt | clock slew 18.6 ps | Q_N rise, 300 fF, other output largest | delay | 968.286 | 968.332 | 0.046 | pass |
| tt | clock slew 18.6 ps | Q_N rise, 300 fF, other output largest | transition | 1208.463 | 1208.466 | 0.003 | pass |
| tt | clock slew 18.6 ps | Q_N rise, 300 fF, other output open | delay | 968.266 | 968.312 | 0.046 | pass |
| tt | clock slew 18.6 ps | Q_N rise, 300 fF, other output open | transition | 1208.460 | 1208.463 | 0.002 | pass |
| tt | clock slew 2507 ps | Q fall, 1 fF, other output equal | delay | 469.265 | 469.256 | 0.008 | pass |
| tt | clock slew 2507 ps | Q fall, 1 fF, other output equal | transition | 15.180 | 15.156 | 0.024 | pass |
| tt | clock slew 2507 ps | Q fall, 1 fF, other output largest | delay | 465.006 | 464.994 | 0.012 | pass |
| tt | clock slew 2507 ps | Q fall, 1 fF, other output largest | transition | 14.335 | 14.297 | 0.039 | pass |
| tt | clock slew 2507 ps | Q fall, 1 fF, other output open | delay | 470.617 | 470.609 | 0.009 | pass |
| tt | clock slew 2507 ps | Q fall, 1 fF, other output open | transition | 14.977 | 14.906 | 0.071 | pass |
| tt | clock slew 2507 ps | Q fall, 39 fF, other output equal | delay | 554.443 | 554.391 | 0.052 | pass |
| tt | clock slew 2507 ps | Q fall, 39 fF, other output equal | transition | 123.773 | 123.751 | 0.022 | pass |
| tt | clock slew 2507 ps | Q fall, 39 fF, other output largest | delay | 554.188 | 554.135 | 0.053 | pass |
| tt | clock slew 2507 ps | Q fall, 39 fF, other output largest | transition | 123.730 | 123.719 | 0.010 | pass |
| tt | clock slew 2507 ps | Q fall, 39 fF, other output open | delay | 560.096 | 560.055 | 0.041 | pass |
| tt | clock slew 2507 ps | Q fall, 39 fF, other output open | transition | 123.787 | 123.774 | 0.012 | pass |
| tt | clock slew 2507 ps | Q fall, 300 fF, other output equal | delay | 1126.268 | 1126.222 | 0.046 | pass |
| tt | clock slew 2507 ps | Q fall, 300 fF, other output equal | transition | 897.960 | 897.960 | 0.000 | pass |
| tt | clock slew 2507 ps | Q fall, 300 fF, other output largest | delay | 1126.268 | 1126.222 | 0.046 | pass |
| tt | clock slew 2507 ps | Q fall, 300 fF, other output largest | transition | 897.960 | 897.960 | 0.000 | pass |
| tt | clock slew 2507 ps | Q fall, 300 fF, other output open | delay | 1132.210 | 1132.172 | 0.038 | pass |
| tt | clock slew 2507 ps | Q fall, 300 fF, other output open | transition | 897.956 | 897.955 | 0.002 | pass |
| tt | clock slew 2507 ps | Q rise, 1 fF, other output equal | delay | 527.082 | 527.082 | 0.001 | pass |
| tt | clock slew 2507 ps | Q rise, 1 fF, other output equal | transition | 20.584 | 20.516 | 0.068 | pass |
| tt | clock slew 2507 ps | Q rise, 1 fF, other output largest | delay | 517.099 | 517.093 | 0.006 | pass |
| tt | clock slew 2507 ps | Q rise, 1 fF, other output largest | transition | 18.462 | 18.422 | 0.040 | pass |
| tt | clock slew 2507 ps | Q rise, 1 fF, other output open | delay | 529.749 | 529.745 | 0.004 | pass |
| tt | clock slew 2507 ps | Q rise, 1 fF, other output open | transition | 19.662 | 19.627 | 0.035 | pass |
| tt | clock slew 2507 ps | Q rise, 39 fF, other output equal | delay | 626.799 | 626.765 | 0.034 | pass |
| tt | clock slew 2507 ps | Q rise, 39 fF, other output equal | transition | 164.526 | 164.521 | 0.004 | pass |
| tt | clock slew 2507 ps | Q rise, 39 fF, other output largest | delay | 626.158 | 626.124 | 0.034 | pass |
| tt | clock slew 2507 ps | Q rise, 39 fF, other output largest | transition | 164.496 | 164.485 | 0.010 | pass |
| tt | clock slew 2507 ps | Q rise, 39 fF, other output open | delay | 638.973 | 638.945 | 0.029 | pass |
| tt | clock slew 2507 ps | Q rise, 39 fF, other output open | transition | 164.518 | 164.510 | 0.008 | pass |
| tt | clock slew 2507 ps | Q rise, 300 fF, other output equal | delay | 1344.864 | 1344.840 | 0.024 | pass |
| tt | clock slew 2507 ps | Q rise, 300 fF, other output equal | transition | 1207.003 | 1207.001 | 0.002 | pass |
| tt | clock slew 2507 ps | Q rise, 300 fF, other output largest | delay | 1344.864 | 1344.840 | 0.024 | pass |
| tt | clock slew 2507 ps | Q rise, 300 fF, other output largest | transition | 1207.003 | 1207.001 | 0.002 | pass |
| tt | clock slew 2507 ps | Q rise, 300 fF, other output open | delay | 1357.815 | 1357.797 | 0.017 | pass |
| tt | clock slew 2507 ps | Q rise, 300 fF, other output open | transition | 1206.988 | 1206.991 | 0.003 | pass |
| tt | clock slew 2507 ps | Q_N fall, 1 fF, other output equal | delay | 481.123 | 481.126 | 0.003 | pass |
| tt | clock slew 2507 ps | Q_N fall, 1 fF, other output equal | transition | 39.627 | 39.611 | 0.016 | pass |
| tt | clock slew 2507 ps | Q_N fall, 1 fF, other output largest | delay | 481.184 | 481.185 | 0.001 | pass |
| tt | clock slew 2507 ps | Q_N fall, 1 fF, other output largest | transition | 39.570 | 39.547 | 0.023 | pass |
| tt | clock slew 2507 ps | Q_N fall, 1 fF, other output open | delay | 481.125 | 481.128 | 0.003 | pass |
| tt | clock slew 2507 ps | Q_N fall, 1 fF, other output open | transition | 39.631 | 39.616 | 0.016 | pass |
| tt | clock slew 2507 ps | Q_N fall, 39 fF, other output equal | delay | 615.000 | 614.987 | 0.013 | pass |
| tt | clock slew 2507 ps | Q_N fall, 39 fF, other output equal | transition | 142.210 | 142.172 | 0.038 | pass |
| tt | clock slew 2507 ps | Q_N fall, 39 fF, other output largest | delay | 615.143 | 615.130 | 0.013 | pass |
| tt | clock slew 2507 ps | Q_N fall, 39 fF, other output largest | transition | 142.209 | 142.173 | 0.036 | pass |
| tt | clock slew 2507 ps | Q_N fall, 39 fF, other output open | delay | 614.886 | 614.873 | 0.013 | pass |
| tt | clock slew 2507 ps | Q_N fall, 39 fF, other output open | transition | 142.860 | 142.811 | 0.049 | pass |
| tt | clock slew 2507 ps | Q_N fall, 300 fF, other output equal | delay | 1191.840 | 1191.832 | 0.008 | pass |
| tt | clock slew 2507 ps | Q_N fall, 300 fF, other output equal | transition | 901.494 | 901.493 | 0.001 | pass |
| tt | clock slew 2507 ps | Q_N fall, 300 fF, other output largest | delay | 1191.840 | 1191.832 | 0.008 | pass |
| tt | clock slew 2507 ps | Q_N fall, 300 fF, other output largest | transition | 901.494 | 901.493 | 0.001 | pass |
| tt | clock slew 2507 ps | Q_N fall, 300 fF, other output open | delay | 1191.747 | 1191.739 | 0.008 | pass |
| tt | clock slew 2507 ps | Q_N fall, 300 fF, other output open | transition | 901.496 | 901.494 | 0.002 | pass |
| tt | clock slew 2507 ps | Q_N rise, 1 fF, other output equal | delay | 433.162 | 433.157 | 0.005 | pass |
| tt | clock slew 2507 ps | Q_N rise, 1 fF, other output equal | transition | 24.618 | 24.589 | 0.029 | pass |
| tt | clock slew 2507 ps | Q_N rise, 1 fF, other output largest | delay | 433.127 | 433.121 | 0.007 | pass |
| tt | clock slew 2507 ps | Q_N rise, 1 fF, other output largest | transition | 24.556 | 24.509 | 0.046 | pass |
| tt | clock slew 2507 ps | Q_N rise, 1 fF, other output open | delay | 433.168 | 433.162 | 0.005 | pass |
| tt | clock slew 2507 ps | Q_N rise, 1 fF, other output open | transition | 24.626 | 24.597 | 0.029 | pass |
| tt | clock slew 2507 ps | Q_N rise, 39 fF, other output equal | delay | 558.936 | 558.907 | 0.029 | pass |
| tt | clock slew 2507 ps | Q_N rise, 39 fF, other output equal | transition | 168.904 | 168.884 | 0.020 | pass |
| tt | clock slew 2507 ps | Q_N rise, 39 fF, other output largest | delay | 558.994 | 558.965 | 0.029 | pass |
| tt | clock slew 2507 ps | Q_N rise, 39 fF, other output largest | transition | 168.916 | 168.894 | 0.022 | pass |
| tt | clock slew 2507 ps | Q_N rise, 39 fF, other output open | delay | 558.946 | 558.917 | 0.029 | pass |
| tt | clock slew 2507 ps | Q_N rise, 39 fF, other output open | transition | 169.314 | 169.291 | 0.023 | pass |
| tt | clock slew 2507 ps | Q_N rise, 300 fF, other output equal | delay | 1278.445 | 1278.426 | 0.019 | pass |
| tt | clock slew 2507 ps | Q_N rise, 300 fF, other output equal | transition | 1208.458 | 1208.457 | 0.001 | pass |
| tt | clock slew 2507 ps | Q_N rise, 300 fF, other output largest | delay | 1278.445 | 1278.426 | 0.019 | pass |
| tt | clock slew 2507 ps | Q_N rise, 300 fF, other output largest | transition | 1208.458 | 1208.457 | 0.001 | pass |
| tt | clock slew 2507 ps | Q_N rise, 300 fF, other output open | delay | 1278.423 | 1278.405 | 0.018 | pass |
| tt | clock slew 2507 ps | Q_N rise, 300 fF, other output open | transition | 1208.453 | 1208.454 | 0.000 | pass |
| tt | D 18.6 ps, clock 18.6 ps | hold fall | hold | -10.487 | -10.690 | 0.203 | pass |
| tt | D 18.6 ps, clock 18.6 ps | hold rise | hold | -18.864 | -18.677 | 0.188 | pass |
| tt | D 18.6 ps, clock 18.6 ps | setup fall | setup | 122.771 | 122.787 | 0.016 | pass |
| tt | D 18.6 ps, clock 18.6 ps | setup rise | setup | 117.295 | 117.337 | 0.042 | pass |
| tt | D 2507 ps, clock 2507 ps | hold fall | hold | -191.826 | -191.907 | 0.081 | pass |
| tt | D 2507 ps, clock 2507 ps | hold rise | hold | -233.652 | -233.477 | 0.175 | pass |
| tt | D 2507 ps, clock 2507 ps | setup fall | setup | 355.397 | 355.368 | 0.030 | pass |
| tt | D 2507 ps, clock 2507 ps | setup rise | setup | 332.165 | 332.162 | 0.003 | pass |
| aged_5y | clock slew 18.6 ps | Q fall, 1 fF, other output equal | delay | 181.314 | 181.322 | 0.008 | pass |
| aged_5y | clock slew 18.6 ps | Q fall, 1 fF, other output equal | transition | 17.223 | 17.184 | 0.039 | pass |
| aged_5y | clock slew 18.6 ps | Q fall, 1 fF, other output largest | delay | 175.650 | 175.654 | 0.004 | pass |
| aged_5y | clock slew 18.6 ps | Q fall, 1 fF, other output largest | transition | 16.186 | 16.121 | 0.065 | pass |
| aged_5y | clock slew 18.6 ps | Q fall, 1 fF, other output open | delay | 182.942 | 182.949 | 0.007 | pass |
| aged_5y | clock slew 18.6 ps | Q fall, 1 fF, other output open | transition | 16.940 | 16.890 | 0.050 | pass |
| aged_5y | clock slew 18.6 ps | Q fall, 39 fF, other output equal | delay | 278.007 | 278.046 | 0.039 | pass |
| aged_5y | clock slew 18.6 ps | Q fall, 39 fF, other output equal | transition | 142.538 | 142.516 | 0.022 | pass |
| aged_5y | clock slew 18.6 ps | Q fall, 39 fF, other output largest | delay | 277.438 | 277.478 | 0.040 | pass |
| aged_5y | clock slew 18.6 ps | Q fall, 39 fF, other output largest | transition | 142.489 | 142.470 | 0.019 | pass |
| aged_5y | clock slew 18.6 ps | Q fall, 39 fF, other output open | delay | 284.970 | 285.014 | 0.044 | pass |
| aged_5y | clock slew 18.6 ps | Q fall, 39 fF, other output open | transition | 142.564 | 142.549 | 0.015 | pass |
| aged_5y | clock slew 18.6 ps | Q fall, 300 fF, other output equal | delay | 934.277 | 934.318 | 0.042 | pass |
| aged_5y | clock slew 18.6 ps | Q fall, 300 fF, other output equal | transition | 1034.217 | 1034.217 | 0.001 | pass |
| aged_5y | clock slew 18.6 ps | Q fall, 300 fF, other output largest | delay | 934.277 | 934.318 | 0.042 | pass |
| aged_5y | clock slew 18.6 ps | Q fall, 300 fF, other output largest | transition | 1034.217 | 1034.217 | 0.001 | pass |
| aged_5y | clock slew 18.6 ps | Q fall, 300 fF, other output open | delay | 941.578 | 941.627 | 0.048 | pass |
| aged_5y | clock slew 18.6 ps | Q fall, 300 fF, other output open | transition | 1034.230 | 1034.229 | 0.001 | pass |
| aged_5y | clock slew 18.6 ps | Q rise, 1 fF, other output equal | delay | 203.890 | 203.905 | 0.016 | pass |
| aged_5y | clock slew 18.6 ps | Q rise, 1 fF, other output equal | transition | 21.704 | 21.684 | 0.020 | pass |
| aged_5y | clock slew 18.6 ps | Q rise, 1 fF, other output largest | delay | 193.589 | 193.598 | 0.009 | pass |
| aged_5y | clock slew 18.6 ps | Q rise, 1 fF, other output largest | transition | 19.227 | 19.161 | 0.066 | pass |
| aged_5y | clock slew 18.6 ps | Q rise, 1 fF, other output open | delay | 206.597 | 206.607 | 0.010 | pass |
| aged_5y | clock slew 18.6 ps | Q rise, 1 fF, other output open | transition | 20.895 | 20.833 | 0.061 | pass |
| aged_5y | clock slew 18.6 ps | Q rise, 39 fF, other output equal | delay | 314.635 | 314.690 | 0.055 | pass |
| aged_5y | clock slew 18.6 ps | Q rise, 39 fF, other output equal | transition | 181.115 | 181.112 | 0.003 | pass |
| aged_5y | clock slew 18.6 ps | Q rise, 39 fF, other output largest | delay | 313.734 | 313.792 | 0.058 | pass |
| aged_5y | clock slew 18.6 ps | Q rise, 39 fF, other output largest | transition | 181.062 | 181.048 | 0.013 | pass |
| aged_5y | clock slew 18.6 ps | Q rise, 39 fF, other output open | delay | 326.878 | 326.939 | 0.061 | pass |
| aged_5y | clock slew 18.6 ps | Q rise, 39 fF, other output open | transition | 181.131 | 181.127 | 0.004 | pass |
| aged_5y | clock slew 18.6 ps | Q rise, 300 fF, other output equal | delay | 1108.085 | 1108.146 | 0.061 | pass |
| aged_5y | clock slew 18.6 ps | Q rise, 300 fF, other output equal | transition | 1328.369 | 1328.367 | 0.002 | pass |
| aged_5y | clock slew 18.6 ps | Q rise, 300 fF, other output largest | delay | 1108.085 | 1108.146 | 0.061 | pass |
| aged_5y | clock slew 18.6 ps | Q rise, 300 fF, other output largest | transition | 1328.369 | 1328.367 | 0.002 | pass |
| aged_5y | clock slew 18.6 ps | Q rise, 300 fF, other output open | delay | 1120.940 | 1121.009 | 0.069 | pass |
| aged_5y | clock slew 18.6 ps | Q rise, 300 fF, other output open | transition | 1328.377 | 1328.375 | 0.002 | pass |
| aged_5y | clock slew 18.6 ps | Q_N fall, 1 fF, other output equal | delay | 155.791 | 155.806 | 0.015 | pass |
| aged_5y | clock slew 18.6 ps | Q_N fall, 1 fF, other output equal | transition | 36.107 | 36.084 | 0.023 | pass |
| aged_5y | clock slew 18.6 ps | Q_N fall, 1 fF, other output largest | delay | 155.260 | 155.277 | 0.017 | pass |
| aged_5y | clock slew 18.6 ps | Q_N fall, 1 fF, other output largest | transition | 35.880 | 35.873 | 0.008 | pass |
| aged_5y | clock slew 18.6 ps | Q_N fall, 1 fF, other output open | delay | 155.794 | 155.810 | 0.015 | pass |
| aged_5y | clock slew 18.6 ps | Q_N fall, 1 fF, other output open | transition | 36.118 | 36.095 | 0.023 | pass |
| aged_5y | clock slew 18.6 ps | Q_N fall, 39 fF, other output equal | delay | 306.013 | 306.094 | 0.080 | pass |
| aged_5y | clock slew 18.6 ps | Q_N fall, 39 fF, other output equal | transition | 167.462 | 167.426 | 0.036 | pass |
| aged_5y | clock slew 18.6 ps | Q_N fall, 39 fF, other output largest | delay | 305.733 | 305.813 | 0.080 | pass |
| aged_5y | clock slew 18.6 ps | Q_N fall, 39 fF, other output largest | transition | 167.466 | 167.431 | 0.035 | pass |
| aged_5y | clock slew 18.6 ps | Q_N fall, 39 fF, other output open | delay | 305.908 | 305.989 | 0.080 | pass |
| aged_5y | clock slew 18.6 ps | Q_N fall, 39 fF, other output open | transition | 168.130 | 168.094 | 0.036 | pass |
| aged_5y | clock slew 18.6 ps | Q_N fall, 300 fF, other output equal | delay | 993.103 | 993.187 | 0.084 | pass |
| aged_5y | clock slew 18.6 ps | Q_N fall, 300 fF, other output equal | transition | 1081.483 | 1081.481 | 0.002 | pass |
| aged_5y | clock slew 18.6 ps | Q_N fall, 300 fF, other output largest | delay | 993.103 | 993.187 | 0.084 | pass |
| aged_5y | clock slew 18.6 ps | Q_N fall, 300 fF, other output largest | transition | 1081.483 | 1081.481 | 0.002 | pass |
| aged_5y | clock slew 18.6 ps | Q_N fall, 300 fF, other output open | delay | 992.995 | 993.079 | 0.084 | pass |
| aged_5y | clock slew 18.6 ps | Q_N fall, 300 fF, other output open | transition | 1081.488 | 1081.487 | 0.001 | pass |
| aged_5y | clock slew 18.6 ps | Q_N rise, 1 fF, other output equal | delay | 139.675 | 139.685 | 0.010 | pass |
| aged_5y | clock slew 18.6 ps | Q_N rise, 1 fF, other output equal | transition | 27.816 | 27.772 | 0.045 | pass |
| aged_5y | clock slew 18.6 ps | Q_N rise, 1 fF, other output largest | delay | 139.333 | 139.343 | 0.010 | pass |
| aged_5y | clock slew 18.6 ps | Q_N rise, 1 fF, other output largest | transition | 27.584 | 27.543 | 0.041 | pass |
| aged_5y | clock slew 18.6 ps | Q_N rise, 1 fF, other output open | delay | 139.682 | 139.692 | 0.010 | pass |
| aged_5y | clock slew 18.6 ps | Q_N rise, 1 fF, other output open | transition | 27.827 | 27.782 | 0.045 | pass |
| aged_5y | clock slew 18.6 ps | Q_N rise, 39 fF, other output equal | delay | 281.291 | 281.353 | 0.062 | pass |
| aged_5y | clock slew 18.6 ps | Q_N rise, 39 fF, other output equal | transition | 189.251 | 189.232 | 0.018 | pass |
| aged_5y | clock slew 18.6 ps | Q_N rise, 39 fF, other output largest | delay | 281.064 | 281.124 | 0.060 | pass |
| aged_5y | clock slew 18.6 ps | Q_N rise, 39 fF, other output largest | transition | 189.255 | 189.236 | 0.019 | pass |
| aged_5y | clock slew 18.6 ps | Q_N rise, 39 fF, other output open | delay | 281.283 | 281.344 | 0.062 | pass |
| aged_5y | clock slew 18.6 ps | Q_N rise, 39 fF, other output open | transition | 189.722 | 189.699 | 0.023 | pass |
| aged_5y | clock slew 18.6 ps | Q_N rise, 300 fF, other output equal | delay | 1090.859 | 1090.925 | 0.065 | pass |
| aged_5y | clock slew 18.6 ps | Q_N rise, 300 fF, other output equal | transition | 1353.444 | 1353.442 | 0.002 | pass |
| aged_5y | clock slew 18.6 ps | Q_N rise, 300 fF, other output largest | delay | 1090.859 | 1090.925 | 0.065 | pass |
| aged_5y | clock slew 18.6 ps | Q_N rise, 300 fF, other output largest | transition | 1353.444 | 1353.442 | 0.002 | pass |
| aged_5y | clock slew 18.6 ps | Q_N rise, 300 fF, other output open | delay | 1090.810 | 1090.875 | 0.065 | pass |
| aged_5y | clock slew 18.6 ps | Q_N rise, 300 fF, other output open | transition | 1353.451 | 1353.449 | 0.002 | pass |
| aged_5y | clock slew 2507 ps | Q fall, 1 fF, other output equal | delay | 604.269 | 604.263 | 0.005 | pass |
| aged_5y | clock slew 2507 ps | Q fall, 1 fF, other output equal | transition | 17.175 | 17.156 | 0.019 | pass |
| aged_5y | clock slew 2507 ps | Q fall, 1 fF, other output largest | delay | 598.962 | 598.952 | 0.011 | pass |
| aged_5y | clock slew 2507 ps | Q fall, 1 fF, other output largest | transition | 16.160 | 16.110 | 0.050 | pass |
| aged_5y | clock slew 2507 ps | Q fall, 1 fF, other output open | delay | 605.900 | 605.894 | 0.006 | pass |
| aged_5y | clock slew 2507 ps | Q fall, 1 fF, other output open | transition | 16.892 | 16.859 | 0.033 | pass |
| aged_5y | clock slew 2507 ps | Q fall, 39 fF, other output equal | delay | 701.127 | 701.085 | 0.042 | pass |
| aged_5y | clock slew 2507 ps | Q fall, 39 fF, other output equal | transition | 142.529 | 142.508 | 0.021 | pass |
| aged_5y | clock slew 2507 ps | Q fall, 39 fF, other output largest | delay | 700.795 | 700.754 | 0.042 | pass |
| aged_5y | clock slew 2507 ps | Q fall, 39 fF, other output largest | transition | 142.484 | 142.463 | 0.021 | pass |
| aged_5y | clock slew 2507 ps | Q fall, 39 fF, other output open | delay | 708.107 | 708.070 | 0.037 | pass |
| aged_5y | clock slew 2507 ps | Q fall, 39 fF, other output open | transition | 142.560 | 142.544 | 0.016 | pass |
| aged_5y | clock slew 2507 ps | Q fall, 300 fF, other output equal | delay | 1357.640 | 1357.602 | 0.039 | pass |
| aged_5y | clock slew 2507 ps | Q fall, 300 fF, other output equal | transition | 1034.218 | 1034.216 | 0.002 | pass |
| aged_5y | clock slew 2507 ps | Q fall, 300 fF, other output largest | delay | 1357.640 | 1357.602 | 0.039 | pass |
| aged_5y | clock slew 2507 ps | Q fall, 300 fF, other output largest | transition | 1034.218 | 1034.216 | 0.002 | pass |
| aged_5y | clock slew 2507 ps | Q fall, 300 fF, other output open | delay | 1364.978 | 1364.945 | 0.033 | pass |
| aged_5y | clock slew 2507 ps | Q fall, 300 fF, other output open | transition | 1034.230 | 1034.229 | 0.001 | pass |
| aged_5y | clock slew 2507 ps | Q rise, 1 fF, other output equal | delay | 669.431 | 669.432 | 0.001 | pass |
| aged_5y | clock slew 2507 ps | Q rise, 1 fF, other output equal | transition | 23.654 | 23.623 | 0.031 | pass |
| aged_5y | clock slew 2507 ps | Q rise, 1 fF, other output largest | delay | 656.893 | 656.888 | 0.005 | pass |
| aged_5y | clock slew 2507 ps | Q rise, 1 fF, other output largest | transition | 20.839 | 20.780 | 0.059 | pass |
| aged_5y | clock slew 2507 ps | Q rise, 1 fF, other output open | delay | 672.890 | 672.891 | 0.001 | pass |
| aged_5y | clock slew 2507 ps | Q rise, 1 fF, other output open | transition | 22.534 | 22.475 | 0.059 | pass |
| aged_5y | clock slew 2507 ps | Q rise, 39 fF, other output equal | delay | 778.242 | 778.215 | 0.027 | pass |
| aged_5y | clock slew 2507 ps | Q rise, 39 fF, other output equal | transition | 181.219 | 181.208 | 0.010 | pass |
| aged_5y | clock slew 2507 ps | Q rise, 39 fF, other output largest | delay | 777.392 | 777.366 | 0.026 | pass |
| aged_5y | clock slew 2507 ps | Q rise, 39 fF, other output largest | transition | 181.153 | 181.147 | 0.007 | pass |
| aged_5y | clock slew 2507 ps | Q rise, 39 fF, other output open | delay | 793.693 | 793.671 | 0.022 | pass |
| aged_5y | clock slew 2507 ps | Q rise, 39 fF, other output open | transition | 181.205 | 181.202 | 0.002 | pass |
| aged_5y | clock slew 2507 ps | Q rise, 300 fF, other output equal | delay | 1571.848 | 1571.829 | 0.019 | pass |
| aged_5y | clock slew 2507 ps | Q rise, 300 fF, other output equal | transition | 1328.368 | 1328.367 | 0.000 | pass |
| aged_5y | clock slew 2507 ps | Q rise, 300 fF, other output largest | delay | 1571.848 | 1571.829 | 0.019 | pass |
| aged_5y | clock slew 2507 ps | Q rise, 300 fF, other output largest | transition | 1328.368 | 1328.367 | 0.000 | pass |
| aged_5y | clock slew 2507 ps | Q rise, 300 fF, other output open | delay | 1588.206 | 1588.191 | 0.015 | pass |
| aged_5y | clock slew 2507 ps | Q rise, 300 fF, other output open | transition | 1328.377 | 1328.376 | 0.001 | pass |
| aged_5y | clock slew 2507 ps | Q_N fall, 1 fF, other output equal | delay | 616.573 | 616.575 | 0.002 | pass |
| aged_5y | clock slew 2507 ps | Q_N fall, 1 fF, other output equal | transition | 47.916 | 47.906 | 0.011 | pass |
| aged_5y | clock slew 2507 ps | Q_N fall, 1 fF, other output largest | delay | 616.525 | 616.527 | 0.003 | pass |
| aged_5y | clock slew 2507 ps | Q_N fall, 1 fF, other output largest | transition | 47.827 | 47.817 | 0.011 | pass |
| aged_5y | clock slew 2507 ps | Q_N fall, 1 fF, other output open | delay | 616.577 | 616.579 | 0.002 | pass |
| aged_5y | clock slew 2507 ps | Q_N fall, 1 fF, other output open | transition | 47.927 | 47.916 | 0.011 | pass |
| aged_5y | clock slew 2507 ps | Q_N fall, 39 fF, other output equal | delay | 773.894 | 773.885 | 0.009 | pass |
| aged_5y | clock slew 2507 ps | Q_N fall, 39 fF, other output equal | transition | 169.645 | 169.610 | 0.035 | pass |
| aged_5y | clock slew 2507 ps | Q_N fall, 39 fF, other output largest | delay | 773.988 | 773.979 | 0.009 | pass |
| aged_5y | clock slew 2507 ps | Q_N fall, 39 fF, other output largest | transition | 169.662 | 169.626 | 0.036 | pass |
| aged_5y | clock slew 2507 ps | Q_N fall, 39 fF, other output open | delay | 773.725 | 773.716 | 0.009 | pass |
| aged_5y | clock slew 2507 ps | Q_N fall, 39 fF, other output open | transition | 170.403 | 170.373 | 0.031 | pass |
| aged_5y | clock slew 2507 ps | Q_N fall, 300 fF, other output equal | delay | 1462.090 | 1462.085 | 0.005 | pass |
| aged_5y | clock slew 2507 ps | Q_N fall, 300 fF, other output equal | transition | 1081.601 | 1081.599 | 0.003 | pass |
| aged_5y | clock slew 2507 ps | Q_N fall, 300 fF, other output largest | delay | 1462.090 | 1462.085 | 0.005 | pass |
| aged_5y | clock slew 2507 ps | Q_N fall, 300 fF, other output largest | transition | 1081.601 | 1081.599 | 0.003 | pass |
| aged_5y | clock slew 2507 ps | Q_N fall, 300 fF, other output open | delay | 1461.918 | 1461.912 | 0.005 | pass |
| aged_5y | clock slew 2507 ps | Q_N fall, 300 fF, other output open | transition | 1081.608 | 1081.605 | 0.003 | pass |
| aged_5y | clock slew 2507 ps | Q_N rise, 1 fF, other output equal | delay | 562.749 | 562.744 | 0.005 | pass |
| aged_5y | clock slew 2507 ps | Q_N rise, 1 fF, other output equal | transition | 27.882 | 27.846 | 0.036 | pass |
| aged_5y | clock slew 2507 ps | Q_N rise, 1 fF, other output largest | delay | 562.684 | 562.679 | 0.005 | pass |
| aged_5y | clock slew 2507 ps | Q_N rise, 1 fF, other output largest | transition | 27.780 | 27.745 | 0.034 | pass |
| aged_5y | clock slew 2507 ps | Q_N rise, 1 fF, other output open | delay | 562.756 | 562.751 | 0.005 | pass |
| aged_5y | clock slew 2507 ps | Q_N rise, 1 fF, other output open | transition | 27.893 | 27.856 | 0.036 | pass |
| aged_5y | clock slew 2507 ps | Q_N rise, 39 fF, other output equal | delay | 704.145 | 704.124 | 0.021 | pass |
| aged_5y | clock slew 2507 ps | Q_N rise, 39 fF, other output equal | transition | 189.195 | 189.178 | 0.017 | pass |
| aged_5y | clock slew 2507 ps | Q_N rise, 39 fF, other output largest | delay | 704.208 | 704.187 | 0.021 | pass |
| aged_5y | clock slew 2507 ps | Q_N rise, 39 fF, other output largest | transition | 189.227 | 189.208 | 0.019 | pass |
| aged_5y | clock slew 2507 ps | Q_N rise, 39 fF, other output open | delay | 704.133 | 704.112 | 0.021 | pass |
| aged_5y | clock slew 2507 ps | Q_N rise, 39 fF, other output open | transition | 189.668 | 189.647 | 0.021 | pass |
| aged_5y | clock slew 2507 ps | Q_N rise, 300 fF, other output equal | delay | 1514.015 | 1513.998 | 0.017 | pass |
| aged_5y | clock slew 2507 ps | Q_N rise, 300 fF, other output equal | transition | 1353.424 | 1353.423 | 0.001 | pass |
| aged_5y | clock slew 2507 ps | Q_N rise, 300 fF, other output largest | delay | 1514.015 | 1513.998 | 0.017 | pass |
| aged_5y | clock slew 2507 ps | Q_N rise, 300 fF, other output largest | transition | 1353.424 | 1353.423 | 0.001 | pass |
| aged_5y | clock slew 2507 ps | Q_N rise, 300 fF, other output open | delay | 1513.962 | 1513.945 | 0.017 | pass |
| aged_5y | clock slew 2507 ps | Q_N rise, 300 fF, other output open | transition | 1353.431 | 1353.430 | 0.001 | pass |
| aged_5y | D 18.6 ps, clock 18.6 ps | hold fall | hold | -5.514 | -5.573 | 0.058 | pass |
| aged_5y | D 18.6 ps, clock 18.6 ps | hold rise | hold | -18.984 | -18.854 | 0.130 | pass |
| aged_5y | D 18.6 ps, clock 18.6 ps | setup fall | setup | 135.501 | 135.470 | 0.030 | pass |
| aged_5y | D 18.6 ps, clock 18.6 ps | setup rise | setup | 161.635 | 161.650 | 0.015 | pass |
| aged_5y | D 2507 ps, clock 2507 ps | hold fall | hold | -3.421 | -3.316 | 0.105 | pass |
| aged_5y | D 2507 ps, clock 2507 ps | hold rise | hold | -393.110 | -392.951 | 0.159 | pass |
| aged_5y | D 2507 ps, clock 2507 ps | setup fall | setup | 230.998 | 230.964 | 0.034 | pass |
| aged_5y | D 2507 ps, clock 2507 ps | setup rise | setup | 554.903 | 554.994 | 0.091 | pass |

### Inputs

| input | sha256 |
|---|---|
| cell and corners of the run | 417e9bfd18109d972662e2b8c5b0d4def30cb089b53bc2dbdf19eea0fab4d06c |
| cells/cells.toml sg13g2_dfrbp_1 | 3d3d7445c2f8d989d83da0f28496e7a61828de915f53cbc8614713492d0e3775 |
| constraint seeds from build/char | f31aabbd3ee555ad45fc39a7bac69a1d372651c2579f2d75a56aa1c9aacc5243 |
| decks/constraint.sp | e7855df74cf18a3537155bce0845a71366586d48fc77dd3f3e869a93ca59e0f5 |
| decks/delay.sp | bdb05109818a39be590f3ad2d6a34d391314c559b2819b2ca07f4db105292022 |
| ihp-sg13g2/libs.tech/ngspice/.spiceinit | 56ec1880a943fa481c3c321d62857b6240387e39d5aa8ded403835c34edb515d |
| ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib | 03d505847c880d233b341be115a1e5460edf4d8e9b3e8a7df791a52fa4455d67 |
| ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib | 124c48af28aee8f4788170b50dbb4d798e7d830c6bb37516f749e16f676fa9db |
| ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib | cbf10b8453a18bb70b8ad0d6e40faa0937338e699b5460947a94900db6c92a6e |
| ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi | 37dc1bb9510286e809eb51f4b117c0f51e8fbeef619bad60f3ea8ef7a709ca2a |
| ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi | add1dc35586fa22dd39a8d26ac854abc19e88a29bc35fee9f57fe55cdffcae5c |
| ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi | cc15b81ea32dd369747ed7b68277e361772600ef099c897d966b71fc4b991c4d |
| ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi | 1cf1f80146b6768250d50075c8f56d60b67e01f68648dd267e83d8aaaa94c0e6 |
| indexes and thresholds | debd215fbe79996543dc253a0df55d60eb5a21000a0bcd421bf30feaf9a58439 |
| netlist aged_5y sg13g2_dfrbp_1 | f011272117c7ba25bbef462c013020b6d4ba6606b1b301c10f1ff50e7448d0cd |
| netlist tt sg13g2_dfrbp_1 | 4dcbad67ae897d85be3472df1ef3cdf68935e1aaf9762a98e772559ea1c95169 |
| ngspice version | fcecebe16697e1e88431d74c03077aedfae5d702661a3fed1cc0638512bfee8c |
| twilight/cells.py | 5551885fb0d08d120917ee1b1a60bbf076c79a63b4abd5e2a70fd17b8cc9f1a6 |
| twilight/characterise/capacitance.py | dd5da9665e083400fac6f8c9aaf96c680fe5a8fc95c4b7a1aedf47e69c8db719 |
| twilight/characterise/clear.py | 4255768c592844912188b118188abeb9241795e1f87fdb0ff9c2ed9241b5471a |
| twilight/characterise/corners.py | bc5013a18ccb1713b495295f10d4305e1488bae730bbce4dd93cefafa410618c |
| twilight/characterise/decks.py | 0de81bf3059f6ee76d86bd7e271c4d61e11cd09798423ef8b2221f152d0857d2 |
| twilight/characterise/delay.py | 760d69e1cd96a7bd45eab3f0cbb1197e310ebb2aac2baac7d517148e87ebafea |
| twilight/characterise/inputs.py | 80499c0ddca49362a4777c8e7eeb6ded18eb3659a1e5ed0cb87687d82679dd62 |
| twilight/characterise/jobs.py | d5792de25a6585e245ab13166362975e58c8f054494f2328434733faed54a2c8 |
| twilight/characterise/setup_hold.py | a596e03bf86bc6f87863700ca22f1326aa7cb87e78672ecad043f9c4d1cfc13d |
| twilight/constraint.py | 96bcd36c20aad31f2364227b9c2f4bb68ae85f90d1562958b8305ea1b37e0213 |
| twilight/kit.py | 97883e28f1d98c9b24255b9f2359d71472b56d13dae6865c94d7be2e67dad8da |
| twilight/netlist.py | b2599a25cfc1a493d02878ed31bdab46a0feea0b3f3ab3b6573297e06a70ce07 |
| twilight/spice.py | e2647e2f3c9ad8d48a59bbd8a7fc2367978e464acdc9a23d6fd94259be996d44 |
| twilight/step_error.py | 752f6133adcc269fd9eefec8c578b0bd832f44719e4db2ae5179841d2aac45de |
| twilight/waveform.py | 1bf83f5c5658e73d60fca4ed9d8a32109fe0ac9be96bd47979657066ca6ca692 |

## sg13g2_dfrbpq_1

Made by `make lib` build 20261225T015946Z-dc3727d: `twilight checks step-error --cell sg13g2_dfrbpq_1 --corners tt aged_5y`, from ngspice runs in build/runs/CELL/CORNER/step_error.

<!-- inputs sha256: ccd4af6f5a1522caf17ce6ca83cdf71f4ee6acb7b46e5c875a1ade9933c5bec2, verdict: PASS -->

| quantity | worst error (ps) | bound (ps) |
|---|---|---|
| delay | 0.061 | 0.2 |
| hold | 0.241 | 0.3 |
| setup | 0.065 | 0.3 |
| transition | 0.071 | 0.2 |

| corner | point | figure | quantity | ours (ps) | 1 ps step (ps) | error (ps) | verdict |
|---|---|---|---|---|---|---|---|
| tt | clock slew 18.6 ps | Q fall, 1 fF, other output open | delay | 141.424 | 141.419 | 0.005 | pass |
| tt | clock slew 18.6 ps | Q fall, 1 fF, other output open | transition | 13.913 | 13.895 | 0.018 | pass |
| tt | clock slew 18.6 ps | Q fall, 39 fF, other output open | delay | 230.285 | 230.284 | 0.001 | pass |
| tt | clock slew 18.6 ps | Q fall, 39 fF, other output open | transition | 123.621 | 123.621 | 0.000 | pass |
| tt | clock slew 18.6 ps | Q fall, 300 fF, other output open | delay | 802.290 | 802.295 | 0.004 | pass |
| tt | clock slew 18.6 ps | Q fall, 300 fF, other output open | transition | 897.948 | 897.955 | 0.007 | pass |
| tt | clock slew 18.6 ps | Q rise, 1 fF, other output open | delay | 146.477 | 146.478 | 0.001 | pass |
| tt | clock slew 18.6 ps | Q rise, 1 fF, other output open | transition | 16.459 | 16.410 | 0.050 | pass |
| tt | clock slew 18.6 ps | Q rise, 39 fF, other output open | delay | 255.053 | 255.097 | 0.044 | pass |
| tt | clock slew 18.6 ps | Q rise, 39 fF, other output open | transition | 164.299 | 164.297 | 0.002 | pass |
| tt | clock slew 18.6 ps | Q rise, 300 fF, other output open | delay | 973.534 | 973.578 | 0.045 | pass |
| tt | clock slew 18.6 ps | Q rise, 300 fF, other output open | transition | 1206.983 | 1206.991 | 0.007 | pass |
| tt | clock slew 2507 ps | Q fall, 1 fF, other output open | delay | 449.602 | 449.589 | 0.012 | pass |
| tt | clock slew 2507 ps | Q fall, 1 fF, other output open | transition | 13.914 | 13.867 | 0.047 | pass |
| tt | clock slew 2507 ps | Q fall, 39 fF, other output open | delay | 538.478 | 538.423 | 0.055 | pass |
| tt | clock slew 2507 ps | Q fall, 39 fF, other output open | transition | 123.625 | 123.606 | 0.020 | pass |
| tt | clock slew 2507 ps | Q fall, 300 fF, other output open | delay | 1110.551 | 1110.503 | 0.048 | pass |
| tt | clock slew 2507 ps | Q fall, 300 fF, other output open | transition | 897.952 | 897.955 | 0.002 | pass |
| tt | clock slew 2507 ps | Q rise, 1 fF, other output open | delay | 486.937 | 486.934 | 0.003 | pass |
| tt | clock slew 2507 ps | Q rise, 1 fF, other output open | transition | 18.337 | 18.266 | 0.071 | pass |
| tt | clock slew 2507 ps | Q rise, 39 fF, other output open | delay | 595.952 | 595.929 | 0.023 | pass |
| tt | clock slew 2507 ps | Q rise, 39 fF, other output open | transition | 164.419 | 164.402 | 0.017 | pass |
| tt | clock slew 2507 ps | Q rise, 300 fF, other output open | delay | 1314.731 | 1314.715 | 0.016 | pass |
| tt | clock slew 2507 ps | Q rise, 300 fF, other output open | transition | 1206.991 | 1206.991 | 0.000 | pass |
| tt | D 18.6 ps, clock 18.6 ps | hold fall | hold | -9.638 | -9.878 | 0.239 | pass |
| tt | D 18.6 ps, clock 18.6 ps | hold rise | hold | -26.530 | -26.364 | 0.166 | pass |
| tt | D 18.6 ps, clock 18.6 ps | setup fall | setup | 120.677 | 120.712 | 0.035 | pass |
| tt | D 18.6 ps, clock 18.6 ps | setup rise | setup | 116.257 | 116.322 | 0.065 | pass |
| tt | D 2507 ps, clock 2507 ps | hold fall | hold | -156.258 | -156.348 | 0.089 | pass |
| tt | D 2507 ps, clock 2507 ps | hold rise | hold | -242.937 | -242.696 | 0.241 | pass |
| tt | D 2507 ps, clock 2507 ps | setup fall | setup | 352.064 | 352.088 | 0.024 | pass |
| tt | D 2507 ps, clock 2507 ps | setup rise | setup | 327.857 | 327.842 | 0.015 | pass |
| aged_5y | clock slew 18.6 ps | Q fall, 1 fF, other output open | delay | 161.509 | 161.510 | 0.001 | pass |
| aged_5y | clock slew 18.6 ps | Q fall, 1 fF, other output open | transition | 15.728 | 15.667 | 0.061 | pass |
| aged_5y | clock slew 18.6 ps | Q fall, 39 fF, other output open | delay | 262.893 | 262.922 | 0.028 | pass |
| aged_5y | clock slew 18.6 ps | Q fall, 39 fF, other output open | transition | 142.371 | 142.352 | 0.019 | pass |
| aged_5y | clock slew 18.6 ps | Q fall, 300 fF, other output open | delay | 919.531 | 919.565 | 0.033 | pass |
| aged_5y | clock slew 18.6 ps | Q fall, 300 fF, other output open | transition | 1034.202 | 1034.200 | 0.002 | pass |
| aged_5y | clock slew 18.6 ps | Q rise, 1 fF, other output open | delay | 166.712 | 166.717 | 0.005 | pass |
| aged_5y | clock slew 18.6 ps | Q rise, 1 fF, other output open | transition | 18.297 | 18.234 | 0.063 | pass |
| aged_5y | clock slew 18.6 ps | Q rise, 39 fF, other output open | delay | 286.453 | 286.508 | 0.055 | pass |
| aged_5y | clock slew 18.6 ps | Q rise, 39 fF, other output open | transition | 180.916 | 180.909 | 0.007 | pass |
| aged_5y | clock slew 18.6 ps | Q rise, 300 fF, other output open | delay | 1080.468 | 1080.529 | 0.061 | pass |
| aged_5y | clock slew 18.6 ps | Q rise, 300 fF, other output open | transition | 1328.321 | 1328.319 | 0.002 | pass |
| aged_5y | clock slew 2507 ps | Q fall, 1 fF, other output open | delay | 582.185 | 582.175 | 0.010 | pass |
| aged_5y | clock slew 2507 ps | Q fall, 1 fF, other output open | transition | 15.673 | 15.635 | 0.039 | pass |
| aged_5y | clock slew 2507 ps | Q fall, 39 fF, other output open | delay | 683.688 | 683.643 | 0.044 | pass |
| aged_5y | clock slew 2507 ps | Q fall, 39 fF, other output open | transition | 142.346 | 142.335 | 0.012 | pass |
| aged_5y | clock slew 2507 ps | Q fall, 300 fF, other output open | delay | 1340.510 | 1340.470 | 0.040 | pass |
| aged_5y | clock slew 2507 ps | Q fall, 300 fF, other output open | transition | 1034.202 | 1034.200 | 0.002 | pass |
| aged_5y | clock slew 2507 ps | Q rise, 1 fF, other output open | delay | 623.696 | 623.694 | 0.003 | pass |
| aged_5y | clock slew 2507 ps | Q rise, 1 fF, other output open | transition | 20.856 | 20.797 | 0.059 | pass |
| aged_5y | clock slew 2507 ps | Q rise, 39 fF, other output open | delay | 744.202 | 744.184 | 0.019 | pass |
| aged_5y | clock slew 2507 ps | Q rise, 39 fF, other output open | transition | 181.079 | 181.062 | 0.017 | pass |
| aged_5y | clock slew 2507 ps | Q rise, 300 fF, other output open | delay | 1538.635 | 1538.620 | 0.015 | pass |
| aged_5y | clock slew 2507 ps | Q rise, 300 fF, other output open | transition | 1328.322 | 1328.319 | 0.002 | pass |
| aged_5y | D 18.6 ps, clock 18.6 ps | hold fall | hold | -4.941 | -5.018 | 0.077 | pass |
| aged_5y | D 18.6 ps, clock 18.6 ps | hold rise | hold | -25.054 | -24.878 | 0.176 | pass |
| aged_5y | D 18.6 ps, clock 18.6 ps | setup fall | setup | 133.691 | 133.700 | 0.009 | pass |
| aged_5y | D 18.6 ps, clock 18.6 ps | setup rise | setup | 160.550 | 160.572 | 0.022 | pass |
| aged_5y | D 2507 ps, clock 2507 ps | hold fall | hold | 36.437 | 36.443 | 0.006 | pass |
| aged_5y | D 2507 ps, clock 2507 ps | hold rise | hold | -404.598 | -404.451 | 0.146 | pass |
| aged_5y | D 2507 ps, clock 2507 ps | setup fall | setup | 228.407 | 228.408 | 0.001 | pass |
| aged_5y | D 2507 ps, clock 2507 ps | setup rise | setup | 551.439 | 551.498 | 0.059 | pass |

### Inputs

| input | sha256 |
|---|---|
| cell and corners of the run | 3fc272e1fd38e894c430a5a33eaea6782d72407289e1aa9d0cca55d0feb9158c |
| cells/cells.toml sg13g2_dfrbpq_1 | 5d4535f816c3e1e56480b08b6053d69b20f20b5143934ee224890358b35fd5da |
| constraint seeds from build/char | 09cb10498bab7286107dd10e546d858385b5607a0dfa1c4e2a4e6ca241ad416c |
| decks/constraint.sp | e7855df74cf18a3537155bce0845a71366586d48fc77dd3f3e869a93ca59e0f5 |
| decks/delay.sp | bdb05109818a39be590f3ad2d6a34d391314c559b2819b2ca07f4db105292022 |
| ihp-sg13g2/libs.tech/ngspice/.spiceinit | 56ec1880a943fa481c3c321d62857b6240387e39d5aa8ded403835c34edb515d |
| ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib | 03d505847c880d233b341be115a1e5460edf4d8e9b3e8a7df791a52fa4455d67 |
| ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib | 124c48af28aee8f4788170b50dbb4d798e7d830c6bb37516f749e16f676fa9db |
| ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib | cbf10b8453a18bb70b8ad0d6e40faa0937338e699b5460947a94900db6c92a6e |
| ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi | 37dc1bb9510286e809eb51f4b117c0f51e8fbeef619bad60f3ea8ef7a709ca2a |
| ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi | add1dc35586fa22dd39a8d26ac854abc19e88a29bc35fee9f57fe55cdffcae5c |
| ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi | cc15b81ea32dd369747ed7b68277e361772600ef099c897d966b71fc4b991c4d |
| ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi | 1cf1f80146b6768250d50075c8f56d60b67e01f68648dd267e83d8aaaa94c0e6 |
| indexes and thresholds | 09a51e048bcdfee04005c184cc4b308b7b91eef1fd17cf6996b7d316bf222be7 |
| netlist aged_5y sg13g2_dfrbpq_1 | 67f3914f41af29d3a1a0fd246654c0320d8b7626d5f335c8926c595230ea6d61 |
| netlist tt sg13g2_dfrbpq_1 | 3193e42f4d950bda6cae81793845faa56c2a90d0d1998f4ac5397b8a4a2ad57c |
| ngspice version | fcecebe16697e1e88431d74c03077aedfae5d702661a3fed1cc0638512bfee8c |
| twilight/cells.py | 5551885fb0d08d120917ee1b1a60bbf076c79a63b4abd5e2a70fd17b8cc9f1a6 |
| twilight/characterise/capacitance.py | dd5da9665e083400fac6f8c9aaf96c680fe5a8fc95c4b7a1aedf47e69c8db719 |
| twilight/characterise/clear.py | 4255768c592844912188b118188abeb9241795e1f87fdb0ff9c2ed9241b5471a |
| twilight/characterise/corners.py | bc5013a18ccb1713b495295f10d4305e1488bae730bbce4dd93cefafa410618c |
| twilight/characterise/decks.py | 0de81bf3059f6ee76d86bd7e271c4d61e11cd09798423ef8b2221f152d0857d2 |
| twilight/characterise/delay.py | 760d69e1cd96a7bd45eab3f0cbb1197e310ebb2aac2baac7d517148e87ebafea |
| twilight/characterise/inputs.py | 80499c0ddca49362a4777c8e7eeb6ded18eb3659a1e5ed0cb87687d82679dd62 |
| twilight/characterise/jobs.py | d5792de25a6585e245ab13166362975e58c8f054494f2328434733faed54a2c8 |
| twilight/characterise/setup_hold.py | a596e03bf86bc6f87863700ca22f1326aa7cb87e78672ecad043f9c4d1cfc13d |
| twilight/constraint.py | 96bcd36c20aad31f2364227b9c2f4bb68ae85f90d1562958b8305ea1b37e0213 |
| twilight/kit.py | 97883e28f1d98c9b24255b9f2359d71472b56d13dae6865c94d7be2e67dad8da |
| twilight/netlist.py | b2599a25cfc1a493d02878ed31bdab46a0feea0b3f3ab3b6573297e06a70ce07 |
| twilight/spice.py | e2647e2f3c9ad8d48a59bbd8a7fc2367978e464acdc9a23d6fd94259be996d44 |
| twilight/step_error.py | b562e3fcd1e5a50dffe85ab8de8d7dcb12b09dde8af573b9e79180a1a9ad126e |
| twilight/waveform.py | 1bf83f5c5658e73d60fca4ed9d8a32109fe0ac9be96bd47979657066ca6ca692 |
