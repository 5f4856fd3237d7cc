* ==============================================================================
* pump.spice    current-steered charge pump, 5-bit current code
* ==============================================================================

.subckt pump vdd vss en up upb dn dnb icp4 icp3 icp2 icp1 icp0 nb out dacref

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

xp_enb   enb  en   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_enb   enb  en   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_pcoff pc   en   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_droff dacref en vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_nroff nref enb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Code reference
* ------------------------------------------------------------------------------

* one bias unit into 16 code cells, 0.625 uA a cell
xn_in    ind  nb   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xn_en    pc   en   ind  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_cref  pc   pc   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16

* binary code cells, summed into the NMOS reference (Icp/5)
xp_c4    c4   pc   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xp_c3    c3   pc   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xp_c2    c2   pc   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xp_c1    c1   pc   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xp_c0    c0   pc   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xn_s4    c4   icp4 nref vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_s3    c3   icp3 nref vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_s2    c2   icp2 nref vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_s1    c1   icp1 nref vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_s0    c0   icp0 nref vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------

* holds the NMOS cell sources near 0.2 V
xp_cas   ncas pc   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xn_cas   ncas ncas vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* NMOS cells, Icp/10 each
* ------------------------------------------------------------------------------

* reference, 2 cells
xn_ref   nrs  nref vss  vss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
xn_refc  nref ncas nrs  vss  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2

* feed of the PMOS reference, 5 cells
xn_pf    pfs  nref vss  vss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5
xn_pfc   dacref ncas pfs vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5

* DN source, 10 cells
xn_dn    dns  nref vss  vss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10
xn_dnc   xd   ncas dns  vss  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10

* ------------------------------------------------------------------------------
* PMOS cells, Icp/32 each (the DAC unit)
* ------------------------------------------------------------------------------

xp_ref   dacref dacref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
xp_up    xu   dacref vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32
xc_ref   vdd  dacref sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------

* low threshold for headroom with out at 1.25 V and a 1.71 V supply
xp_upo   out  upb  xu   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_upd   dump up   xu   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn_dno   out  dn   xd   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_dnd   dump dnb  xd   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Dump buffer
* ------------------------------------------------------------------------------

* NMOS-input half, active from about 0.6 V up
xn_ta    tas  nb   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_tae   ta   en   tas  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_a1    la   out  ta   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_a2    dump dump ta   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_la    la   la   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_lb    dump la   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS-input half, active up to about 1.1 V
xp_tb    tb   pc   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xp_b1    lb   out  tb   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_b2    dump dump tb   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_lb    lb   lb   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_lb2   dump lb   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xc_dump  dump vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends pump
