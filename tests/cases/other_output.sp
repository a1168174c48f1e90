* {cell} fresh, CLK to Q and Q_N at 18.6 ps clock slew, each output's load as given
* A second simulation for the other-output states of the delay tables, written without the deck templates.
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25

Vdd VDD 0 1.2
Vss VSS 0 0

* clear until 0.3 ns, then clock edges at 2, 8 and 14 ns (31 ps full ramp) capturing 1, 0, 1
Vreset RESET_B 0 PWL(0 0 0.3n 0 0.331n 1.2)
Vd D 0 PWL(0 1.2 5n 1.2 5.031n 0 11n 0 11.031n 1.2)
Vclk CLK 0 PWL(0 0 1.9845n 0 2.0155n 1.2 4.9845n 1.2 5.0155n 0
+ 7.9845n 0 8.0155n 1.2 10.9845n 1.2 11.0155n 0
+ 13.9845n 0 14.0155n 1.2)

Xdut Q Q_N CLK D RESET_B VDD VSS {cell}
{loads}

.control
set num_threads=1
option numdgt=10
tran 1p 17n 0 2p
meas tran q_rise_1 trig v(CLK) val=0.6 rise=1 targ v(Q) val=0.6 rise=1
meas tran q_fall trig v(CLK) val=0.6 rise=2 targ v(Q) val=0.6 fall=1
meas tran q_rise_2 trig v(CLK) val=0.6 rise=3 targ v(Q) val=0.6 rise=2
meas tran q_n_fall_1 trig v(CLK) val=0.6 rise=1 targ v(Q_N) val=0.6 fall=1
meas tran q_n_rise trig v(CLK) val=0.6 rise=2 targ v(Q_N) val=0.6 rise=1
meas tran q_n_fall_2 trig v(CLK) val=0.6 rise=3 targ v(Q_N) val=0.6 fall=2
meas tran q_one find v(Q) at=7.9n
meas tran q_zero find v(Q) at=13.9n
echo "RESULT q_rise_1 $&q_rise_1"
echo "RESULT q_fall $&q_fall"
echo "RESULT q_rise_2 $&q_rise_2"
echo "RESULT q_n_fall_1 $&q_n_fall_1"
echo "RESULT q_n_rise $&q_n_rise"
echo "RESULT q_n_fall_2 $&q_n_fall_2"
echo "RESULT q_one $&q_one"
echo "RESULT q_zero $&q_zero"
.endc
.end
