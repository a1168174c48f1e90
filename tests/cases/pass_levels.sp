* sg13g2_dfrbp_1 fresh: the drains of XN11 (net12) and XN6 (net9), each charged through an NMOS pass device
* A second simulation for the stress analysis, written without the deck templates.
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25

Vdd VDD 0 1.2
Vss VSS 0 0

* clear until 0.3 ns; capture 1 at 2 ns, clock low from 7 ns with D falling at 10 ns,
* capture 0 at 30 ns, clock high until 60 ns
Vreset RESET_B 0 PWL(0 0 0.3n 0 0.331n 1.2)
Vd D 0 PWL(0 1.2 9.9845n 1.2 10.0155n 0)
Vclk CLK 0 PWL(0 0 1.9845n 0 2.0155n 1.2 6.9845n 1.2 7.0155n 0 29.9845n 0 30.0155n 1.2 60n 1.2)

Xdut Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1
Cq Q 0 1f
Cqn Q_N 0 1f

.control
set num_threads=1
option numdgt=10
tran 0.01n 60n 0 0.01n
* Q stored at 1, clock low: net5 drives net12 through XN10
meas tran q_stored find v(Q) at=22n
meas tran net5_low_clock find v(xdut.net5) at=22n
meas tran net12_low_clock find v(xdut.net12) at=22n
* master holds a 1, clock high: net6 drives net9 through XN5
meas tran net6_high_clock find v(xdut.net6) at=52n
meas tran net9_high_clock find v(xdut.net9) at=52n
meas tran q_captured find v(Q) at=52n
echo "RESULT q_stored $&q_stored"
echo "RESULT net5_low_clock $&net5_low_clock"
echo "RESULT net12_low_clock $&net12_low_clock"
echo "RESULT net6_high_clock $&net6_high_clock"
echo "RESULT net9_high_clock $&net9_high_clock"
echo "RESULT q_captured $&q_captured"
.endc
.end
