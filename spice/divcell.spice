* ==============================================================================
* divcell.spice    extended 2/3 divider cell, swallow at the end
* ==============================================================================

.subckt divcell vdd vss clk p last rstb modin fout modout

* next state
* The extra input period is swallowed at the end of the cell's output period,
* after its second low period, so no cell reads p early in the division cycle.
Xwindow  held  last        vss vss vdd vdd window  sky130_fd_sc_hd__or2_1
Xwide    window p          vss vss vdd vdd wideb   sky130_fd_sc_hd__nand2_1
Xstretch swallow wideb     vss vss vdd vdd stretch sky130_fd_sc_hd__nor2_1
Xfnext   fout  stretch     vss vss vdd vdd fnext   sky130_fd_sc_hd__nor2_1
Xsnext   fout  stretch     vss vss vdd vdd snext   sky130_fd_sc_hd__and2b_1

* end-of-cycle flag
* modout is the next state of this cell's end-of-cycle flag, not a register.
* It marks the next-to-last input period, the high one without a swallow and
* the first low one with it, and the previous cell copies it on the edge that
* clocks the next cell. The new word reaches the first cell's copy through
* this path within one clk period, so it is kept to three gates.
Xpbar    p                 vss vss vdd vdd pbar    sky130_fd_sc_hd__inv_1
Xlate    swallow p         vss vss vdd vdd late    sky130_fd_sc_hd__nor2b_1
Xending  late  pbar fout   vss vss vdd vdd ending  sky130_fd_sc_hd__mux2_1
Xmodout  window ending rstb vss vss vdd vdd modout sky130_fd_sc_hd__and3_1
Xhnext   held  modin fnext vss vss vdd vdd hnext   sky130_fd_sc_hd__mux2_1

* state, held at the start of count while rstb is low
* fout clocks the next cell as well, so its flop is the double-drive one.
Xf  clk fnext rstb vss vss vdd vdd fout    sky130_fd_sc_hd__dfstp_2
Xs  clk snext rstb vss vss vdd vdd swallow sky130_fd_sc_hd__dfrtp_1
Xh  clk hnext rstb vss vss vdd vdd held    sky130_fd_sc_hd__dfrtp_1

* wire loads, about 15 um a net inside the cell
cwfout  fout    vss 2f
cwsw    swallow vss 2f
cwheld  held    vss 2f
cwwin   window  vss 2f

.ends divcell
