ladfrac closed loop on transistors
* ==============================================================================
* loop.sp    transistor loop with the modulator logic in Verilator
* ==============================================================================

* The runner prepends the models, the cells and the kit cells, sets the
* parameters tref0, trst, tstep and dacen, and fills in the @NAME@ fields.

.option method=trap

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

vsup vdd 0 {vdd}
vext vext 0 {vdd}
vgnd vss 0 0
vref refsrc 0 pulse(0 {vdd} {tref0} 100p 100p 9.9n 20n)
xrefbuf refsrc vss vss vext vext ref sky130_fd_sc_hd__clkbuf_4
cwref ref vss 50f

* ------------------------------------------------------------------------------
* Static settings (register outputs sit at the rails)
* ------------------------------------------------------------------------------

vrstsrc rstsrc 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0 {trst} 0 {trst+100p} {vdd})
xrstbuf rstsrc vss vss vext vext rst_n sky130_fd_sc_hd__buf_2
vstepsrc stepsrc 0 pwl(0 0 {tstep} 0 {tstep+100p} {vdd})
xstepbuf stepsrc vss vss vext vext step sky130_fd_sc_hd__buf_2
vdacen dacsrc 0 {dacen*vdd}
xdacbuf dacsrc vss vss vext vext dacen sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

* band and pump code from the runner; DAC trim 32, sense trim 16
xcore vdd vss ref vss vdd dacen vss
+ @BAND3@ @BAND2@ @BAND1@ @BAND0@ @ICP4@ @ICP3@ @ICP2@ @ICP1@ @ICP0@
+ vdd vss vss vss vss vss vdd vss vss vss vss
+ p4 p3 p2 p1 p0 next6 next5 next4 next3 next2 next1 next0
+ div sq clk_out ladfrac_core

* clock tree load of the user
xload clk_out vss vss vext vext clk_tree sky130_fd_sc_hd__clkbuf_16
cwload clk_out vss 50f

* ------------------------------------------------------------------------------
* Logic (Verilator through d_cosim) and its output drivers
* ------------------------------------------------------------------------------

ain [div rst_n step] [ddiv drst dstep] bridge_in
alogic [ddiv drst dstep] [dp4 dp3 dp2 dp1 dp0 dn6 dn5 dn4 dn3 dn2 dn1 dn0] logic
aout [dp4 dp3 dp2 dp1 dp0 dn6 dn5 dn4 dn3 dn2 dn1 dn0]
+ [lp4 lp3 lp2 lp1 lp0 ln6 ln5 ln4 ln3 ln2 ln1 ln0] bridge_out
xdp4 lp4 vss vss vdd vdd p4 sky130_fd_sc_hd__buf_2
xdp3 lp3 vss vss vdd vdd p3 sky130_fd_sc_hd__buf_2
xdp2 lp2 vss vss vdd vdd p2 sky130_fd_sc_hd__buf_2
xdp1 lp1 vss vss vdd vdd p1 sky130_fd_sc_hd__buf_2
xdp0 lp0 vss vss vdd vdd p0 sky130_fd_sc_hd__buf_2
xdn6 ln6 vss vss vdd vdd next6 sky130_fd_sc_hd__buf_2
xdn5 ln5 vss vss vdd vdd next5 sky130_fd_sc_hd__buf_2
xdn4 ln4 vss vss vdd vdd next4 sky130_fd_sc_hd__buf_2
xdn3 ln3 vss vss vdd vdd next3 sky130_fd_sc_hd__buf_2
xdn2 ln2 vss vss vdd vdd next2 sky130_fd_sc_hd__buf_2
xdn1 ln1 vss vss vdd vdd next1 sky130_fd_sc_hd__buf_2
xdn0 ln0 vss vss vdd vdd next0 sky130_fd_sc_hd__buf_2
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model logic d_cosim simulation="@LIB@" delay=600p

.control
tran 25p @TSTOP@ 0 25p
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(clk_out) v(ref) v(div) v(vctrl) v(vdd) i(vsup)
.endc
.end
