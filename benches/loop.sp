ladfrac closed loop on transistors
* ==============================================================================
* loop.sp    whole loop on transistors, modulator logic in Verilator
* ==============================================================================

* The runner prepends the models, cells, kit cells and loop_stimulus.inc, and
* fills in the fields between at signs. A run started in lock holds the
* VCO-rate blocks at a state from the divider run and takes the rest from an
* operating point (@START@).
.option method=trap
.options klu
.include @START@

* ------------------------------------------------------------------------------
* Analog top
* ------------------------------------------------------------------------------

* band and pump code from the runner; DAC trim 32, sense trim 16, preset off
xtop vdd vss ref vss en dacen vss vss vss
+ @BAND3@ @BAND2@ @BAND1@ @BAND0@ @ICP4@ @ICP3@ @ICP2@ @ICP1@ @ICP0@
+ vdd vss vss vss vss vss vdd vss vss vss vss
+ p4 p3 p2 p1 p0 next6 next5 next4 next3 next2 next1 next0
+ div win sq clk_out ladfrac

* clock tree load of the user
xload clk_out vss vss vext vext clk_tree sky130_fd_sc_hd__clkbuf_16
cwload clk_out vss 50f

* ------------------------------------------------------------------------------
* Logic and its output drivers
* ------------------------------------------------------------------------------

ain [div rst_n step] [ddiv drst dstep] bridge_in
alogic [ddiv drst dstep] [dp4 dp3 dp2 dp1 dp0 dn6 dn5 dn4 dn3 dn2 dn1 dn0] logic

* d_cosim holds its outputs low from the operating point until its delay has
* passed, so the high bits of the reset word (modulus 13, code 34) are held
* for the first ns, and a run started in lock sees that word from t = 0.
vholdsrc holdsrc 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
ahold [holdsrc] [dhold] bridge_in
ahp3 [dp3 dhold] dq3 hold_or
ahp2 [dp2 dhold] dq2 hold_or
ahp0 [dp0 dhold] dq0 hold_or
ahn5 [dn5 dhold] dm5 hold_or
ahn1 [dn1 dhold] dm1 hold_or
.model hold_or d_or rise_delay=1p fall_delay=1p

aout [dp4 dq3 dq2 dp1 dq0 dn6 dm5 dn4 dn3 dn2 dm1 dn0]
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

* The model's delay is the logic's clock-to-output delay
.model logic d_cosim simulation="@LIB@" delay=600p

.control
set num_threads=1
set xtrtol=3
save @SAVE@
tran 25p @TSTOP@ 0 25p @UIC@
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ @SAVE@
.endc
.end
