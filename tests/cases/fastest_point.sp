* sg13g2_dfrbp_1 fresh, CLK to Q rising with Q and Q_N both at 39 fF, 18.6 ps clock slew
* A second simulation for the fastest side state table, written without the deck templates.
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25

Vdd VDD 0 1.2
Vss VSS 0 0
Vd D 0 1.2

* clear until 0.3 ns, then one clock edge centred at 2 ns with a 31 ps full ramp
Vreset RESET_B 0 PWL(0 0 0.3n 0 0.331n 1.2)
Vclk CLK 0 PWL(0 0 1.9845n 0 2.0155n 1.2)

Xdut Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1
Cq Q 0 39f
Cqn Q_N 0 39f

.control
set num_threads=1
option numdgt=10
tran 1p 3n 0 2p
meas tran clk_to_q trig v(CLK) val=0.6 rise=1 targ v(Q) val=0.6 rise=1
meas tran q_low find v(Q) at=1.9n
meas tran q_high find v(Q) at=3n
echo "RESULT clk_to_q $&clk_to_q"
echo "RESULT q_low $&q_low"
echo "RESULT q_high $&q_high"
.endc
.end
