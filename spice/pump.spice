* ==============================================================================
* pump.spice   current-steered charge pump, 5-bit current code
* ==============================================================================

.subckt pump vdd vss en up upb dn dnb icp4 icp3 icp2 icp1 icp0 nb out dacref

* Every current is a whole number of one of three cells: the code cell
* (0.625 uA), the NMOS cell (Icp/10) and the PMOS cell (Icp/32, also the
* DAC unit, so dacref sets the DAC to Icp/32 a unit).

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

xp_enb   enb    en     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xn_enb   enb    en     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xp_pcoff pc     en     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xp_droff dacref en     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xn_nroff nref   enb    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Code reference
* ------------------------------------------------------------------------------

xn_in    ind    nb     vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58                 $ one bias unit, 10 uA
xn_en    pc     en     ind    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xp_cref  pc     pc     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=16  mult=16  $ 16 code cells: 0.625 uA each

* binary code cells, summed into the NMOS reference (0.625 uA x code = Icp/5)
xp_c4    c4     pc     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=16  mult=16
xp_c3    c3     pc     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=8   mult=8
xp_c2    c2     pc     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=4   mult=4
xp_c1    c1     pc     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=2   mult=2
xp_c0    c0     pc     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58
xn_s4    c4     icp4   nref   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xn_s3    c3     icp3   nref   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xn_s2    c2     icp2   nref   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xn_s1    c1     icp1   nref   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xn_s0    c0     icp0   nref   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------

xp_cas   ncas   pc     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=8   mult=8   $ 8 code cells: 5 uA
xn_cas   ncas   ncas   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42                 $ narrow: ncas near 0.9 V, NMOS cell sources at 0.2 V

* ------------------------------------------------------------------------------
* NMOS cells
* ------------------------------------------------------------------------------

* Each cell is a source at l=2 under a cascode. The reference is a wide-swing diode.

xn_ref   nrs    nref   vss    vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58 m=2   mult=2   $ 2 cells take Icp/5
xn_refc  nref   ncas   nrs    vss  sky130_fd_pr__nfet_01v8     w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58 m=2   mult=2
xn_pf    pfs    nref   vss    vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58 m=5   mult=5   $ 5 cells: Icp/2 into the PMOS reference
xn_pfc   dacref ncas   pfs    vss  sky130_fd_pr__nfet_01v8     w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58 m=5   mult=5
xn_dn    dns    nref   vss    vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58 m=10  mult=10  $ 10 cells: Icp
xn_dnc   xd     ncas   dns    vss  sky130_fd_pr__nfet_01v8     w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58 m=10  mult=10

* ------------------------------------------------------------------------------
* PMOS cells
* ------------------------------------------------------------------------------

* No cascode: with out at 1.25 V and a 1.71 V supply the UP source has 0.46 V
* in all. l=4 keeps the current within 1% over the compliance range.

xp_ref   dacref dacref vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=16  mult=16  $ 16 cells take Icp/2
xp_up    xu     dacref vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=32  mult=32  $ 32 cells: Icp
xc_ref   vdd    dacref             sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ holds dacref against the DAC and UP edges

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------

xp_upo   out    upb    xu     vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32   as=2.32   pd=16.58 ps=16.58                $ lvt for headroom at out 1.25 V, l at the lvt minimum
xp_upd   dump   up     xu     vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32   as=2.32   pd=16.58 ps=16.58
xn_dno   out    dn     xd     vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn_dnd   dump   dnb    xd     vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Dump buffer
* ------------------------------------------------------------------------------

* Two five-transistor followers in parallel with their outputs on dump. The
* NMOS pair works from about 0.6 V up and the PMOS pair up to about 1.1 V,
* so one of them holds dump at out anywhere in 0.45 to 1.25 V. Each can
* source or sink its 10 uA tail, and the dump capacitor takes the Icp steps.

xn_ta    tas    nb     vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58                 $ one bias unit
xn_tae   ta     en     tas    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xn_a1    la     out    ta     vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xn_a2    dump   dump   ta     vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_la    la     la     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58                 $ lvt load keeps the pair saturated at 1.25 V
xp_lb    dump   la     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58

xp_tb    tb     pc     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=16  mult=16  $ 16 code cells: 10 uA
xp_b1    lb     out    tb     vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_b2    dump   dump   tb     vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xn_lb    lb     lb     vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
xn_lb2   dump   lb     vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58

xc_dump  dump   vss                sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF

.ends pump
