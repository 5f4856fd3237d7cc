* ==============================================================================
* pfd.spice    tristate phase-frequency detector with delayed reset
* ==============================================================================

.subckt pfd vdd vss ref div up upb dn dnb

* ------------------------------------------------------------------------------
* Flip-flops and reset
* ------------------------------------------------------------------------------
* The long-channel delay cell holds the reset path near 0.45 ns over the
* corners, so both outputs always reach full swing before the reset.

xffup  ref  vdd rstb vss vss                     vdd    vdd                            qup                      sky130_fd_sc_hd__dfrtp_1
xffdn  div  vdd rstb vss vss                     vdd    vdd                            qdn                      sky130_fd_sc_hd__dfrtp_1
xboth  qup  qdn vss  vss vdd                     vdd    both                           sky130_fd_sc_hd__nand2_1
xdelay both vss vss  vdd vdd                     rstb   sky130_fd_sc_hd__dlygate4sd3_1

* ------------------------------------------------------------------------------
* Up outputs
* ------------------------------------------------------------------------------
* The complement path runs through an always-on transmission gate in place of
* the inverter of the true path, and a weak latch aligns the crossing.

xnupi  upi  qup vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15                         ad=0.1885                as=0.1885                pd=1.88 ps=1.88  $ light load on the flop
xpupi  upi  qup vdd  vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15                         ad=0.377                 as=0.377                 pd=3.18 ps=3.18
xnupt  qup  vdd upt  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15                         ad=0.1885                as=0.1885                pd=1.88 ps=1.88  $ same as the inverter
xpupt  qup  vss upt  vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15                         ad=0.377                 as=0.377                 pd=3.18 ps=3.18

xnup   up   upi vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15                         ad=0.29                  as=0.29                  pd=2.58 ps=2.58  $ 25 fF switch gate in 30 ps
xpup   up   upi vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15                         ad=0.58                  as=0.58                  pd=4.58 ps=4.58
xnupb  upb  upt vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15                         ad=0.29                  as=0.29                  pd=2.58 ps=2.58
xpupb  upb  upt vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15                         ad=0.58                  as=0.58                  pd=4.58 ps=4.58

xnupx  up   upb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15                         ad=0.1218                as=0.1218                pd=1.42 ps=1.42  $ latch at 0.42 of the driver
xpupx  up   upb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15                         ad=0.2436                as=0.2436                pd=2.26 ps=2.26
xnupy  upb  up  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15                         ad=0.1218                as=0.1218                pd=1.42 ps=1.42
xpupy  upb  up  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15                         ad=0.2436                as=0.2436                pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Down outputs
* ------------------------------------------------------------------------------

xndni  dni  qdn vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15                         ad=0.1885                as=0.1885                pd=1.88 ps=1.88
xpdni  dni  qdn vdd  vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15                         ad=0.377                 as=0.377                 pd=3.18 ps=3.18
xndnt  qdn  vdd dnt  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15                         ad=0.1885                as=0.1885                pd=1.88 ps=1.88
xpdnt  qdn  vss dnt  vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15                         ad=0.377                 as=0.377                 pd=3.18 ps=3.18

xndn   dn   dni vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15                         ad=0.29                  as=0.29                  pd=2.58 ps=2.58
xpdn   dn   dni vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15                         ad=0.58                  as=0.58                  pd=4.58 ps=4.58
xndnb  dnb  dnt vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15                         ad=0.29                  as=0.29                  pd=2.58 ps=2.58
xpdnb  dnb  dnt vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15                         ad=0.58                  as=0.58                  pd=4.58 ps=4.58

xndnx  dn   dnb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15                         ad=0.1218                as=0.1218                pd=1.42 ps=1.42
xpdnx  dn   dnb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15                         ad=0.2436                as=0.2436                pd=2.26 ps=2.26
xndny  dnb  dn  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15                         ad=0.1218                as=0.1218                pd=1.42 ps=1.42
xpdny  dnb  dn  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15                         ad=0.2436                as=0.2436                pd=2.26 ps=2.26

.ends pfd
