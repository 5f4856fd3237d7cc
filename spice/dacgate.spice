* ==============================================================================
* dacgate.spice    DAC pulse gate and code register
* ==============================================================================

.subckt dacgate vdd vss clk div next6 next5 next4 next3 next2 next1 next0
+ gate win code6 code5 code4 code3 code2 code1 code0

* clk count from the div edge
Xcount1 clk div          vss vss vdd vdd count1 sky130_fd_sc_hd__dfxtp_1
Xcount2 clk count1       vss vss vdd vdd count2 sky130_fd_sc_hd__dfxtp_1
Xcount3 clk count2       vss vss vdd vdd count3 sky130_fd_sc_hd__dfxtp_1

* gate
* The pulse starts and ends on div itself, which the divider holds high for one
* clk period, so it is aligned with the DN pulse of the PFD. count1 comes later
* than the fall of div through two buffers, and only cuts a div pulse that has
* been stretched beyond one period.
Xstop1  count1           vss vss vdd vdd stop1  sky130_fd_sc_hd__buf_1
Xstop2  stop1            vss vss vdd vdd stop   sky130_fd_sc_hd__buf_1
Xgate   stop div         vss vss vdd vdd gate   sky130_fd_sc_hd__and2b_2

* lock window
* The logic samples the divider at the reference edge to judge lock, and its
* plan gives that window 2.1 Tvco + 1 ns. div alone is high for one period, so
* win holds it on through count1 and count2 to the third clk edge after div:
* about 3 Tvco, 4.3 ns at 700 MHz. The smallest OR keeps the load on the
* count flip-flops to one cell input each.
Xwin    div count1 count2 vss vss vdd vdd win sky130_fd_sc_hd__or3_1

* code register, loaded on the fourth clk edge after div
Xcode6  clk next6 count3 vss vss vdd vdd code6  sky130_fd_sc_hd__edfxtp_1
Xcode5  clk next5 count3 vss vss vdd vdd code5  sky130_fd_sc_hd__edfxtp_1
Xcode4  clk next4 count3 vss vss vdd vdd code4  sky130_fd_sc_hd__edfxtp_1
Xcode3  clk next3 count3 vss vss vdd vdd code3  sky130_fd_sc_hd__edfxtp_1
Xcode2  clk next2 count3 vss vss vdd vdd code2  sky130_fd_sc_hd__edfxtp_1
Xcode1  clk next1 count3 vss vss vdd vdd code1  sky130_fd_sc_hd__edfxtp_1
Xcode0  clk next0 count3 vss vss vdd vdd code0  sky130_fd_sc_hd__edfxtp_1

.ends dacgate
