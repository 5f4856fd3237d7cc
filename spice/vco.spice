* ==============================================================================
* vco.spice    four-stage differential ring, 16 capacitor bands
* ==============================================================================

.subckt vco vdd vss en vctrl band3 band2 band1 band0 nb outp outn

* Each stage is a pair of inverters with a cross-coupled pair between its
* outputs, all fed through one PMOS header and one NMOS footer. The latch keeps
* the two sides complementary, so the ring of eight inverters can only run
* differentially. The rails carry a copy of a reference current that is mostly
* fixed from nb, with a part set by vctrl, so the speed follows the bias and
* each band spans about +-16% over vctrl 0.45 to 1.25 V.

* ------------------------------------------------------------------------------
* Enable and band select
* ------------------------------------------------------------------------------
* A band bit at 0 switches its capacitors in, so band 15 is the fastest.

xenb     en    vss vss vdd vdd enb  sky130_fd_sc_hd__inv_1
xsel3    band3 vss vss vdd vdd sel3 sky130_fd_sc_hd__inv_1
xsel2    band2 vss vss vdd vdd sel2 sky130_fd_sc_hd__inv_1
xsel1    band1 vss vss vdd vdd sel1 sky130_fd_sc_hd__inv_1
xsel0    band0 vss vss vdd vdd sel0 sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Reference current
* ------------------------------------------------------------------------------
xfix     pref  nb    vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=7  $ 7 units: 70 uA floor, sets f at vctrl 0.45 V
xvi      pref  vctrl vdeg  vss  sky130_fd_pr__nfet_01v8_lvt w=3    l=1    ad=0.87   as=0.87   pd=6.58  ps=6.58       $ lvt, so it still conducts at vctrl 0.45 V
xrdeg    vdeg  vss   vss   sky130_fd_pr__res_high_po w=0.69 l=4                                                      $ about 2.4 kOhm, softens the square law

xpd      pref  pref  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58      $ lvt: regular pfet needs 1.3 V at this length
xpc      nref  pref  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58      $ 1:1 copy for the footers
xnd      nref  nref  vss   vss  sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58       $ footers mirror this at 3:1

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------
* Stage k drives sk (s4 is the output pair); the last stage feeds the first
* crossed. The switching PMOS stay at 0.15 um because the regular pfet at
* 0.3 um leaves the unstarved ring near 1 GHz with no room to starve it.
* Capacitors per output, bits 0 to 3: 1, 2, 4 and 8 units of 1.1 x 1.1 um
* (3.1 fF), each to vss through its own NMOS switch.

* stage 1
xh1      top1  pref  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.5  ad=6.96   as=6.96   pd=48.58 ps=48.58      $ 3 x the reference sets the edge rate
xf1      bot1  nref  vss   vss  sky130_fd_pr__nfet_01v8     w=12   l=0.5  ad=3.48   as=3.48   pd=24.58 ps=24.58      $ 3 x the reference
xp1p     s1p   outn  top1  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58       $ 2:1 against the weak pfet
xn1p     s1p   outn  bot1  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58       $ twice minimum length
xlp1p    s1p   s1n   top1  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58       $ latch at a quarter of the inverter
xln1p    s1p   s1n   bot1  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.3  ad=0.145  as=0.145  pd=1.58  ps=1.58
xp1n     s1n   outp  top1  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xn1n     s1n   outp  bot1  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58
xlp1n    s1n   s1p   top1  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xln1n    s1n   s1p   bot1  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.3  ad=0.145  as=0.145  pd=1.58  ps=1.58
xc1p0    s1p   c1p0  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc1p1    s1p   c1p1  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2
xc1p2    s1p   c1p2  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4
xc1p3    s1p   c1p3  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8
xs1p0    c1p0  sel0  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58       $ one 1 um switch a unit, 10 ps with its capacitor
xs1p1    c1p1  sel1  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=2
xs1p2    c1p2  sel2  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=4
xs1p3    c1p3  sel3  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=8
xc1n0    s1n   c1n0  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc1n1    s1n   c1n1  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2
xc1n2    s1n   c1n2  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4
xc1n3    s1n   c1n3  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8
xs1n0    c1n0  sel0  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs1n1    c1n1  sel1  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=2
xs1n2    c1n2  sel2  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=4
xs1n3    c1n3  sel3  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=8

* stage 2
xh2      top2  pref  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.5  ad=6.96   as=6.96   pd=48.58 ps=48.58
xf2      bot2  nref  vss   vss  sky130_fd_pr__nfet_01v8     w=12   l=0.5  ad=3.48   as=3.48   pd=24.58 ps=24.58
xp2p     s2p   s1p   top2  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xn2p     s2p   s1p   bot2  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58
xlp2p    s2p   s2n   top2  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xln2p    s2p   s2n   bot2  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.3  ad=0.145  as=0.145  pd=1.58  ps=1.58
xp2n     s2n   s1n   top2  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xn2n     s2n   s1n   bot2  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58
xlp2n    s2n   s2p   top2  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xln2n    s2n   s2p   bot2  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.3  ad=0.145  as=0.145  pd=1.58  ps=1.58
xc2p0    s2p   c2p0  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc2p1    s2p   c2p1  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2
xc2p2    s2p   c2p2  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4
xc2p3    s2p   c2p3  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8
xs2p0    c2p0  sel0  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs2p1    c2p1  sel1  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=2
xs2p2    c2p2  sel2  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=4
xs2p3    c2p3  sel3  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=8
xc2n0    s2n   c2n0  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc2n1    s2n   c2n1  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2
xc2n2    s2n   c2n2  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4
xc2n3    s2n   c2n3  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8
xs2n0    c2n0  sel0  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs2n1    c2n1  sel1  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=2
xs2n2    c2n2  sel2  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=4
xs2n3    c2n3  sel3  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=8

* stage 3
xh3      top3  pref  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.5  ad=6.96   as=6.96   pd=48.58 ps=48.58
xf3      bot3  nref  vss   vss  sky130_fd_pr__nfet_01v8     w=12   l=0.5  ad=3.48   as=3.48   pd=24.58 ps=24.58
xp3p     s3p   s2p   top3  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xn3p     s3p   s2p   bot3  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58
xlp3p    s3p   s3n   top3  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xln3p    s3p   s3n   bot3  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.3  ad=0.145  as=0.145  pd=1.58  ps=1.58
xp3n     s3n   s2n   top3  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xn3n     s3n   s2n   bot3  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58
xlp3n    s3n   s3p   top3  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xln3n    s3n   s3p   bot3  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.3  ad=0.145  as=0.145  pd=1.58  ps=1.58
xc3p0    s3p   c3p0  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc3p1    s3p   c3p1  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2
xc3p2    s3p   c3p2  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4
xc3p3    s3p   c3p3  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8
xs3p0    c3p0  sel0  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs3p1    c3p1  sel1  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=2
xs3p2    c3p2  sel2  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=4
xs3p3    c3p3  sel3  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=8
xc3n0    s3n   c3n0  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc3n1    s3n   c3n1  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2
xc3n2    s3n   c3n2  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4
xc3n3    s3n   c3n3  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8
xs3n0    c3n0  sel0  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs3n1    c3n1  sel1  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=2
xs3n2    c3n2  sel2  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=4
xs3n3    c3n3  sel3  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=8

* stage 4
xh4      top4  pref  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.5  ad=6.96   as=6.96   pd=48.58 ps=48.58
xf4      bot4  nref  vss   vss  sky130_fd_pr__nfet_01v8     w=12   l=0.5  ad=3.48   as=3.48   pd=24.58 ps=24.58
xp4p     outp  s3p   top4  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xn4p     outp  s3p   bot4  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58
xlp4p    outp  outn  top4  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xln4p    outp  outn  bot4  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.3  ad=0.145  as=0.145  pd=1.58  ps=1.58
xp4n     outn  s3n   top4  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xn4n     outn  s3n   bot4  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58
xlp4n    outn  outp  top4  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xln4n    outn  outp  bot4  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.3  ad=0.145  as=0.145  pd=1.58  ps=1.58
xc4p0    outp  c4p0  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4p1    outp  c4p1  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2
xc4p2    outp  c4p2  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4
xc4p3    outp  c4p3  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8
xs4p0    c4p0  sel0  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs4p1    c4p1  sel1  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=2
xs4p2    c4p2  sel2  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=4
xs4p3    c4p3  sel3  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=8
xc4n0    outn  c4n0  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4n1    outn  c4n1  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2
xc4n2    outn  c4n2  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4
xc4n3    outn  c4n3  sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8
xs4n0    c4n0  sel0  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs4n1    c4n1  sel1  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=2
xs4n2    c4n2  sel2  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=4
xs4n3    c4n3  sel3  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=8

* ------------------------------------------------------------------------------
* Stop
* ------------------------------------------------------------------------------
* With en low, s1p is held low and s1n high against the starved first stage,
* and the ring rests with outp high and outn low.

xstopn   s1p   enb   vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58       $ several times the stage current
xstopp   s1n   en    vdd   vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58

.ends vco
