* Second simulation of setup (sg13g2_dfrbp_1, fresh, 18.6 ps slews, 1 fF on every output),
* written apart from the characteriser's decks: one transient per skew from the DC clear,
* T_CQ from ngspice's own measure. X1 captures a rising D from the clear; X2 first stores
* a 1 on a fast edge, then captures a falling D. The test fills in each edge's centre skew
* and the offsets swept about them.
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
.param offset=0 rise_skew={rise} fall_skew={fall}

Vdd VDD 0 1.2
Vss VSS 0 0
Vreset RESET_B 0 PWL(0 0 0.1n 0 0.131n 1.2)
Vclk CLK 0 PWL(0 0 0.4n 0 0.431n 1.2 0.7n 1.2 0.731n 0 1.4845n 0 1.5155n 1.2)
Vd1 D1 0 PWL(0 0 '1.5n-rise_skew-offset-15.5p' 0 '1.5n-rise_skew-offset+15.5p' 1.2)
Vd2 D2 0 PWL(0 1.2 '1.5n-fall_skew-offset-15.5p' 1.2 '1.5n-fall_skew-offset+15.5p' 0)
X1 Q1 QN1 CLK D1 RESET_B VDD VSS sg13g2_dfrbp_1
X2 Q2 QN2 CLK D2 RESET_B VDD VSS sg13g2_dfrbp_1
C1 Q1 0 1f
C2 QN1 0 1f
C3 Q2 0 1f
C4 QN2 0 1f

.control
set num_threads=1
foreach s {offsets}
  alterparam offset=$s
  reset
  tran 2p 2.1n 0 4p
  meas tran rise trig v(CLK) val=0.6 rise=2 targ v(Q1) val=0.6 rise=last
  meas tran fall trig v(CLK) val=0.6 rise=2 targ v(Q2) val=0.6 fall=last
  let q1end = v(Q1)[length(v(Q1))-1]
  let q2end = v(Q2)[length(v(Q2))-1]
  echo "SWEEP $s $&rise $&fall $&q1end $&q2end"
  destroy all
end
.endc
.end
