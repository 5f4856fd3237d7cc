* ==============================================================================
* mmd.spice    four-cell multi-modulus divider, moduli 6 to 16
* ==============================================================================

.subckt mmd vdd vss clk p4 p3 p2 p1 p0 div

* modulus register
* Latches open in the low half of the fourth clk period after the div edge and
* close on the fourth clk edge, so the word is taken on that edge and the logic
* has three clk periods after div. No cell reads the word before the fifth
* edge, and the half period of transparency gives the first cell's copy of
* the new end-of-cycle flag one and a half periods.
Xcount1 clk m0       vss vss vdd vdd count1 sky130_fd_sc_hd__dfxtp_1
Xcount2 clk count1   vss vss vdd vdd count2 sky130_fd_sc_hd__dfxtp_1
Xcount3 clk count2   vss vss vdd vdd load   sky130_fd_sc_hd__dfxtp_1
Xopen   clk load     vss vss vdd vdd open   sky130_fd_sc_hd__and2b_1

* word latches
Xq4     p4     open  vss vss vdd vdd q4    sky130_fd_sc_hd__dlxtp_1
Xq3     p3     open  vss vss vdd vdd q3    sky130_fd_sc_hd__dlxtp_1
Xq2     p2     open  vss vss vdd vdd q2    sky130_fd_sc_hd__dlxtp_1
Xq1     p1     open  vss vss vdd vdd q1    sky130_fd_sc_hd__dlxtp_1
Xq0     p0     open  vss vss vdd vdd q0    sky130_fd_sc_hd__dlxtp_1

* cell length decode
* A cell that is switched out is held reset, so it starts from the beginning
* of its count when it is switched in again. The decode follows the latches,
* so any power-up word sets a chain that ends its cycle and loads the next.
Xlast1  q3 q4        vss vss vdd vdd last1 sky130_fd_sc_hd__nor2_1
Xuse2   q3 q4        vss vss vdd vdd use2  sky130_fd_sc_hd__or2_1
Xlast2  q4           vss vss vdd vdd last2 sky130_fd_sc_hd__inv_1

* cells
Xcell0 vdd vss clk q0 vss   vdd  mod1 f0 mod0 divcell
Xcell1 vdd vss f0  q1 last1 vdd  mod2 f1 mod1 divcell
Xcell2 vdd vss f1  q2 last2 use2 mod3 f2 mod2 divcell
Xcell3 vdd vss f2  q3 vdd   q4   vss  f3 mod3 divcell

* output
Xend  clk mod0       vss vss vdd vdd m0    sky130_fd_sc_hd__dfxtp_1
Xdiv  m0             vss vss vdd vdd div   sky130_fd_sc_hd__clkbuf_4

* wire loads
* clk runs past eight flops and the latch gate, about 60 um, and the word and
* decode nets reach all four cells, about 30 um each.
cwclk   clk   vss 9f
cwopen  open  vss 6f
cwq4    q4    vss 5f
cwq3    q3    vss 5f
cwq2    q2    vss 5f
cwq1    q1    vss 5f
cwq0    q0    vss 5f
cwlast1 last1 vss 5f
cwuse2  use2  vss 5f
cwlast2 last2 vss 5f
cwm0    m0    vss 3f
cwmod1  mod1  vss 3f
cwmod2  mod2  vss 3f
cwmod3  mod3  vss 3f
cwf0    f0    vss 3f
cwf1    f1    vss 3f
cwf2    f2    vss 3f

.ends mmd
