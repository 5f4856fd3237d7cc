* ==============================================================================
* vco.spice    four-stage differential ring, 16 thermometer bands
* ==============================================================================

.subckt vco vdd vss en vctrl band3 band2 band1 band0 nb outp outn

* Each stage is a pair of inverters with a cross-coupled pair between its
* outputs, all fed through one PMOS header and one NMOS footer. The latch keeps
* the two sides complementary, so the ring of eight inverters can only run
* differentially. The rails carry a copy of a reference current set mostly by
* vctrl over a small floor from nb.

* ------------------------------------------------------------------------------
* Enable and band decode
* ------------------------------------------------------------------------------
* Element k of every bank is switched in while band[3:0] is below k, so band 15
* has none in and is the fastest, and each band down adds one element.

xenb     en                      vss   vss  vdd  vdd  enb   sky130_fd_sc_hd__inv_1

* even elements
xd02     band3 band2 band1       vss   vss  vdd  vdd  on02  sky130_fd_sc_hd__nor3_1
xd04     band3 band2             vss   vss  vdd  vdd  on04  sky130_fd_sc_hd__nor2_1
xd06     band2 band1 band3       vss   vss  vdd  vdd  on06  sky130_fd_sc_hd__a21oi_1
xd08     band3                   vss   vss  vdd  vdd  on08  sky130_fd_sc_hd__inv_1
xd10     band2 band1 band3       vss   vss  vdd  vdd  on10  sky130_fd_sc_hd__o21ai_1
xd12     band3 band2             vss   vss  vdd  vdd  on12  sky130_fd_sc_hd__nand2_1
xd14     band3 band2 band1       vss   vss  vdd  vdd  on14  sky130_fd_sc_hd__nand3_1

* band[3:1] at least 1, 2, 3, 5, 6 and 7
xu1      on02                    vss   vss  vdd  vdd  up1   sky130_fd_sc_hd__inv_1
xu2      on04                    vss   vss  vdd  vdd  up2   sky130_fd_sc_hd__inv_1
xu3      on06                    vss   vss  vdd  vdd  up3   sky130_fd_sc_hd__inv_1
xu5      on10                    vss   vss  vdd  vdd  up5   sky130_fd_sc_hd__inv_1
xu6      on12                    vss   vss  vdd  vdd  up6   sky130_fd_sc_hd__inv_1
xu7      on14                    vss   vss  vdd  vdd  up7   sky130_fd_sc_hd__inv_1

* odd elements
xd01     band3 band2 band1 band0 vss   vss  vdd  vdd  on01  sky130_fd_sc_hd__nor4_1
xd03     up1   band0 up2         vss   vss  vdd  vdd  on03  sky130_fd_sc_hd__a21oi_1
xd05     up2   band0 up3         vss   vss  vdd  vdd  on05  sky130_fd_sc_hd__a21oi_1
xd07     up3   band0 band3       vss   vss  vdd  vdd  on07  sky130_fd_sc_hd__a21oi_1
xd09     band3 band0 up5         vss   vss  vdd  vdd  on09  sky130_fd_sc_hd__a21oi_1
xd11     up5   band0 up6         vss   vss  vdd  vdd  on11  sky130_fd_sc_hd__a21oi_1
xd13     up6   band0 up7         vss   vss  vdd  vdd  on13  sky130_fd_sc_hd__a21oi_1
xd15     band3 band2 band1 band0 vss   vss  vdd  vdd  on15  sky130_fd_sc_hd__nand4_1

* ------------------------------------------------------------------------------
* Reference current
* ------------------------------------------------------------------------------

xfix     pref  nb    vss   vss  sky130_fd_pr__nfet_01v8       w=2     l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=4  $ 4 units: 40 uA floor, keeps the ring running at vctrl 0.45 V
xvi      pref  vctrl vdeg  vss  sky130_fd_pr__nfet_01v8_lvt   w=4     l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58       $ lvt, so it conducts at 0.45 V and carries most of the tuning
xrdeg    vdeg  vss   vss   sky130_fd_pr__res_high_po w=0.69 l=0.5                             $ about 0.76 kOhm, only softens the square law toward 1.25 V

xpd      pref  pref  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt   w=8     l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58      $ lvt: regular pfet needs 1.3 V at this length
xpc      nref  pref  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt   w=8     l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58      $ 1:1 copy for the footers
xnd      nref  nref  vss   vss  sky130_fd_pr__nfet_01v8       w=4     l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58       $ footers mirror this at 7:1

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------
* Stage k drives sk, and stage 4 drives the output pair, which feeds stage 1
* crossed. The switching PMOS stay at 0.15 um because the regular pfet at
* 0.3 um leaves the unstarved ring too slow to starve. Every stage node carries
* an estimated 60 um of route and a bank of 15 capacitors, each to vss through
* its own NMOS switch. The weights fall by 1.075 from element 1 to element 15,
* so the band centres step by about 7.6% and span a ratio of about 3.

* stage 1
xh1      top1  pref  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt   w=56    l=0.5  ad=16.24  as=16.24  pd=112.58 ps=112.58      $ 7 x the reference sets the edge rate
xf1      bot1  nref  vss   vss  sky130_fd_pr__nfet_01v8       w=28    l=0.5  ad=8.12   as=8.12   pd=56.58 ps=56.58      $ 7 x the reference
xp1p     s1p   outn  top1  vdd  sky130_fd_pr__pfet_01v8       w=8     l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58      $ 2:1 against the weak pfet
xn1p     s1p   outn  bot1  vss  sky130_fd_pr__nfet_01v8       w=4     l=0.3  ad=1.16   as=1.16   pd=8.58  ps=8.58       $ twice minimum length
xlp1p    s1p   s1n   top1  vdd  sky130_fd_pr__pfet_01v8       w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58       $ latch at a quarter of the inverter
xln1p    s1p   s1n   bot1  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.3  ad=0.29   as=0.29   pd=2.58  ps=2.58
cw1p     s1p   vss   9f                                                                       $ 60 um of route at 0.15 fF/um
xp1n     s1n   outp  top1  vdd  sky130_fd_pr__pfet_01v8       w=8     l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58
xn1n     s1n   outp  bot1  vss  sky130_fd_pr__nfet_01v8       w=4     l=0.3  ad=1.16   as=1.16   pd=8.58  ps=8.58
xlp1n    s1n   s1p   top1  vdd  sky130_fd_pr__pfet_01v8       w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xln1n    s1n   s1p   bot1  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.3  ad=0.29   as=0.29   pd=2.58  ps=2.58
cw1n     s1n   vss   9f

* s1p bank
xc1p01   s1p   c1p01 sky130_fd_pr__cap_mim_m3_1 w=2     l=3.5                                 $ largest element, 1.075^14 of element 15
xc1p02   s1p   c1p02 sky130_fd_pr__cap_mim_m3_1 w=2     l=3.24
xc1p03   s1p   c1p03 sky130_fd_pr__cap_mim_m3_1 w=2     l=3.01
xc1p04   s1p   c1p04 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.79
xc1p05   s1p   c1p05 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.58
xc1p06   s1p   c1p06 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.39
xc1p07   s1p   c1p07 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.21
xc1p08   s1p   c1p08 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.05
xc1p09   s1p   c1p09 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.9
xc1p10   s1p   c1p10 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.75
xc1p11   s1p   c1p11 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.62
xc1p12   s1p   c1p12 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.5
xc1p13   s1p   c1p13 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.38
xc1p14   s1p   c1p14 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.28
xc1p15   s1p   c1p15 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.18                                $ smallest, 0.075 of the node's own load
xs1p01   c1p01 on01  vss   vss  sky130_fd_pr__nfet_01v8       w=2.61  l=0.15 ad=0.7569 as=0.7569 pd=5.8   ps=5.8        $ width follows the capacitor, 1 um a 6 fF
xs1p02   c1p02 on02  vss   vss  sky130_fd_pr__nfet_01v8       w=2.43  l=0.15 ad=0.7047 as=0.7047 pd=5.44  ps=5.44
xs1p03   c1p03 on03  vss   vss  sky130_fd_pr__nfet_01v8       w=2.26  l=0.15 ad=0.6554 as=0.6554 pd=5.1   ps=5.1
xs1p04   c1p04 on04  vss   vss  sky130_fd_pr__nfet_01v8       w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
xs1p05   c1p05 on05  vss   vss  sky130_fd_pr__nfet_01v8       w=1.96  l=0.15 ad=0.5684 as=0.5684 pd=4.5   ps=4.5
xs1p06   c1p06 on06  vss   vss  sky130_fd_pr__nfet_01v8       w=1.82  l=0.15 ad=0.5278 as=0.5278 pd=4.22  ps=4.22
xs1p07   c1p07 on07  vss   vss  sky130_fd_pr__nfet_01v8       w=1.69  l=0.15 ad=0.4901 as=0.4901 pd=3.96  ps=3.96
xs1p08   c1p08 on08  vss   vss  sky130_fd_pr__nfet_01v8       w=1.58  l=0.15 ad=0.4582 as=0.4582 pd=3.74  ps=3.74
xs1p09   c1p09 on09  vss   vss  sky130_fd_pr__nfet_01v8       w=1.47  l=0.15 ad=0.4263 as=0.4263 pd=3.52  ps=3.52
xs1p10   c1p10 on10  vss   vss  sky130_fd_pr__nfet_01v8       w=1.36  l=0.15 ad=0.3944 as=0.3944 pd=3.3   ps=3.3
xs1p11   c1p11 on11  vss   vss  sky130_fd_pr__nfet_01v8       w=1.27  l=0.15 ad=0.3683 as=0.3683 pd=3.12  ps=3.12
xs1p12   c1p12 on12  vss   vss  sky130_fd_pr__nfet_01v8       w=1.18  l=0.15 ad=0.3422 as=0.3422 pd=2.94  ps=2.94
xs1p13   c1p13 on13  vss   vss  sky130_fd_pr__nfet_01v8       w=1.1   l=0.15 ad=0.319  as=0.319  pd=2.78  ps=2.78
xs1p14   c1p14 on14  vss   vss  sky130_fd_pr__nfet_01v8       w=1.02  l=0.15 ad=0.2958 as=0.2958 pd=2.62  ps=2.62
xs1p15   c1p15 on15  vss   vss  sky130_fd_pr__nfet_01v8       w=0.95  l=0.15 ad=0.2755 as=0.2755 pd=2.48  ps=2.48

* s1n bank
xc1n01   s1n   c1n01 sky130_fd_pr__cap_mim_m3_1 w=2     l=3.5
xc1n02   s1n   c1n02 sky130_fd_pr__cap_mim_m3_1 w=2     l=3.24
xc1n03   s1n   c1n03 sky130_fd_pr__cap_mim_m3_1 w=2     l=3.01
xc1n04   s1n   c1n04 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.79
xc1n05   s1n   c1n05 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.58
xc1n06   s1n   c1n06 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.39
xc1n07   s1n   c1n07 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.21
xc1n08   s1n   c1n08 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.05
xc1n09   s1n   c1n09 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.9
xc1n10   s1n   c1n10 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.75
xc1n11   s1n   c1n11 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.62
xc1n12   s1n   c1n12 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.5
xc1n13   s1n   c1n13 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.38
xc1n14   s1n   c1n14 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.28
xc1n15   s1n   c1n15 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.18
xs1n01   c1n01 on01  vss   vss  sky130_fd_pr__nfet_01v8       w=2.61  l=0.15 ad=0.7569 as=0.7569 pd=5.8   ps=5.8
xs1n02   c1n02 on02  vss   vss  sky130_fd_pr__nfet_01v8       w=2.43  l=0.15 ad=0.7047 as=0.7047 pd=5.44  ps=5.44
xs1n03   c1n03 on03  vss   vss  sky130_fd_pr__nfet_01v8       w=2.26  l=0.15 ad=0.6554 as=0.6554 pd=5.1   ps=5.1
xs1n04   c1n04 on04  vss   vss  sky130_fd_pr__nfet_01v8       w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
xs1n05   c1n05 on05  vss   vss  sky130_fd_pr__nfet_01v8       w=1.96  l=0.15 ad=0.5684 as=0.5684 pd=4.5   ps=4.5
xs1n06   c1n06 on06  vss   vss  sky130_fd_pr__nfet_01v8       w=1.82  l=0.15 ad=0.5278 as=0.5278 pd=4.22  ps=4.22
xs1n07   c1n07 on07  vss   vss  sky130_fd_pr__nfet_01v8       w=1.69  l=0.15 ad=0.4901 as=0.4901 pd=3.96  ps=3.96
xs1n08   c1n08 on08  vss   vss  sky130_fd_pr__nfet_01v8       w=1.58  l=0.15 ad=0.4582 as=0.4582 pd=3.74  ps=3.74
xs1n09   c1n09 on09  vss   vss  sky130_fd_pr__nfet_01v8       w=1.47  l=0.15 ad=0.4263 as=0.4263 pd=3.52  ps=3.52
xs1n10   c1n10 on10  vss   vss  sky130_fd_pr__nfet_01v8       w=1.36  l=0.15 ad=0.3944 as=0.3944 pd=3.3   ps=3.3
xs1n11   c1n11 on11  vss   vss  sky130_fd_pr__nfet_01v8       w=1.27  l=0.15 ad=0.3683 as=0.3683 pd=3.12  ps=3.12
xs1n12   c1n12 on12  vss   vss  sky130_fd_pr__nfet_01v8       w=1.18  l=0.15 ad=0.3422 as=0.3422 pd=2.94  ps=2.94
xs1n13   c1n13 on13  vss   vss  sky130_fd_pr__nfet_01v8       w=1.1   l=0.15 ad=0.319  as=0.319  pd=2.78  ps=2.78
xs1n14   c1n14 on14  vss   vss  sky130_fd_pr__nfet_01v8       w=1.02  l=0.15 ad=0.2958 as=0.2958 pd=2.62  ps=2.62
xs1n15   c1n15 on15  vss   vss  sky130_fd_pr__nfet_01v8       w=0.95  l=0.15 ad=0.2755 as=0.2755 pd=2.48  ps=2.48

* stage 2
xh2      top2  pref  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt   w=56    l=0.5  ad=16.24  as=16.24  pd=112.58 ps=112.58
xf2      bot2  nref  vss   vss  sky130_fd_pr__nfet_01v8       w=28    l=0.5  ad=8.12   as=8.12   pd=56.58 ps=56.58
xp2p     s2p   s1p   top2  vdd  sky130_fd_pr__pfet_01v8       w=8     l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58
xn2p     s2p   s1p   bot2  vss  sky130_fd_pr__nfet_01v8       w=4     l=0.3  ad=1.16   as=1.16   pd=8.58  ps=8.58
xlp2p    s2p   s2n   top2  vdd  sky130_fd_pr__pfet_01v8       w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xln2p    s2p   s2n   bot2  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.3  ad=0.29   as=0.29   pd=2.58  ps=2.58
cw2p     s2p   vss   9f
xp2n     s2n   s1n   top2  vdd  sky130_fd_pr__pfet_01v8       w=8     l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58
xn2n     s2n   s1n   bot2  vss  sky130_fd_pr__nfet_01v8       w=4     l=0.3  ad=1.16   as=1.16   pd=8.58  ps=8.58
xlp2n    s2n   s2p   top2  vdd  sky130_fd_pr__pfet_01v8       w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xln2n    s2n   s2p   bot2  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.3  ad=0.29   as=0.29   pd=2.58  ps=2.58
cw2n     s2n   vss   9f

* s2p bank
xc2p01   s2p   c2p01 sky130_fd_pr__cap_mim_m3_1 w=2     l=3.5
xc2p02   s2p   c2p02 sky130_fd_pr__cap_mim_m3_1 w=2     l=3.24
xc2p03   s2p   c2p03 sky130_fd_pr__cap_mim_m3_1 w=2     l=3.01
xc2p04   s2p   c2p04 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.79
xc2p05   s2p   c2p05 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.58
xc2p06   s2p   c2p06 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.39
xc2p07   s2p   c2p07 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.21
xc2p08   s2p   c2p08 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.05
xc2p09   s2p   c2p09 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.9
xc2p10   s2p   c2p10 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.75
xc2p11   s2p   c2p11 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.62
xc2p12   s2p   c2p12 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.5
xc2p13   s2p   c2p13 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.38
xc2p14   s2p   c2p14 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.28
xc2p15   s2p   c2p15 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.18
xs2p01   c2p01 on01  vss   vss  sky130_fd_pr__nfet_01v8       w=2.61  l=0.15 ad=0.7569 as=0.7569 pd=5.8   ps=5.8
xs2p02   c2p02 on02  vss   vss  sky130_fd_pr__nfet_01v8       w=2.43  l=0.15 ad=0.7047 as=0.7047 pd=5.44  ps=5.44
xs2p03   c2p03 on03  vss   vss  sky130_fd_pr__nfet_01v8       w=2.26  l=0.15 ad=0.6554 as=0.6554 pd=5.1   ps=5.1
xs2p04   c2p04 on04  vss   vss  sky130_fd_pr__nfet_01v8       w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
xs2p05   c2p05 on05  vss   vss  sky130_fd_pr__nfet_01v8       w=1.96  l=0.15 ad=0.5684 as=0.5684 pd=4.5   ps=4.5
xs2p06   c2p06 on06  vss   vss  sky130_fd_pr__nfet_01v8       w=1.82  l=0.15 ad=0.5278 as=0.5278 pd=4.22  ps=4.22
xs2p07   c2p07 on07  vss   vss  sky130_fd_pr__nfet_01v8       w=1.69  l=0.15 ad=0.4901 as=0.4901 pd=3.96  ps=3.96
xs2p08   c2p08 on08  vss   vss  sky130_fd_pr__nfet_01v8       w=1.58  l=0.15 ad=0.4582 as=0.4582 pd=3.74  ps=3.74
xs2p09   c2p09 on09  vss   vss  sky130_fd_pr__nfet_01v8       w=1.47  l=0.15 ad=0.4263 as=0.4263 pd=3.52  ps=3.52
xs2p10   c2p10 on10  vss   vss  sky130_fd_pr__nfet_01v8       w=1.36  l=0.15 ad=0.3944 as=0.3944 pd=3.3   ps=3.3
xs2p11   c2p11 on11  vss   vss  sky130_fd_pr__nfet_01v8       w=1.27  l=0.15 ad=0.3683 as=0.3683 pd=3.12  ps=3.12
xs2p12   c2p12 on12  vss   vss  sky130_fd_pr__nfet_01v8       w=1.18  l=0.15 ad=0.3422 as=0.3422 pd=2.94  ps=2.94
xs2p13   c2p13 on13  vss   vss  sky130_fd_pr__nfet_01v8       w=1.1   l=0.15 ad=0.319  as=0.319  pd=2.78  ps=2.78
xs2p14   c2p14 on14  vss   vss  sky130_fd_pr__nfet_01v8       w=1.02  l=0.15 ad=0.2958 as=0.2958 pd=2.62  ps=2.62
xs2p15   c2p15 on15  vss   vss  sky130_fd_pr__nfet_01v8       w=0.95  l=0.15 ad=0.2755 as=0.2755 pd=2.48  ps=2.48

* s2n bank
xc2n01   s2n   c2n01 sky130_fd_pr__cap_mim_m3_1 w=2     l=3.5
xc2n02   s2n   c2n02 sky130_fd_pr__cap_mim_m3_1 w=2     l=3.24
xc2n03   s2n   c2n03 sky130_fd_pr__cap_mim_m3_1 w=2     l=3.01
xc2n04   s2n   c2n04 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.79
xc2n05   s2n   c2n05 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.58
xc2n06   s2n   c2n06 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.39
xc2n07   s2n   c2n07 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.21
xc2n08   s2n   c2n08 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.05
xc2n09   s2n   c2n09 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.9
xc2n10   s2n   c2n10 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.75
xc2n11   s2n   c2n11 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.62
xc2n12   s2n   c2n12 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.5
xc2n13   s2n   c2n13 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.38
xc2n14   s2n   c2n14 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.28
xc2n15   s2n   c2n15 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.18
xs2n01   c2n01 on01  vss   vss  sky130_fd_pr__nfet_01v8       w=2.61  l=0.15 ad=0.7569 as=0.7569 pd=5.8   ps=5.8
xs2n02   c2n02 on02  vss   vss  sky130_fd_pr__nfet_01v8       w=2.43  l=0.15 ad=0.7047 as=0.7047 pd=5.44  ps=5.44
xs2n03   c2n03 on03  vss   vss  sky130_fd_pr__nfet_01v8       w=2.26  l=0.15 ad=0.6554 as=0.6554 pd=5.1   ps=5.1
xs2n04   c2n04 on04  vss   vss  sky130_fd_pr__nfet_01v8       w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
xs2n05   c2n05 on05  vss   vss  sky130_fd_pr__nfet_01v8       w=1.96  l=0.15 ad=0.5684 as=0.5684 pd=4.5   ps=4.5
xs2n06   c2n06 on06  vss   vss  sky130_fd_pr__nfet_01v8       w=1.82  l=0.15 ad=0.5278 as=0.5278 pd=4.22  ps=4.22
xs2n07   c2n07 on07  vss   vss  sky130_fd_pr__nfet_01v8       w=1.69  l=0.15 ad=0.4901 as=0.4901 pd=3.96  ps=3.96
xs2n08   c2n08 on08  vss   vss  sky130_fd_pr__nfet_01v8       w=1.58  l=0.15 ad=0.4582 as=0.4582 pd=3.74  ps=3.74
xs2n09   c2n09 on09  vss   vss  sky130_fd_pr__nfet_01v8       w=1.47  l=0.15 ad=0.4263 as=0.4263 pd=3.52  ps=3.52
xs2n10   c2n10 on10  vss   vss  sky130_fd_pr__nfet_01v8       w=1.36  l=0.15 ad=0.3944 as=0.3944 pd=3.3   ps=3.3
xs2n11   c2n11 on11  vss   vss  sky130_fd_pr__nfet_01v8       w=1.27  l=0.15 ad=0.3683 as=0.3683 pd=3.12  ps=3.12
xs2n12   c2n12 on12  vss   vss  sky130_fd_pr__nfet_01v8       w=1.18  l=0.15 ad=0.3422 as=0.3422 pd=2.94  ps=2.94
xs2n13   c2n13 on13  vss   vss  sky130_fd_pr__nfet_01v8       w=1.1   l=0.15 ad=0.319  as=0.319  pd=2.78  ps=2.78
xs2n14   c2n14 on14  vss   vss  sky130_fd_pr__nfet_01v8       w=1.02  l=0.15 ad=0.2958 as=0.2958 pd=2.62  ps=2.62
xs2n15   c2n15 on15  vss   vss  sky130_fd_pr__nfet_01v8       w=0.95  l=0.15 ad=0.2755 as=0.2755 pd=2.48  ps=2.48

* stage 3
xh3      top3  pref  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt   w=56    l=0.5  ad=16.24  as=16.24  pd=112.58 ps=112.58
xf3      bot3  nref  vss   vss  sky130_fd_pr__nfet_01v8       w=28    l=0.5  ad=8.12   as=8.12   pd=56.58 ps=56.58
xp3p     s3p   s2p   top3  vdd  sky130_fd_pr__pfet_01v8       w=8     l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58
xn3p     s3p   s2p   bot3  vss  sky130_fd_pr__nfet_01v8       w=4     l=0.3  ad=1.16   as=1.16   pd=8.58  ps=8.58
xlp3p    s3p   s3n   top3  vdd  sky130_fd_pr__pfet_01v8       w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xln3p    s3p   s3n   bot3  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.3  ad=0.29   as=0.29   pd=2.58  ps=2.58
cw3p     s3p   vss   9f
xp3n     s3n   s2n   top3  vdd  sky130_fd_pr__pfet_01v8       w=8     l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58
xn3n     s3n   s2n   bot3  vss  sky130_fd_pr__nfet_01v8       w=4     l=0.3  ad=1.16   as=1.16   pd=8.58  ps=8.58
xlp3n    s3n   s3p   top3  vdd  sky130_fd_pr__pfet_01v8       w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xln3n    s3n   s3p   bot3  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.3  ad=0.29   as=0.29   pd=2.58  ps=2.58
cw3n     s3n   vss   9f

* s3p bank
xc3p01   s3p   c3p01 sky130_fd_pr__cap_mim_m3_1 w=2     l=3.5
xc3p02   s3p   c3p02 sky130_fd_pr__cap_mim_m3_1 w=2     l=3.24
xc3p03   s3p   c3p03 sky130_fd_pr__cap_mim_m3_1 w=2     l=3.01
xc3p04   s3p   c3p04 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.79
xc3p05   s3p   c3p05 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.58
xc3p06   s3p   c3p06 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.39
xc3p07   s3p   c3p07 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.21
xc3p08   s3p   c3p08 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.05
xc3p09   s3p   c3p09 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.9
xc3p10   s3p   c3p10 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.75
xc3p11   s3p   c3p11 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.62
xc3p12   s3p   c3p12 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.5
xc3p13   s3p   c3p13 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.38
xc3p14   s3p   c3p14 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.28
xc3p15   s3p   c3p15 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.18
xs3p01   c3p01 on01  vss   vss  sky130_fd_pr__nfet_01v8       w=2.61  l=0.15 ad=0.7569 as=0.7569 pd=5.8   ps=5.8
xs3p02   c3p02 on02  vss   vss  sky130_fd_pr__nfet_01v8       w=2.43  l=0.15 ad=0.7047 as=0.7047 pd=5.44  ps=5.44
xs3p03   c3p03 on03  vss   vss  sky130_fd_pr__nfet_01v8       w=2.26  l=0.15 ad=0.6554 as=0.6554 pd=5.1   ps=5.1
xs3p04   c3p04 on04  vss   vss  sky130_fd_pr__nfet_01v8       w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
xs3p05   c3p05 on05  vss   vss  sky130_fd_pr__nfet_01v8       w=1.96  l=0.15 ad=0.5684 as=0.5684 pd=4.5   ps=4.5
xs3p06   c3p06 on06  vss   vss  sky130_fd_pr__nfet_01v8       w=1.82  l=0.15 ad=0.5278 as=0.5278 pd=4.22  ps=4.22
xs3p07   c3p07 on07  vss   vss  sky130_fd_pr__nfet_01v8       w=1.69  l=0.15 ad=0.4901 as=0.4901 pd=3.96  ps=3.96
xs3p08   c3p08 on08  vss   vss  sky130_fd_pr__nfet_01v8       w=1.58  l=0.15 ad=0.4582 as=0.4582 pd=3.74  ps=3.74
xs3p09   c3p09 on09  vss   vss  sky130_fd_pr__nfet_01v8       w=1.47  l=0.15 ad=0.4263 as=0.4263 pd=3.52  ps=3.52
xs3p10   c3p10 on10  vss   vss  sky130_fd_pr__nfet_01v8       w=1.36  l=0.15 ad=0.3944 as=0.3944 pd=3.3   ps=3.3
xs3p11   c3p11 on11  vss   vss  sky130_fd_pr__nfet_01v8       w=1.27  l=0.15 ad=0.3683 as=0.3683 pd=3.12  ps=3.12
xs3p12   c3p12 on12  vss   vss  sky130_fd_pr__nfet_01v8       w=1.18  l=0.15 ad=0.3422 as=0.3422 pd=2.94  ps=2.94
xs3p13   c3p13 on13  vss   vss  sky130_fd_pr__nfet_01v8       w=1.1   l=0.15 ad=0.319  as=0.319  pd=2.78  ps=2.78
xs3p14   c3p14 on14  vss   vss  sky130_fd_pr__nfet_01v8       w=1.02  l=0.15 ad=0.2958 as=0.2958 pd=2.62  ps=2.62
xs3p15   c3p15 on15  vss   vss  sky130_fd_pr__nfet_01v8       w=0.95  l=0.15 ad=0.2755 as=0.2755 pd=2.48  ps=2.48

* s3n bank
xc3n01   s3n   c3n01 sky130_fd_pr__cap_mim_m3_1 w=2     l=3.5
xc3n02   s3n   c3n02 sky130_fd_pr__cap_mim_m3_1 w=2     l=3.24
xc3n03   s3n   c3n03 sky130_fd_pr__cap_mim_m3_1 w=2     l=3.01
xc3n04   s3n   c3n04 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.79
xc3n05   s3n   c3n05 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.58
xc3n06   s3n   c3n06 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.39
xc3n07   s3n   c3n07 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.21
xc3n08   s3n   c3n08 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.05
xc3n09   s3n   c3n09 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.9
xc3n10   s3n   c3n10 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.75
xc3n11   s3n   c3n11 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.62
xc3n12   s3n   c3n12 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.5
xc3n13   s3n   c3n13 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.38
xc3n14   s3n   c3n14 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.28
xc3n15   s3n   c3n15 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.18
xs3n01   c3n01 on01  vss   vss  sky130_fd_pr__nfet_01v8       w=2.61  l=0.15 ad=0.7569 as=0.7569 pd=5.8   ps=5.8
xs3n02   c3n02 on02  vss   vss  sky130_fd_pr__nfet_01v8       w=2.43  l=0.15 ad=0.7047 as=0.7047 pd=5.44  ps=5.44
xs3n03   c3n03 on03  vss   vss  sky130_fd_pr__nfet_01v8       w=2.26  l=0.15 ad=0.6554 as=0.6554 pd=5.1   ps=5.1
xs3n04   c3n04 on04  vss   vss  sky130_fd_pr__nfet_01v8       w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
xs3n05   c3n05 on05  vss   vss  sky130_fd_pr__nfet_01v8       w=1.96  l=0.15 ad=0.5684 as=0.5684 pd=4.5   ps=4.5
xs3n06   c3n06 on06  vss   vss  sky130_fd_pr__nfet_01v8       w=1.82  l=0.15 ad=0.5278 as=0.5278 pd=4.22  ps=4.22
xs3n07   c3n07 on07  vss   vss  sky130_fd_pr__nfet_01v8       w=1.69  l=0.15 ad=0.4901 as=0.4901 pd=3.96  ps=3.96
xs3n08   c3n08 on08  vss   vss  sky130_fd_pr__nfet_01v8       w=1.58  l=0.15 ad=0.4582 as=0.4582 pd=3.74  ps=3.74
xs3n09   c3n09 on09  vss   vss  sky130_fd_pr__nfet_01v8       w=1.47  l=0.15 ad=0.4263 as=0.4263 pd=3.52  ps=3.52
xs3n10   c3n10 on10  vss   vss  sky130_fd_pr__nfet_01v8       w=1.36  l=0.15 ad=0.3944 as=0.3944 pd=3.3   ps=3.3
xs3n11   c3n11 on11  vss   vss  sky130_fd_pr__nfet_01v8       w=1.27  l=0.15 ad=0.3683 as=0.3683 pd=3.12  ps=3.12
xs3n12   c3n12 on12  vss   vss  sky130_fd_pr__nfet_01v8       w=1.18  l=0.15 ad=0.3422 as=0.3422 pd=2.94  ps=2.94
xs3n13   c3n13 on13  vss   vss  sky130_fd_pr__nfet_01v8       w=1.1   l=0.15 ad=0.319  as=0.319  pd=2.78  ps=2.78
xs3n14   c3n14 on14  vss   vss  sky130_fd_pr__nfet_01v8       w=1.02  l=0.15 ad=0.2958 as=0.2958 pd=2.62  ps=2.62
xs3n15   c3n15 on15  vss   vss  sky130_fd_pr__nfet_01v8       w=0.95  l=0.15 ad=0.2755 as=0.2755 pd=2.48  ps=2.48

* stage 4
xh4      top4  pref  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt   w=56    l=0.5  ad=16.24  as=16.24  pd=112.58 ps=112.58
xf4      bot4  nref  vss   vss  sky130_fd_pr__nfet_01v8       w=28    l=0.5  ad=8.12   as=8.12   pd=56.58 ps=56.58
xp4p     outp  s3p   top4  vdd  sky130_fd_pr__pfet_01v8       w=8     l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58
xn4p     outp  s3p   bot4  vss  sky130_fd_pr__nfet_01v8       w=4     l=0.3  ad=1.16   as=1.16   pd=8.58  ps=8.58
xlp4p    outp  outn  top4  vdd  sky130_fd_pr__pfet_01v8       w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xln4p    outp  outn  bot4  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.3  ad=0.29   as=0.29   pd=2.58  ps=2.58
cw4p     outp  vss   9f
xp4n     outn  s3n   top4  vdd  sky130_fd_pr__pfet_01v8       w=8     l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58
xn4n     outn  s3n   bot4  vss  sky130_fd_pr__nfet_01v8       w=4     l=0.3  ad=1.16   as=1.16   pd=8.58  ps=8.58
xlp4n    outn  outp  top4  vdd  sky130_fd_pr__pfet_01v8       w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xln4n    outn  outp  bot4  vss  sky130_fd_pr__nfet_01v8       w=1     l=0.3  ad=0.29   as=0.29   pd=2.58  ps=2.58
cw4n     outn  vss   9f

* outp bank
xc4p01   outp  c4p01 sky130_fd_pr__cap_mim_m3_1 w=2     l=3.5
xc4p02   outp  c4p02 sky130_fd_pr__cap_mim_m3_1 w=2     l=3.24
xc4p03   outp  c4p03 sky130_fd_pr__cap_mim_m3_1 w=2     l=3.01
xc4p04   outp  c4p04 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.79
xc4p05   outp  c4p05 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.58
xc4p06   outp  c4p06 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.39
xc4p07   outp  c4p07 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.21
xc4p08   outp  c4p08 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.05
xc4p09   outp  c4p09 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.9
xc4p10   outp  c4p10 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.75
xc4p11   outp  c4p11 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.62
xc4p12   outp  c4p12 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.5
xc4p13   outp  c4p13 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.38
xc4p14   outp  c4p14 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.28
xc4p15   outp  c4p15 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.18
xs4p01   c4p01 on01  vss   vss  sky130_fd_pr__nfet_01v8       w=2.61  l=0.15 ad=0.7569 as=0.7569 pd=5.8   ps=5.8
xs4p02   c4p02 on02  vss   vss  sky130_fd_pr__nfet_01v8       w=2.43  l=0.15 ad=0.7047 as=0.7047 pd=5.44  ps=5.44
xs4p03   c4p03 on03  vss   vss  sky130_fd_pr__nfet_01v8       w=2.26  l=0.15 ad=0.6554 as=0.6554 pd=5.1   ps=5.1
xs4p04   c4p04 on04  vss   vss  sky130_fd_pr__nfet_01v8       w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
xs4p05   c4p05 on05  vss   vss  sky130_fd_pr__nfet_01v8       w=1.96  l=0.15 ad=0.5684 as=0.5684 pd=4.5   ps=4.5
xs4p06   c4p06 on06  vss   vss  sky130_fd_pr__nfet_01v8       w=1.82  l=0.15 ad=0.5278 as=0.5278 pd=4.22  ps=4.22
xs4p07   c4p07 on07  vss   vss  sky130_fd_pr__nfet_01v8       w=1.69  l=0.15 ad=0.4901 as=0.4901 pd=3.96  ps=3.96
xs4p08   c4p08 on08  vss   vss  sky130_fd_pr__nfet_01v8       w=1.58  l=0.15 ad=0.4582 as=0.4582 pd=3.74  ps=3.74
xs4p09   c4p09 on09  vss   vss  sky130_fd_pr__nfet_01v8       w=1.47  l=0.15 ad=0.4263 as=0.4263 pd=3.52  ps=3.52
xs4p10   c4p10 on10  vss   vss  sky130_fd_pr__nfet_01v8       w=1.36  l=0.15 ad=0.3944 as=0.3944 pd=3.3   ps=3.3
xs4p11   c4p11 on11  vss   vss  sky130_fd_pr__nfet_01v8       w=1.27  l=0.15 ad=0.3683 as=0.3683 pd=3.12  ps=3.12
xs4p12   c4p12 on12  vss   vss  sky130_fd_pr__nfet_01v8       w=1.18  l=0.15 ad=0.3422 as=0.3422 pd=2.94  ps=2.94
xs4p13   c4p13 on13  vss   vss  sky130_fd_pr__nfet_01v8       w=1.1   l=0.15 ad=0.319  as=0.319  pd=2.78  ps=2.78
xs4p14   c4p14 on14  vss   vss  sky130_fd_pr__nfet_01v8       w=1.02  l=0.15 ad=0.2958 as=0.2958 pd=2.62  ps=2.62
xs4p15   c4p15 on15  vss   vss  sky130_fd_pr__nfet_01v8       w=0.95  l=0.15 ad=0.2755 as=0.2755 pd=2.48  ps=2.48

* outn bank
xc4n01   outn  c4n01 sky130_fd_pr__cap_mim_m3_1 w=2     l=3.5
xc4n02   outn  c4n02 sky130_fd_pr__cap_mim_m3_1 w=2     l=3.24
xc4n03   outn  c4n03 sky130_fd_pr__cap_mim_m3_1 w=2     l=3.01
xc4n04   outn  c4n04 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.79
xc4n05   outn  c4n05 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.58
xc4n06   outn  c4n06 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.39
xc4n07   outn  c4n07 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.21
xc4n08   outn  c4n08 sky130_fd_pr__cap_mim_m3_1 w=2     l=2.05
xc4n09   outn  c4n09 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.9
xc4n10   outn  c4n10 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.75
xc4n11   outn  c4n11 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.62
xc4n12   outn  c4n12 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.5
xc4n13   outn  c4n13 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.38
xc4n14   outn  c4n14 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.28
xc4n15   outn  c4n15 sky130_fd_pr__cap_mim_m3_1 w=2     l=1.18
xs4n01   c4n01 on01  vss   vss  sky130_fd_pr__nfet_01v8       w=2.61  l=0.15 ad=0.7569 as=0.7569 pd=5.8   ps=5.8
xs4n02   c4n02 on02  vss   vss  sky130_fd_pr__nfet_01v8       w=2.43  l=0.15 ad=0.7047 as=0.7047 pd=5.44  ps=5.44
xs4n03   c4n03 on03  vss   vss  sky130_fd_pr__nfet_01v8       w=2.26  l=0.15 ad=0.6554 as=0.6554 pd=5.1   ps=5.1
xs4n04   c4n04 on04  vss   vss  sky130_fd_pr__nfet_01v8       w=2.1   l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78
xs4n05   c4n05 on05  vss   vss  sky130_fd_pr__nfet_01v8       w=1.96  l=0.15 ad=0.5684 as=0.5684 pd=4.5   ps=4.5
xs4n06   c4n06 on06  vss   vss  sky130_fd_pr__nfet_01v8       w=1.82  l=0.15 ad=0.5278 as=0.5278 pd=4.22  ps=4.22
xs4n07   c4n07 on07  vss   vss  sky130_fd_pr__nfet_01v8       w=1.69  l=0.15 ad=0.4901 as=0.4901 pd=3.96  ps=3.96
xs4n08   c4n08 on08  vss   vss  sky130_fd_pr__nfet_01v8       w=1.58  l=0.15 ad=0.4582 as=0.4582 pd=3.74  ps=3.74
xs4n09   c4n09 on09  vss   vss  sky130_fd_pr__nfet_01v8       w=1.47  l=0.15 ad=0.4263 as=0.4263 pd=3.52  ps=3.52
xs4n10   c4n10 on10  vss   vss  sky130_fd_pr__nfet_01v8       w=1.36  l=0.15 ad=0.3944 as=0.3944 pd=3.3   ps=3.3
xs4n11   c4n11 on11  vss   vss  sky130_fd_pr__nfet_01v8       w=1.27  l=0.15 ad=0.3683 as=0.3683 pd=3.12  ps=3.12
xs4n12   c4n12 on12  vss   vss  sky130_fd_pr__nfet_01v8       w=1.18  l=0.15 ad=0.3422 as=0.3422 pd=2.94  ps=2.94
xs4n13   c4n13 on13  vss   vss  sky130_fd_pr__nfet_01v8       w=1.1   l=0.15 ad=0.319  as=0.319  pd=2.78  ps=2.78
xs4n14   c4n14 on14  vss   vss  sky130_fd_pr__nfet_01v8       w=1.02  l=0.15 ad=0.2958 as=0.2958 pd=2.62  ps=2.62
xs4n15   c4n15 on15  vss   vss  sky130_fd_pr__nfet_01v8       w=0.95  l=0.15 ad=0.2755 as=0.2755 pd=2.48  ps=2.48

* ------------------------------------------------------------------------------
* Stop
* ------------------------------------------------------------------------------
* With en low, s1p is held low and s1n high against the starved first stage,
* and the ring rests with outp high and outn low.

xstopn   s1p   enb   vss   vss  sky130_fd_pr__nfet_01v8       w=4     l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58       $ several times the stage current
xstopp   s1n   en    vdd   vdd  sky130_fd_pr__pfet_01v8       w=8     l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58

.ends vco
