* ==============================================================================
* dacgate_b.spice    behavioural DAC gate and code register
* ==============================================================================

* gate = div and not div one clock later; the code loads on the fourth clock
.subckt dacgate_b vdd vss clk div next6 next5 next4 next3 next2 next1 next0
+ gate code6 code5 code4 code3 code2 code1 code0
ain [clk div next6 next5 next4 next3 next2 next1 next0]
+ [dclk ddiv dn6 dn5 dn4 dn3 dn2 dn1 dn0] bridge_in
ad1 ddiv dclk null null dd1 dd1b dff
ag [ddiv dd1b] dgate and_gate
as1 dd1 dclk null null ds2 ds2b dff
as2 ds2 dclk null null ds3 ds3b dff
as3 ds3 dclk null null ds4 ds4b dff
a6 dn6 ds4 null null dc6 dc6b dff
a5 dn5 ds4 null null dc5 dc5b dff
a4 dn4 ds4 null null dc4 dc4b dff
a3 dn3 ds4 null null dc3 dc3b dff
a2 dn2 ds4 null null dc2 dc2b dff
a1 dn1 ds4 null null dc1 dc1b dff
a0 dn0 ds4 null null dc0 dc0b dff
aout [dgate dc6 dc5 dc4 dc3 dc2 dc1 dc0] [gate code6 code5 code4 code3 code2 code1 code0] bridge_out

.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model dff d_dff clk_delay=80p rise_delay=1p fall_delay=1p ic=0
.model and_gate d_and rise_delay=40p fall_delay=40p
.model bridge_out dac_bridge out_low=0 out_high=1.8 t_rise=50p t_fall=50p
.ends dacgate_b
