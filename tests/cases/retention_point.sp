* sg13g2_dfrbp_1 aged, a stored 1 held through a stopped clock, 100 ns in each clock level
* A second simulation for the end-of-life scan, written without the deck templates.
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25

Vdd VDD 0 1.2
Vss VSS 0 0
Vd D 0 1.2

* clear until 0.3 ns, one rising clock edge at 2 ns, high for 100 ns, low for 100 ns
Vreset RESET_B 0 PWL(0 0 0.3n 0 0.331n 1.2)
Vclk CLK 0 PWL(0 0 1.9845n 0 2.0155n 1.2 101.9845n 1.2 102.0155n 0)

Xdut Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1
Cq Q 0 1f
Cqn Q_N 0 1f

.control
set num_threads=1
option numdgt=10
tran 0.1n 202n 0 0.1n
meas tran q_high find v(Q) at=101.9n
meas tran q_low find v(Q) at=202n
meas tran net11_low find v(xdut.net11) at=202n
meas tran net5_low find v(xdut.net5) at=202n
echo "RESULT q_high $&q_high"
echo "RESULT q_low $&q_low"
echo "RESULT net11_low $&net11_low"
echo "RESULT net5_low $&net5_low"
.endc
.end
