* DC current drawn by pin {pin} of {cell}, {netlist}
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25

* supplies and pin levels
Vdd VDD 0 DC {vdd}
Vss VSS 0 DC 0
{levels}

Xdut {ports} {cell}

* DC only, so no time step to fix
.control
set num_threads=1
op
let current = -i(v{pin})
echo "RESULT current $&current"
.endc
.end
