* clear to output delay and slew, {cell}, {corner}, {pin} slew {slew_ps} ps
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25

* supplies and mission levels
Vdd VDD 0 {vdd}
Vss VSS 0 0
{levels}

* stimulus: per side state a stored 1, the side pins, then {pin} falls
{stimulus}

* device under test and loads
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
