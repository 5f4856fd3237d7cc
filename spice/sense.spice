* ==============================================================================
* sense.spice    StrongARM comparator with SR latch and offset trim
* ==============================================================================

.subckt sense vdd vss clk inp inn trim4 trim3 trim2 trim1 trim0 q

* ------------------------------------------------------------------------------
* Clock inversion
* ------------------------------------------------------------------------------

xclkn  clkb  clk   vss  vss sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xclkp  clkb  clk   vdd  vdd sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ tail, resets and 50 fF of dummies

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
* A PMOS pair in its own well keeps 0.45 V of gate drive at 1.25 V common mode
* and a 1.71 V supply. inp > inn charges y first.

xtail  tail  clkb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58 m=2
xinp   x     inp   tail tail sky130_fd_pr__pfet_01v8_lvt w=6    l=0.5  ad=1.74   as=1.74   pd=12.58 ps=12.58  $ 3 um2, 8.9 mV sigma of the pair
xinn   y     inn   tail tail sky130_fd_pr__pfet_01v8_lvt w=6    l=0.5  ad=1.74   as=1.74   pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* Kickback cancellation
* ------------------------------------------------------------------------------
* A dummy of each input device has its channel on clkb, so it gives back the
* gate charge that the input draws while the tail rises. The dummy tracks the
* common mode because both channels depend on the same gate voltage.

xdump  clkb  inp   clkb vdd  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.5  ad=1.74   as=1.74   pd=12.58 ps=12.58  $ same as the input device
xdumn  clkb  inn   clkb vdd  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.5  ad=1.74   as=1.74   pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* Regenerative pairs
* ------------------------------------------------------------------------------

xregpx outx  outy  x    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xregpy outy  outx  y    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xregnx outx  outy  vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xregny outy  outx  vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Discharge while clk is low
* ------------------------------------------------------------------------------

xrstox outx  clkb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrstoy outy  clkb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrstx  x     clkb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrsty  y     clkb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Integrating loads and trim
* ------------------------------------------------------------------------------
* The MIM loads lower the offset per fF of imbalance, so one minimum varactor
* makes a trim step. A varactor whose channel sits at a high trim bit loads x.
* The y bank is wired to code 16.

xloadx x     vss   sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 mult=1 m=1  $ 40 fF
xloady y     vss   sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 mult=1 m=1

xtx4   trim4 x     trim4 vdd sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=16  $ one unit per code step
xtx3   trim3 x     trim3 vdd sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=8
xtx2   trim2 x     trim2 vdd sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=4
xtx1   trim1 x     trim1 vdd sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=2
xtx0   trim0 x     trim0 vdd sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=1

xty4   vdd   y     vdd   vdd sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=16
xty3   vss   y     vss   vdd sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=8
xty2   vss   y     vss   vdd sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=4
xty1   vss   y     vss   vdd sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=2
xty0   vss   y     vss   vdd sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=1

* ------------------------------------------------------------------------------
* Output buffers and latch
* ------------------------------------------------------------------------------
* Equal inverters isolate outx and outy from the latch, whose input load
* depends on its state and would otherwise give 10 mV of hysteresis.

xbufnr rstb  outx  vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xbufpr rstb  outx  vdd  vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xbufns setb  outy  vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xbufps setb  outy  vdd  vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

xlatq  setb  qbar  vss vss vdd vdd qint  sky130_fd_sc_hd__nand2_1
xlatqb rstb  qint  vss vss vdd vdd qbar  sky130_fd_sc_hd__nand2_1
xdrvq  qint  vss   vss vdd vdd q         sky130_fd_sc_hd__buf_2
xdrvqb qbar  vss   vss vdd vdd qspare    sky130_fd_sc_hd__buf_2

.ends sense
