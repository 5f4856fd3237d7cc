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
* Supplies and reference
* ------------------------------------------------------------------------------

vsup vdd 0 {vdd}
vext vext 0 {vdd}
vss vss 0 0
vref refsrc 0 pulse(0 {vdd} {tref0} 100p 100p 9.9n 20n)
xrefbuf refsrc vss vss vext vext ref sky130_fd_sc_hd__clkbuf_4
cwref ref vss 50f

* ------------------------------------------------------------------------------
* Register settings
* ------------------------------------------------------------------------------

vhigh hi vss {vdd}
vdacen dacen vss {dacen*vdd}
vrst rst_n vss pwl(0 {vdd} 0.3n {vdd} 0.4n 0 {trst} 0 {trst+100p} {vdd})
vstep step vss pwl(0 0 {tstep} 0 {tstep+100p} {vdd})

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------

xbias vdd vss vss nb pb vpre bias_b
xpfd vdd vss ref div up upb dn dnb pfd_b
xpump vdd vss hi up upb dn dnb @ICP4@ @ICP3@ @ICP2@ @ICP1@ @ICP0@ nb vctrl dacref pump_b
xdac vdd vss dacen gate next6g next5g next4g next3g next2g next1g next0g
+ hi vss vss vss vss vss dacref vctrl dac_b
xgate vdd vss clkd div next6 next5 next4 next3 next2 next1 next0
+ gate next6g next5g next4g next3g next2g next1g next0g dacgate_b
xfilt vss vctrl vc1 vpre vss filter_b
xvco vdd vss hi vctrl @BAND3@ @BAND2@ @BAND1@ @BAND0@ nb outp outn vco_b
xbufo vdd vss outp outn clk_out outbuf_b
xbufd vdd vss outp outn clkd outbuf_b
cwo clk_out vss 50f

* ------------------------------------------------------------------------------
* Logic and behavioural divider (one Verilator model)
* ------------------------------------------------------------------------------

ain [clkd rst_n step] [dclk drst dstep] bridge_in
alogic [dclk drst dstep] [ddiv dp4 dp3 dp2 dp1 dp0 dn6 dn5 dn4 dn3 dn2 dn1 dn0] logic
aout [ddiv dp4 dp3 dp2 dp1 dp0 dn6 dn5 dn4 dn3 dn2 dn1 dn0]
+ [div p4 p3 p2 p1 p0 next6 next5 next4 next3 next2 next1 next0] bridge_out
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model bridge_out dac_bridge out_low=0 out_high=1.8 t_rise=80p t_fall=80p
.model logic d_cosim simulation="@LIB@" delay=300p


.control
tran 20p @TSTOP@ 0 20p uic
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(clk_out) v(ref) v(div) v(vctrl) v(vdd) i(vsup)
.endc
.end
