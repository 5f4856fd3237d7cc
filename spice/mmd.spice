* ==============================================================================
* mmd.spice    four-cell multi-modulus divider, moduli 6 to 16
* ==============================================================================

.subckt mmd vdd vss clk p4 p3 p2 p1 p0 div

* modulus register
* The word is loaded on the second clk edge after the div edge. Every swallow
* of the cycle is decided later, and a p that arrives 2 ns after div still
* sets the cycle that div starts.
Xarm  clk m0         vss vss vdd vdd load  sky130_fd_sc_hd__dfxtp_1
Xq4   clk p4 load    vss vss vdd vdd q4    sky130_fd_sc_hd__edfxtp_1
Xq3   clk p3 load    vss vss vdd vdd q3    sky130_fd_sc_hd__edfxtp_1
Xq2   clk p2 load    vss vss vdd vdd q2    sky130_fd_sc_hd__edfxtp_1
Xq1   clk p1 load    vss vss vdd vdd q1    sky130_fd_sc_hd__edfxtp_1
Xq0   clk p0 load    vss vss vdd vdd q0    sky130_fd_sc_hd__edfxtp_1

* cell length decode
* A cell that is switched out is held reset, so it starts from the beginning
* of its count when it is switched in again.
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

.ends mmd
