ladfrac closed loop on behavioural blocks
* ==============================================================================
* loop_behavioural.sp    settling run on behavioural blocks
* ==============================================================================

.include $ROOT/spice/behavioural/bias_b.spice
.include $ROOT/spice/behavioural/pfd_b.spice
.include $ROOT/spice/behavioural/pump_b.spice
.include $ROOT/spice/behavioural/dac_b.spice
.include $ROOT/spice/behavioural/dacgate_b.spice
.include $ROOT/spice/behavioural/filter_b.spice
.include $ROOT/spice/behavioural/vco_b.spice
.include $ROOT/spice/behavioural/outbuf_b.spice

.option method=trap

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------

xbias vdd vss vss nb pb vpre bias_b
xpfd vdd vss ref div up upb dn dnb pfd_b
xpump vdd vss en up upb dn dnb @ICP4@ @ICP3@ @ICP2@ @ICP1@ @ICP0@ nb vctrl dacref pump_b
xdac vdd vss dacen gate next6g next5g next4g next3g next2g next1g next0g
+ vdd vss vss vss vss vss dacref vctrl dac_b
xgate vdd vss clkd div next6 next5 next4 next3 next2 next1 next0
+ gate next6g next5g next4g next3g next2g next1g next0g dacgate_b
xfilt vss vctrl vc1 vpre vss filter_b
xvco vdd vss en vctrl @BAND3@ @BAND2@ @BAND1@ @BAND0@ nb outp outn vco_b
xbufo vdd vss outp outn clk_out outbuf_b
xbufd vdd vss outp outn clkd outbuf_b

* ------------------------------------------------------------------------------
* Logic and behavioural divider (one Verilator model)
* ------------------------------------------------------------------------------

ain [clkd rst_n step] [dclk drst dstep] bridge_in
alogic [dclk drst dstep] [ddiv dp4 dp3 dp2 dp1 dp0 dn6 dn5 dn4 dn3 dn2 dn1 dn0] logic
aout [ddiv dp4 dp3 dp2 dp1 dp0 dn6 dn5 dn4 dn3 dn2 dn1 dn0]
+ [div p4 p3 p2 p1 p0 next6 next5 next4 next3 next2 next1 next0] bridge_out
.model logic d_cosim simulation="@LIB@" delay=300p


.control
set num_threads=1
tran 20p @TSTOP@ 0 20p uic
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(clk_out) v(ref) v(div) v(vctrl) v(vdd) i(vsup)
.endc
.end
