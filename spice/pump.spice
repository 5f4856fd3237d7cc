* ==============================================================================
* pump.spice   current-steered charge pump, 5-bit current code
* ==============================================================================

.subckt pump vdd vss en up upb dn dnb icp4 icp3 icp2 icp1 icp0 ncp out dacref

* Every current is a whole number of one of three cells: the code cell
* (0.625 uA), the NMOS cell (Icp/10) and the PMOS cell (Icp/32, also the
* DAC unit, so dacref sets the DAC to Icp/32 a unit).

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

* en gates only the steering switches: while it is low both currents run into
* dump, so the references stay at their operating point and UP, DN and the
* DAC are ready together when it rises.

xp_enb   enb    en     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xn_enb   enb    en     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* switch drives: a NAND for each switch that turns on low, a NOR for each
* that turns on high, so a low en leaves every current on dump
xp_ua1   gupo   up     vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xp_ua2   gupo   en     vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xn_ua1   gupo   up     ua     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58                 $ series pair twice the inverter width
xn_ua2   ua     en     vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xp_ub1   ub     upb    vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58                 $ series pair twice the inverter width
xp_ub2   gupd   enb    ub     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn_ub1   gupd   upb    vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xn_ub2   gupd   enb    vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xp_da1   da     dnb    vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xp_da2   gdno   enb    da     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn_da1   gdno   dnb    vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xn_da2   gdno   enb    vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xp_db1   gdnd   dn     vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xp_db2   gdnd   en     vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xn_db1   gdnd   dn     db     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xn_db2   db     en     vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Code reference
* ------------------------------------------------------------------------------

xn_in    pc     ncp    vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58                 $ one ncp unit: vref/5R, 10 uA at tt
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
xn_cas   ncas   ncas   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42                 $ narrow: ncas near 0.95 V, NMOS cell sources at 0.2 V

* ------------------------------------------------------------------------------
* NMOS cells
* ------------------------------------------------------------------------------

* Each cell is a source at l=2 under a cascode. The reference is a wide-swing diode.

xn_ref   nrs    nref   vss    vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58 m=2   mult=2   $ 2 cells take Icp/5
xn_refc  nref   ncas   nrs    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58  m=2   mult=2
xn_pf    pfs    nref   vss    vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58 m=5   mult=5   $ 5 cells: Icp/2 into the PMOS reference
xn_pfc   dacref ncas   pfs    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58  m=5   mult=5
xn_dn    dns    nref   vss    vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58 m=10  mult=10  $ 10 cells: Icp
xn_dnc   xd     ncas   dns    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58  m=10  mult=10  $ narrow: xd follows out through DN, and its charge is lost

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

xp_upo   out    gupo   xu     vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32   as=2.32   pd=16.58 ps=16.58                $ lvt for headroom at out 1.25 V, l at the lvt minimum
xp_upd   dump   gupd   xu     vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32   as=2.32   pd=16.58 ps=16.58
xn_dno   out    gdno   xd     vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn_dnd   dump   gdnd   xd     vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Dump amplifiers
* ------------------------------------------------------------------------------

* Two-stage amplifiers hold dump and dump2 at out. Native input devices keep
* the folded first stage in saturation from 0.45 to 1.25 V at a 1.71 V supply.
* Each output device sinks whatever the steering sends in, so neither node
* slews during a DN-only lead, and the fixed source above it covers UP held on
* at code 31.

* bias
xn_cb    vcp    ncp    vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58                 $ one bias unit
xp_cb    vcp    vcp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58                 $ narrow: folds 0.22 to 0.32 V below vdd
xn_ob    vpo    ncp    vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58                 $ one bias unit
xp_ob    vpo    vpo    vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xc_po    vdd    vpo                sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ 0.2 pF

* dump
xn_ta    ta     ncp    vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=2   mult=2   $ two bias units, 20 uA
xn_a1    f1     out    ta     vss  sky130_fd_pr__nfet_03v3_nvt w=8    l=0.6  ad=2.32   as=2.32   pd=16.58 ps=16.58                $ native: about 0.1 V from gate to source
xn_a2    f2     dump   ta     vss  sky130_fd_pr__nfet_03v3_nvt w=8    l=0.6  ad=2.32   as=2.32   pd=16.58 ps=16.58
xp_f1    f1     pc     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=32  mult=32  $ 32 code cells: 20 uA
xp_f2    f2     pc     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=32  mult=32
xp_k1    fa     vcp    f1     vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58
xp_k2    fm     vcp    f2     vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58
xn_m2    fm     fm     vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xn_m1    fa     fm     vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xn_o     dump   fa     vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  m=15  mult=15  $ 15 mirror units: 150 uA at rest
xp_o     dump   vpo    vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58  m=15  mult=15  $ 150 uA, above 1.5 Icp at code 31
xc_c     fa     cz                 sky130_fd_pr__cap_mim_m3_1 w=15 l=15   $ 0.45 pF
xr_z     cz     dump   vss         sky130_fd_pr__res_high_po w=0.69 l=2
xc_dump  dump   vss                sky130_fd_pr__cap_mim_m3_1 w=15 l=15   $ 0.45 pF: dump totals about 0.7 pF

* dump2
xn_tb    tb     ncp    vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=2   mult=2
xn_b1    f3     out    tb     vss  sky130_fd_pr__nfet_03v3_nvt w=8    l=0.6  ad=2.32   as=2.32   pd=16.58 ps=16.58
xn_b2    f4     dump2  tb     vss  sky130_fd_pr__nfet_03v3_nvt w=8    l=0.6  ad=2.32   as=2.32   pd=16.58 ps=16.58
xp_f3    f3     pc     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=32  mult=32
xp_f4    f4     pc     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=4    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=32  mult=32
xp_k3    fb     vcp    f3     vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58
xp_k4    fn     vcp    f4     vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58
xn_m4    fn     fn     vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xn_m3    fb     fn     vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xn_o2    dump2  fb     vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  m=15  mult=15
xp_o2    dump2  vpo    vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58  m=15  mult=15
xc_c2    fb     cz2                sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xr_z2    cz2    dump2  vss         sky130_fd_pr__res_high_po w=0.69 l=2
xc_dump2 dump2  vss                sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF against the dummy's steps

* ------------------------------------------------------------------------------
* Dummy DN
* ------------------------------------------------------------------------------

* While DN is on, a dummy of 1.3 Icp is drawn from dump. It cancels the UP
* current that a DN-only lead sends into dump and moves dump down with out
* on C2, so xu meets out at its own voltage when UP turns on and the 68 fF
* of the UP cell drains shares no charge with out. Off, the dummy runs from
* dump2, which sits at out, so its switch node carries no charge into dump.

xn_dm    dms    nref   vss    vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58 m=13  mult=13  $ 13 cells: 1.3 Icp
xn_dmc   xm     ncas   dms    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58  m=13  mult=13
xn_dmo   dump   gdno   xm     vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn_dmd   dump2  gdnd   xm     vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* Estimated routes from the cell arrays to their switches at 0.15 fF/um
cwxu     xu     vss    18f   $ 120 um
cwxd     xd     vss    12f   $ 80 um

.ends pump
