ladfrac settling run, behavioural ring, buffers, divider and gate
* ==============================================================================
* loop_settle.sp    charge path on transistors, VCO-rate blocks behavioural
* ==============================================================================

* The runner prepends the models, cells, kit cells and loop_stimulus.inc, and
* fills in the fields between at signs. The ring's centre and gain come from
* its fit at this corner, and the divider's delay from the start run. The
* blocks that switch at the VCO rate (ring, buffers, divider and dacgate) are
* behavioural, since on transistors they set the time step of the whole run;
* the phase detector, pump, DAC, filter, bias and sampler are transistors.
.include $ROOT/spice/behavioural/vco_b.spice
.include $ROOT/spice/behavioural/outbuf_b.spice
.include $ROOT/spice/behavioural/dacgate_b.spice

.option method=trap
.options klu

* ------------------------------------------------------------------------------
* Charge path on transistors
* ------------------------------------------------------------------------------

xcore vdd vss ref vss en dacen vss @ICP4@ @ICP3@ @ICP2@ @ICP1@ @ICP0@
+ vdd vss vss vss vss vss vdd vss vss vss vss
+ gate code6 code5 code4 code3 code2 code1 code0 div nb vctrl sq ladfrac_core
cwclkd clkd vss 20f

* ------------------------------------------------------------------------------
* Behavioural ring, buffers and dacgate
* ------------------------------------------------------------------------------

xvco vdd vss en vctrl @BAND3@ @BAND2@ @BAND1@ @BAND0@ nb outp outn vco_b
+ fcentre=@FCENTRE@ kvf=@KVF@ vmid=@VMID@
xbufo vdd vss outp outn clk_out outbuf_b
xbufd vdd vss outp outn clkd outbuf_b
xgate vdd vss clkd div next6 next5 next4 next3 next2 next1 next0
+ gate code6 code5 code4 code3 code2 code1 code0 dacgate_b

* ------------------------------------------------------------------------------
* Logic with the behavioural divider, and output drivers
* ------------------------------------------------------------------------------

ain [clkd rst_n step] [dclk drst dstep] bridge_in
alogic [dclk drst dstep] [ddiv dp4 dp3 dp2 dp1 dp0 dn6 dn5 dn4 dn3 dn2 dn1 dn0] logic
aout [ddiv dn6 dn5 dn4 dn3 dn2 dn1 dn0] [ldiv ln6 ln5 ln4 ln3 ln2 ln1 ln0] bridge_out
xddiv ldiv vss vss vdd vdd div sky130_fd_sc_hd__clkbuf_4
xdn6 ln6 vss vss vdd vdd next6 sky130_fd_sc_hd__buf_2
xdn5 ln5 vss vss vdd vdd next5 sky130_fd_sc_hd__buf_2
xdn4 ln4 vss vss vdd vdd next4 sky130_fd_sc_hd__buf_2
xdn3 ln3 vss vss vdd vdd next3 sky130_fd_sc_hd__buf_2
xdn2 ln2 vss vss vdd vdd next2 sky130_fd_sc_hd__buf_2
xdn1 ln1 vss vss vdd vdd next1 sky130_fd_sc_hd__buf_2
xdn0 ln0 vss vss vdd vdd next0 sky130_fd_sc_hd__buf_2

* The model's delay is the divider's, less the output buffer's
.model logic d_cosim simulation="@LIB@" delay=@DIVDELAY@

.control
set num_threads=1
tran 25p @TSTOP@ 0 25p uic
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(clk_out) v(ref) v(div) v(vctrl) v(xcore.vc1) v(vdd) i(vsup) v(clkd)
.endc
.end
