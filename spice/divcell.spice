* ==============================================================================
* divcell.spice    extended 2/3 divider cell with modout lookahead
* ==============================================================================

.subckt divcell vdd vss clk p last rstb modin fout modout

* next state
Xwindow  held  last        vss vss vdd vdd window  sky130_fd_sc_hd__or2_1
Xfnext   fout  swallow     vss vss vdd vdd fnext   sky130_fd_sc_hd__nor2_1
Xsnext   window fout p     vss vss vdd vdd snext   sky130_fd_sc_hd__and3_1
Xpbar    p                 vss vss vdd vdd pbar    sky130_fd_sc_hd__inv_1
Xend     fout  pbar swallow vss vss vdd vdd ending sky130_fd_sc_hd__a21o_1
Xmodout  window ending rstb vss vss vdd vdd modout  sky130_fd_sc_hd__and3_1

* modout is the next state of this cell's end-of-cycle flag, not a register.
* The previous cell copies modin on the edge that clocks the next cell, so the
* flag reaches it one flop delay sooner than through a register of its own.
Xhnext   held  modin fnext vss vss vdd vdd hnext   sky130_fd_sc_hd__mux2_1

* state, held at the start of count while rstb is low
Xf  clk fnext rstb vss vss vdd vdd fout    sky130_fd_sc_hd__dfstp_2
Xs  clk snext rstb vss vss vdd vdd swallow sky130_fd_sc_hd__dfrtp_1
Xh  clk hnext rstb vss vss vdd vdd held    sky130_fd_sc_hd__dfrtp_1

.ends divcell
