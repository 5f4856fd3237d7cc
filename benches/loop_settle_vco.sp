ladfrac settling run, charge path on transistors, VCO-rate blocks behavioural
* ==============================================================================
* loop_settle_vco.sp    settling run with the ring, divider and dacgate clocked
* ==============================================================================

* The runner prepends the models, cells, kit cells and loop_stimulus.inc, and
* fills in the fields between at signs. The case, start file and save list
* are those of loop_settle.sp, whose phase model this run checks.
.include $ROOT/spice/behavioural/ring_b.spice
.include $ROOT/spice/behavioural/outbuf_b.spice
.include $ROOT/spice/behavioural/dacgate_b.spice
.include @START@

.option method=trap
* rshunt as in loop_settle.sp (doc/failures/loop-settle-newton.md)
.options klu rshunt=1e12

* ------------------------------------------------------------------------------
* Charge path on transistors
* ------------------------------------------------------------------------------

xcore vdd vss ref vss en dacen vss vss vss @ICP4@ @ICP3@ @ICP2@ @ICP1@ @ICP0@
+ vdd vss vss vss vss vss vdd vss vss vss vss
+ gate code6 code5 code4 code3 code2 code1 code0 div nb vctrl sq ladfrac_core

* ------------------------------------------------------------------------------
* Ring, buffer and dacgate
* ------------------------------------------------------------------------------

xring vdd vss en vctrl @BAND3@ @BAND2@ @BAND1@ @BAND0@ nb outp outn ph ring_b
+ fcentre=@FCENTRE@ kvf=@KVF@ vmid=@VMID@
xbufd vdd vss outp outn clkd outbuf_b
* The gate is timed from gdiv, a copy of ldiv with a short edge, so that
* its bridge sees the divider edge at once.
xgate vdd vss clkd gdiv next6 next5 next4 next3 next2 next1 next0
+ gate win code6 code5 code4 code3 code2 code1 code0 dacgate_b rise=@GATERISE@ fall=@GATEFALL@

* ------------------------------------------------------------------------------
* Divider and modulator
* ------------------------------------------------------------------------------

ain [clkd rst_n step] [dclk drst dstep] bridge_clock
alogic [dclk drst dstep] [ddiv dn6 dn5 dn4 dn3 dn2 dn1 dn0] logic
adiv [ddiv] [ldiv] bridge_div
agdiv [ddiv] [gdiv] bridge_gate
anext [dn6 dn5 dn4 dn3 dn2 dn1 dn0] [next6 next5 next4 next3 next2 next1 next0] bridge_next
xddiv ldiv vss vss vdd vdd div sky130_fd_sc_hd__clkbuf_4

* ldiv rises over 80 ps, about the phase model's edge into the kit buffer,
* and crosses mid-supply the phase model's divider delay after the VCO edge.
* The model's delay is that less 41 ps, the clock bridge and half the edge.
.model logic d_cosim simulation="@LIB@" delay=@DIVDELAY@
.model bridge_clock adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model bridge_div dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p
.model bridge_gate dac_bridge out_low=0 out_high={vdd} t_rise=2p t_fall=2p
.model bridge_next dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

.control
set num_threads=1
set xtrtol=3
save v(ph) v(ref) v(div) v(vctrl) v(xcore.vc1) v(gate)
tran 25p @TSTOP@ 0 @TMAX@ @UIC@
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(ph) v(ref) v(div) v(vctrl) v(xcore.vc1) v(gate)
.endc
.end
