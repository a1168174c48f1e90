* setup and hold probes, {cell}, {corner}, D slew {d_slew_ps} ps, clock slew {clock_slew_ps} ps, {count} probes in turn
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25

* supplies and mission levels
Vdd VDD 0 {vdd}
Vss VSS 0 0
{levels}

* stimulus: per probe a clear, a fast first edge when Q must start high, then the probed edge
{stimulus}

* device under test and loads
Xdut {ports} {cell}
{loads}

.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
option numdgt=15
{options}
tran {half_step} {stop} 0 {step}
wrdata probes.txt {vectors}
echo "RESULT runs 1"
.endc
.end
