* input pin capacitance, charge over swing, {cell}, {corner}, pin {pin}
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25

* supplies and mission levels
Vdd VDD 0 {vdd}
Vss VSS 0 0
{levels}

* stimulus: the pin rises and falls once, the other inputs sit at one side state a run
{stimulus}

* device under test and output loads
Xdut {ports} {cell}
{loads}

.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
option numdgt=10
{runs}
echo "RESULT runs {count}"
.endc
.end
