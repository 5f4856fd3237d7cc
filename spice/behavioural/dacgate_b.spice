* ==============================================================================
* dacgate_b.spice    behavioural DAC gate and code register at the VCO rate
* ==============================================================================

* gate = div and not count1, as in the dacgate. rise and fall are the AND's
* delays, set by the deck so that gate opens and closes at the dacgate's
* measured delays from the VCO edges. The code loads on the fourth clk edge
* after div.
.subckt dacgate_b vdd vss clk div next6 next5 next4 next3 next2 next1 next0
+ gate win code6 code5 code4 code3 code2 code1 code0 rise=150p fall=60p

ain [clk div next6 next5 next4 next3 next2 next1 next0]
+ [dclk ddiv dn6 dn5 dn4 dn3 dn2 dn1 dn0] gate_in

* clk count from the div edge
acount1 ddiv    dclk null null dcount1 dcount1b gate_flop
acount2 dcount1 dclk null null dcount2 dcount2b gate_flop
acount3 dcount2 dclk null null dcount3 dcount3b gate_flop
acount4 dcount3 dclk null null dcount4 dcount4b gate_flop

* gate
* count1 reaches the AND through two buffers in the dacgate, later than the
* fall of div, so the gate follows div.
astop dcount1b dstopb gate_stop
agate [ddiv dstopb] dgate gate_and

* lock window
awin [ddiv dcount1 dcount2] dwin gate_or

* code register
a6 dn6 dcount4 null null dc6 dc6b gate_flop
a5 dn5 dcount4 null null dc5 dc5b gate_flop
a4 dn4 dcount4 null null dc4 dc4b gate_flop
a3 dn3 dcount4 null null dc3 dc3b gate_flop
a2 dn2 dcount4 null null dc2 dc2b gate_flop
a1 dn1 dcount4 null null dc1 dc1b gate_flop
a0 dn0 dcount4 null null dc0 dc0b gate_flop

aout [dgate dwin dc6 dc5 dc4 dc3 dc2 dc1 dc0] [gate win code6 code5 code4 code3 code2 code1 code0]
+ gate_out

.model gate_in   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model gate_flop d_dff clk_delay=80p rise_delay=1p fall_delay=1p ic=0
.model gate_stop d_buffer rise_delay=300p fall_delay=300p
.model gate_and  d_and rise_delay={rise} fall_delay={fall}
.model gate_or   d_or rise_delay=100p fall_delay=100p
.model gate_out  dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.ends dacgate_b
