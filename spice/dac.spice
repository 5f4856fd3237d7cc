* ==============================================================================
* dac.spice    cancellation DAC, 7-bit code, 6-bit gain trim
* ==============================================================================

.subckt dac vdd vss en gate code6 code5 code4 code3 code2 code1 code0 trim5 trim4 trim3 trim2 trim1 trim0 dacref out

* The trim leg copies the pump's PMOS cell (w=4 l=4) from dacref and sets the
* gate tb of the array. Array units are w=8 l=8, the same W/L on four times
* the area, so the INL stays within 0.25 LSB under mismatch. Every unit runs
* all the time and is steered into out while the gate and en are high and
* its group is selected, and into dump otherwise. Dump is held at out by its
* own follower, so the unit drains do not move at the gate edges and a code
* change disturbs neither tb nor out. The references stay biased while en is
* low, so the outputs are ready within a few nanoseconds of its rise, and
* only the bias's pd cuts them.

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

xp_enb   enb    en     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xn_enb   enb    en     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Code buffers, scaled with the group so every group switches alike. Codes
* stop at 67, so code6 and code5 are never both high: group 6 is 32 units
* and borrows group 5, which is selected by code5 or code6. The second stage
* is a NOR with enb, so no group is selected while en is low.
xp_cb6   cb6    code6  vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  m=4   mult=4
xn_cb6   cb6    code6  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4   mult=4
xp_ct6a  cm6    cb6    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  m=4   mult=4
xp_ct6b  ct6    enb    cm6    vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  m=4   mult=4
xn_ct6a  ct6    cb6    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4   mult=4
xn_ct6b  ct6    enb    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4   mult=4
xp_o5a   o5m    code5  vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  m=4   mult=4
xp_o5b   cb5    code6  o5m    vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  m=4   mult=4
xn_o5a   cb5    code5  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4   mult=4
xn_o5b   cb5    code6  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4   mult=4
xp_ct5a  cm5    cb5    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  m=4   mult=4
xp_ct5b  ct5    enb    cm5    vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  m=4   mult=4
xn_ct5a  ct5    cb5    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4   mult=4
xn_ct5b  ct5    enb    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4   mult=4
xp_cb4   cb4    code4  vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  m=2   mult=2
xn_cb4   cb4    code4  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=2   mult=2
xp_ct4a  cm4    cb4    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  m=2   mult=2
xp_ct4b  ct4    enb    cm4    vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  m=2   mult=2
xn_ct4a  ct4    cb4    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=2   mult=2
xn_ct4b  ct4    enb    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=2   mult=2
xp_cb3   cb3    code3  vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xn_cb3   cb3    code3  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xp_ct3a  cm3    cb3    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xp_ct3b  ct3    enb    cm3    vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xn_ct3a  ct3    cb3    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xn_ct3b  ct3    enb    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xp_cb2   cb2    code2  vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xn_cb2   cb2    code2  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xp_ct2a  cm2    cb2    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xp_ct2b  ct2    enb    cm2    vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xn_ct2a  ct2    cb2    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xn_ct2b  ct2    enb    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xp_cb1   cb1    code1  vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xn_cb1   cb1    code1  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xp_ct1a  cm1    cb1    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xp_ct1b  ct1    enb    cm1    vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xn_ct1a  ct1    cb1    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xn_ct1b  ct1    enb    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xp_cb0   cb0    code0  vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xn_cb0   cb0    code0  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xp_ct0a  cm0    cb0    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xp_ct0b  ct0    enb    cm0    vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xn_ct0a  ct0    cb0    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xn_ct0b  ct0    enb    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Gate stretch. The pulse at the units ends later than it starts, by the two
* inverters of the chain, to make up what the gate from dacgate and the
* switch edges take off a one-period pulse at every corner.
xp_gs1   gs1    gate   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xn_gs1   gs1    gate   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xp_gs2   gs2    gs1    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xn_gs2   gs2    gs1    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

xp_gna   gim    gate   vdd    vdd  sky130_fd_pr__pfet_01v8     w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66                $ series pair: gi rises only after both are low
xp_gnb   gi     gs2    gim    vdd  sky130_fd_pr__pfet_01v8     w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xn_gna   gi     gate   vss    vss  sky130_fd_pr__nfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62                 $ the rising gate passes at once
xn_gnb   gi     gs2    vss    vss  sky130_fd_pr__nfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xp_gg    gg     gi     vdd    vdd  sky130_fd_pr__pfet_01v8     w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58                $ drives 128 steering drivers
xn_gg    gg     gi     vss    vss  sky130_fd_pr__nfet_01v8     w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* Trim reference
* ------------------------------------------------------------------------------

* The leg sums 8.8 fixed dacref units (8 whole and stacks of two, eight and
* five), whole units for trim5..trim3 and stacks of eight for trim2..trim0.
* A stack keeps the unit's width, so its 1/8 ratio (0.117 here) holds over
* the corners where a narrow cell did not.

xp_tfix  nd     dacref vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=8   mult=8   $ 8.6 fixed units: gain 0.71 at trim 0, 1.03 at 32
xp_tfh1  tfh    dacref vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_tfh2  nd     dacref tfh    vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_tfe1  tfe1   dacref vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58                 $ 1% more at mid trim covers the pump's extra DN charge at ss
xp_tfe2  tfe2   dacref tfe1   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_tfe3  tfe3   dacref tfe2   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_tfe4  tfe4   dacref tfe3   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_tfe5  tfe5   dacref tfe4   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_tfe6  tfe6   dacref tfe5   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_tfe7  tfe7   dacref tfe6   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_tfe8  nd     dacref tfe7   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_tfg1  tfg1   dacref vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ 1.6% more at mid trim: the dummy out switches took 1% off the charge at ff
xp_tfg2  tfg2   dacref tfg1   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_tfg3  tfg3   dacref tfg2   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_tfg4  tfg4   dacref tfg3   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_tfg5  nd     dacref tfg4   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_t5    t5     dacref vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=4   mult=4
xp_t4    t4     dacref vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=2   mult=2
xp_t3    t3     dacref vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_t2s1  t2s1   dacref vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=4   mult=4
xp_t2s2  t2s2   dacref t2s1   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=4   mult=4
xp_t2s3  t2s3   dacref t2s2   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=4   mult=4
xp_t2s4  t2s4   dacref t2s3   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=4   mult=4
xp_t2s5  t2s5   dacref t2s4   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=4   mult=4
xp_t2s6  t2s6   dacref t2s5   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=4   mult=4
xp_t2s7  t2s7   dacref t2s6   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=4   mult=4
xp_t2s8  t2     dacref t2s7   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=4   mult=4
xp_t1s1  t1s1   dacref vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=2   mult=2
xp_t1s2  t1s2   dacref t1s1   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=2   mult=2
xp_t1s3  t1s3   dacref t1s2   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=2   mult=2
xp_t1s4  t1s4   dacref t1s3   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=2   mult=2
xp_t1s5  t1s5   dacref t1s4   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=2   mult=2
xp_t1s6  t1s6   dacref t1s5   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=2   mult=2
xp_t1s7  t1s7   dacref t1s6   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=2   mult=2
xp_t1s8  t1     dacref t1s7   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=2   mult=2
xp_t0s1  t0s1   dacref vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_t0s2  t0s2   dacref t0s1   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_t0s3  t0s3   dacref t0s2   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_t0s4  t0s4   dacref t0s3   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_t0s5  t0s5   dacref t0s4   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_t0s6  t0s6   dacref t0s5   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_t0s7  t0s7   dacref t0s6   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_t0s8  t0     dacref t0s7   vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
xn_s5    t5     trim5  nd     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xn_s4    t4     trim4  nd     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xn_s3    t3     trim3  nd     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xn_s2    t2     trim2  nd     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xn_s1    t1     trim1  nd     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xn_s0    t0     trim0  nd     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* The tb diode is 32 units rather than 8, for Icp more supply, because tb
* drives 135 unit gates (8640 um2) and behind 8 units took up to 1.9 us to
* follow a one-step change of the pump code at code 5.
xn_nd    nd     nd     vss    vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58 m=3   mult=3   $ 3 cells take the sum
xn_nf    tb     nd     vss    vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58 m=8   mult=8   $ 8 cells feed the diode, so a unit is 1/12 of the sum
xp_tb    tb     tb     vdd    vdd  sky130_fd_pr__pfet_01v8     w=8    l=8    ad=2.32   as=2.32   pd=16.58 ps=16.58 m=32  mult=32  $ 32-unit diode
xc_tb    vdd    tb                 sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF

* ------------------------------------------------------------------------------
* Unit array
* ------------------------------------------------------------------------------

* Per unit: source, a NAND and an inverter, and the steering pair. A group
* that is not selected stays on dump, so its out switch never toggles. The
* NANDs are three times minimum width because the out switch turns on at a
* gate level that follows out, and slow edges make the charge depend on out.
* The out switches take channel charge from out as they close and return it
* as they open, several-fold more at 1 V than at 0.55 V. A dummy for every
* two of them, shorted on out and gated from the dump side, gives that charge
* back at each edge. The dummies are 0.6 um wide rather than 0.5, because
* the out switch also opens later the higher out is, and their extra channel
* charge offsets what that adds to the pulse.

xp_u6    x6     tb     vdd    vdd  sky130_fd_pr__pfet_01v8     w=8    l=8    ad=2.32   as=2.32   pd=16.58 ps=16.58 m=32  mult=32
xp_na6   gb6    gg     vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   m=32  mult=32
xp_nb6   gb6    ct6    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   m=32  mult=32
xn_na6   gb6    gg     gn6    vss  sky130_fd_pr__nfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62  m=32  mult=32
xn_nb6   gn6    ct6    vss    vss  sky130_fd_pr__nfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62  m=32  mult=32
xp_i6    gd6    gb6    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  m=32  mult=32
xn_i6    gd6    gb6    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=32  mult=32
xp_o6    out    gb6    x6     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0.145  as=0.145  pd=1.58  ps=1.58  m=32  mult=32  $ lvt: on with out at 0.45 V
xp_d6    dump   gd6    x6     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0.145  as=0.145  pd=1.58  ps=1.58  m=32  mult=32
xp_dm6   out    gd6    out    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.6  l=0.35 ad=0.174  as=0.174  pd=1.78  ps=1.78  m=16  mult=16  $ one per two out switches, 1.2 times as wide

xp_u5    x5     tb     vdd    vdd  sky130_fd_pr__pfet_01v8     w=8    l=8    ad=2.32   as=2.32   pd=16.58 ps=16.58 m=32  mult=32
xp_na5   gb5    gg     vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   m=32  mult=32
xp_nb5   gb5    ct5    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   m=32  mult=32
xn_na5   gb5    gg     gn5    vss  sky130_fd_pr__nfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62  m=32  mult=32
xn_nb5   gn5    ct5    vss    vss  sky130_fd_pr__nfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62  m=32  mult=32
xp_i5    gd5    gb5    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  m=32  mult=32
xn_i5    gd5    gb5    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=32  mult=32
xp_o5    out    gb5    x5     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0.145  as=0.145  pd=1.58  ps=1.58  m=32  mult=32
xp_d5    dump   gd5    x5     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0.145  as=0.145  pd=1.58  ps=1.58  m=32  mult=32
xp_dm5   out    gd5    out    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.6  l=0.35 ad=0.174  as=0.174  pd=1.78  ps=1.78  m=16  mult=16

xp_u4    x4     tb     vdd    vdd  sky130_fd_pr__pfet_01v8     w=8    l=8    ad=2.32   as=2.32   pd=16.58 ps=16.58 m=16  mult=16
xp_na4   gb4    gg     vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   m=16  mult=16
xp_nb4   gb4    ct4    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   m=16  mult=16
xn_na4   gb4    gg     gn4    vss  sky130_fd_pr__nfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62  m=16  mult=16
xn_nb4   gn4    ct4    vss    vss  sky130_fd_pr__nfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62  m=16  mult=16
xp_i4    gd4    gb4    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  m=16  mult=16
xn_i4    gd4    gb4    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=16  mult=16
xp_o4    out    gb4    x4     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0.145  as=0.145  pd=1.58  ps=1.58  m=16  mult=16
xp_d4    dump   gd4    x4     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0.145  as=0.145  pd=1.58  ps=1.58  m=16  mult=16
xp_dm4   out    gd4    out    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.6  l=0.35 ad=0.174  as=0.174  pd=1.78  ps=1.78  m=8   mult=8

xp_u3    x3     tb     vdd    vdd  sky130_fd_pr__pfet_01v8     w=8    l=8    ad=2.32   as=2.32   pd=16.58 ps=16.58 m=8   mult=8
xp_na3   gb3    gg     vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   m=8   mult=8
xp_nb3   gb3    ct3    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   m=8   mult=8
xn_na3   gb3    gg     gn3    vss  sky130_fd_pr__nfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62  m=8   mult=8
xn_nb3   gn3    ct3    vss    vss  sky130_fd_pr__nfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62  m=8   mult=8
xp_i3    gd3    gb3    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  m=8   mult=8
xn_i3    gd3    gb3    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=8   mult=8
xp_o3    out    gb3    x3     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0.145  as=0.145  pd=1.58  ps=1.58  m=8   mult=8
xp_d3    dump   gd3    x3     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0.145  as=0.145  pd=1.58  ps=1.58  m=8   mult=8
xp_dm3   out    gd3    out    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.6  l=0.35 ad=0.174  as=0.174  pd=1.78  ps=1.78  m=4   mult=4

xp_u2    x2     tb     vdd    vdd  sky130_fd_pr__pfet_01v8     w=8    l=8    ad=2.32   as=2.32   pd=16.58 ps=16.58 m=4   mult=4
xp_na2   gb2    gg     vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   m=4   mult=4
xp_nb2   gb2    ct2    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   m=4   mult=4
xn_na2   gb2    gg     gn2    vss  sky130_fd_pr__nfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62  m=4   mult=4
xn_nb2   gn2    ct2    vss    vss  sky130_fd_pr__nfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62  m=4   mult=4
xp_i2    gd2    gb2    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  m=4   mult=4
xn_i2    gd2    gb2    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4   mult=4
xp_o2    out    gb2    x2     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0.145  as=0.145  pd=1.58  ps=1.58  m=4   mult=4
xp_d2    dump   gd2    x2     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0.145  as=0.145  pd=1.58  ps=1.58  m=4   mult=4
xp_dm2   out    gd2    out    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.6  l=0.35 ad=0.174  as=0.174  pd=1.78  ps=1.78  m=2   mult=2

xp_u1    x1     tb     vdd    vdd  sky130_fd_pr__pfet_01v8     w=8    l=8    ad=2.32   as=2.32   pd=16.58 ps=16.58 m=2   mult=2
xp_na1   gb1    gg     vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   m=2   mult=2
xp_nb1   gb1    ct1    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   m=2   mult=2
xn_na1   gb1    gg     gn1    vss  sky130_fd_pr__nfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62  m=2   mult=2
xn_nb1   gn1    ct1    vss    vss  sky130_fd_pr__nfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62  m=2   mult=2
xp_i1    gd1    gb1    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  m=2   mult=2
xn_i1    gd1    gb1    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=2   mult=2
xp_o1    out    gb1    x1     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0.145  as=0.145  pd=1.58  ps=1.58  m=2   mult=2
xp_d1    dump   gd1    x1     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0.145  as=0.145  pd=1.58  ps=1.58  m=2   mult=2
xp_dm1   out    gd1    out    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.6  l=0.35 ad=0.174  as=0.174  pd=1.78  ps=1.78

xp_u0    x0     tb     vdd    vdd  sky130_fd_pr__pfet_01v8     w=8    l=8    ad=2.32   as=2.32   pd=16.58 ps=16.58
xp_na0   gb0    gg     vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xp_nb0   gb0    ct0    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xn_na0   gb0    gg     gn0    vss  sky130_fd_pr__nfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xn_nb0   gn0    ct0    vss    vss  sky130_fd_pr__nfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62
xp_i0    gd0    gb0    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xn_i0    gd0    gb0    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xp_o0    out    gb0    x0     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0.145  as=0.145  pd=1.58  ps=1.58
xp_d0    dump   gd0    x0     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0.145  as=0.145  pd=1.58  ps=1.58
xp_dm0   out    gd0    out    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42                 $ narrowest lvt, 1.4 times the others' share

* ------------------------------------------------------------------------------
* Dump buffer
* ------------------------------------------------------------------------------

* A PMOS pair (low half of the range) and an NMOS pair folded into the same
* load (high half) drive the gate g of an NMOS sink, with Miller compensation
* from dump. The tails come from tb and nd, so they follow the pump code.

xp_otp   tp     tb     vdd    vdd  sky130_fd_pr__pfet_01v8     w=8    l=8    ad=2.32   as=2.32   pd=16.58 ps=16.58 m=8   mult=8   $ 8 units
xp_p1    lo     dump   tp     vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_p2    g      out    tp     vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xn_l1    lo     lo     vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
xn_l2    g      lo     vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58

xn_otn   tn     nd     vss    vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58                $ one NMOS cell, a third of the trim sum
xn_n1    f1     dump   tn     vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xn_n2    f2     out    tn     vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_f1    f1     f1     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
xp_f2    f2     f2     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
xp_m1    g      f1     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
xp_m2    lo     f2     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58

* The dump capacitor holds dump while the selected units are away.
xn_sink  dump   g      vss    vss  sky130_fd_pr__nfet_01v8     w=10   l=0.5  ad=2.9    as=2.9    pd=20.58 ps=20.58 m=4   mult=4   $ sinks the whole array, up to 290 uA at pump code 31
xc_dump  dump   vss                sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF: 40 mV sag for code 34 in one 700 MHz period
xc_comp  g      dump               sky130_fd_pr__cap_mim_m3_1 w=8 l=8   $ 0.13 pF Miller

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* Estimated routing at 0.15 fF/um over an array about 100 um on a side.
cw_gg    gg     vss 38f                                        $ 250 um, along every group's NANDs
cw_out   out    vss 38f                                        $ 250 um, every out switch to the port
cw_dump  dump   vss 30f                                        $ 200 um, every dump switch and the follower

.ends dac
