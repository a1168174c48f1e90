* Second simulation of hold (sg13g2_dfrbp_1, fresh, 18.6 ps slews, 1 fF on every output),
* written apart from the characteriser's decks: one transient from the DC clear with every
* probe its own instance. A fast first edge stores the level Q starts from, D moves to the
* level the probed edge stores 0.6 ns before it, and changes back at the hold skew after it.
* R instances never change back (the long-hold T_CQ). The test fills in the skews.
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25

Vdd VDD 0 1.2
Vss VSS 0 0
Vreset RESET_B 0 PWL(0 0 0.1n 0 0.131n 1.2)
Vclk CLK 0 PWL(0 0 0.4n 0 0.431n 1.2 0.7n 1.2 0.731n 0 1.4845n 0 1.5155n 1.2)

* hold rise: Q starts high, the edge stores 0, D rises after it
Vdr0 DR0 0 PWL(0 1.2 0.8845n 1.2 0.9155n 0)
Vdr1 DR1 0 PWL(0 1.2 0.8845n 1.2 0.9155n 0 '1.5n+{rise_late}-15.5p' 0 '1.5n+{rise_late}+15.5p' 1.2)
Vdr2 DR2 0 PWL(0 1.2 0.8845n 1.2 0.9155n 0 '1.5n+{rise_early}-15.5p' 0 '1.5n+{rise_early}+15.5p' 1.2)
XR0 QR0 QNR0 CLK DR0 RESET_B VDD VSS sg13g2_dfrbp_1
XR1 QR1 QNR1 CLK DR1 RESET_B VDD VSS sg13g2_dfrbp_1
XR2 QR2 QNR2 CLK DR2 RESET_B VDD VSS sg13g2_dfrbp_1

* hold fall: Q starts low, the edge stores 1, D falls after it
Vdf0 DF0 0 PWL(0 0 0.8845n 0 0.9155n 1.2)
Vdf1 DF1 0 PWL(0 0 0.8845n 0 0.9155n 1.2 '1.5n+{fall_late}-15.5p' 1.2 '1.5n+{fall_late}+15.5p' 0)
Vdf2 DF2 0 PWL(0 0 0.8845n 0 0.9155n 1.2 '1.5n+{fall_early}-15.5p' 1.2 '1.5n+{fall_early}+15.5p' 0)
XF0 QF0 QNF0 CLK DF0 RESET_B VDD VSS sg13g2_dfrbp_1
XF1 QF1 QNF1 CLK DF1 RESET_B VDD VSS sg13g2_dfrbp_1
XF2 QF2 QNF2 CLK DF2 RESET_B VDD VSS sg13g2_dfrbp_1

CR0 QR0 0 1f
CR1 QR1 0 1f
CR2 QR2 0 1f
CF0 QF0 0 1f
CF1 QF1 0 1f
CF2 QF2 0 1f
CNR0 QNR0 0 1f
CNR1 QNR1 0 1f
CNR2 QNR2 0 1f
CNF0 QNF0 0 1f
CNF1 QNF1 0 1f
CNF2 QNF2 0 1f

.control
set num_threads=1
tran 1p 2.2n 0 2p
meas tran r0 trig v(CLK) val=0.6 rise=2 targ v(QR0) val=0.6 fall=last
meas tran r1 trig v(CLK) val=0.6 rise=2 targ v(QR1) val=0.6 fall=last
meas tran r2 trig v(CLK) val=0.6 rise=2 targ v(QR2) val=0.6 fall=last
meas tran f0 trig v(CLK) val=0.6 rise=2 targ v(QF0) val=0.6 rise=last
meas tran f1 trig v(CLK) val=0.6 rise=2 targ v(QF1) val=0.6 rise=last
meas tran f2 trig v(CLK) val=0.6 rise=2 targ v(QF2) val=0.6 rise=last
echo "HOLD rise $&r0 $&r1 $&r2"
echo "HOLD fall $&f0 $&f1 $&f2"
.endc
.end
