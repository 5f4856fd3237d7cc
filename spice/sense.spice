* ==============================================================================
* sense.spice    preamplified StrongARM comparator with offset trim
* ==============================================================================

.subckt sense vdd vss clk inp inn trim4 trim3 trim2 trim1 trim0 q

* ------------------------------------------------------------------------------
* Constant-gm bias
* ------------------------------------------------------------------------------
* The preamplifier gain is gm times a load of the same resistor type as rbias,
* so the gain, and with it the trim step at the input, moves less over the
* corners than with a fixed current. A long device leaks current into nbias
* so that the loop cannot rest at zero.

xbn1   nbias  nbias  vss    vss  sky130_fd_pr__nfet_01v8     w=4    l=2    mult=1  m=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ unit side
xbn2   pbias  nbias  nsrc   vss  sky130_fd_pr__nfet_01v8     w=4    l=2    mult=8  m=8  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ ratio 8
xrbias nsrc   vss    vss         sky130_fd_pr__res_high_po   w=1.41 l=40   mult=1  m=1                                           $ 9.5 kOhm, 15 uA
xbp1   nbias  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    mult=1  m=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xbp2   pbias  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    mult=1  m=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xstart nbias  vss    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   mult=1  m=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ start-up leak

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------
* The preamplifier runs all the time, so no clocked channel charge reaches
* the loop filter. Native devices keep the pair in saturation from 0.45 V to
* 1.25 V of common mode and match twice as well as a low-threshold PMOS pair
* of the same gate capacitance. inp above inn pulls pa below pb.

xtail  tail   nbias  vss    vss  sky130_fd_pr__nfet_01v8     w=4    l=2    mult=2  m=2  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 31 uA, low enough to keep the pair saturated at 1.25 V, ff, 125 C
xpa    pa     inp    tail   vss  sky130_fd_pr__nfet_03v3_nvt w=10   l=0.9  mult=12 m=12 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 108 um2, 1.1 mV sigma of the pair
xpb    pb     inn    tail   vss  sky130_fd_pr__nfet_03v3_nvt w=10   l=0.9  mult=12 m=12 ad=2.9    as=2.9    pd=20.58  ps=20.58
xrla   vdd    pa     vss         sky130_fd_pr__res_high_po   w=1.41 l=76   mult=1  m=1                                           $ 18 kOhm, gain about 5.5, 1.9 ns
xrlb   vdd    pb     vss         sky130_fd_pr__res_high_po   w=1.41 l=76   mult=1  m=1

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------
* pb above pa discharges x first, and outx falls.

xsat   stail  clk    vss    vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 mult=1  m=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xsax   x      pb     stail  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    mult=1  m=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 4 um2, 2.4 mV sigma, 0.45 mV at the input
xsay   y      pa     stail  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    mult=1  m=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

xregnx outx   outy   x      vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  mult=1  m=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 1 um2, latch offset over the SA gain
xregny outy   outx   y      vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  mult=1  m=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xregpx outx   outy   vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  mult=1  m=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xregpy outy   outx   vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.5  mult=1  m=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* precharge while clk is low
xprox  outx   clk    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 mult=1  m=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xproy  outy   clk    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 mult=1  m=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xprx   x      clk    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 mult=1  m=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xpry   y      clk    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 mult=1  m=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* ------------------------------------------------------------------------------
* Integrating loads and trim
* ------------------------------------------------------------------------------
* A varactor whose channel sits at a low trim bit is inverted and loads x, so
* a higher code speeds x and lowers the threshold. The y bank is wired to
* code 16. The MIM loads set the offset per unit.

xloadx x      vss    sky130_fd_pr__cap_mim_m3_1  w=5.6 l=5.6 mult=1 m=1                                                          $ 66 fF, about 0.23 mV a step at the input
xloady y      vss    sky130_fd_pr__cap_mim_m3_1  w=5.6 l=5.6 mult=1 m=1

xtx4   trim4  x      trim4  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 mult=16 m=16 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ one unit per code step
xtx3   trim3  x      trim3  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 mult=8  m=8  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xtx2   trim2  x      trim2  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 mult=4  m=4  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xtx1   trim1  x      trim1  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 mult=2  m=2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xtx0   trim0  x      trim0  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 mult=1  m=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

xty4   vdd    y      vdd    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 mult=16 m=16 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xty3   vss    y      vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 mult=8  m=8  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xty2   vss    y      vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 mult=4  m=4  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xty1   vss    y      vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 mult=2  m=2  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xty0   vss    y      vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 mult=1  m=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Output buffers and latch
* ------------------------------------------------------------------------------
* Equal inverters isolate outx and outy from the latch, whose input load
* depends on its state and would otherwise give 10 mV of hysteresis.

xbufnx setx   outx   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 mult=1  m=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xbufpx setx   outx   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 mult=1  m=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xbufny rsty   outy   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 mult=1  m=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xbufpy rsty   outy   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 mult=1  m=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

xlatq  rsty   qbar   vss vss vdd vdd qint  sky130_fd_sc_hd__nor2_1
xlatqb setx   qint   vss vss vdd vdd qbar  sky130_fd_sc_hd__nor2_1
xdrvq  qint   vss    vss vdd vdd q         sky130_fd_sc_hd__buf_2
xdrvqb qbar   vss    vss vdd vdd qspare    sky130_fd_sc_hd__buf_2

.ends sense
