* drain current of one device subcircuit, {cell}, {netlist}
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25

* terminal biases
Vd d 0 DC {vd}
Vg g 0 DC {vg}
Vs s 0 DC {vs}
Vb b 0 DC {vb}

Xdut d g s b {cell}

* DC only, so no time step to fix
.control
set num_threads=1
op
let id = -i(vd)
echo "RESULT id $&id"
.endc
.end
