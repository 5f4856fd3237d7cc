* ==============================================================================
* bias.spice   unit currents, pump reference and preset levels
* ==============================================================================

.subckt bias vdd vss pd vsel1 vsel0 nb pb vpre ncp

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

* Each branch carries two units, so nb and pb are the unit gates themselves.
* Two-unit branches and K = 8 narrow the spread from threshold mismatch.

xn_ref   nb     nb     vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=2   mult=2   $ 2 NMOS units, 20 uA
xn_gain  pb     nb     rs     vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58  m=16  mult=16  $ 16 units: K = 8
xp_ref   nb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=2   mult=2   $ 2 PMOS units
xp_diode pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=2   mult=2   $ 2 PMOS units, diode
xr_core  rs     vss    vss         sky130_fd_pr__res_high_po w=1.41 l=25.5   $ 6.1 kOhm sets 10 uA a unit, same film as the loop-filter R

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* The weak pull-up lifts st while no current flows, and the kick device then
* drags pb low. Once nb rises, the sense device holds st low.

xp_pull  st     pd     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42                 $ about 1 uA, well below the sense device
xn_sense st     nb     vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58                 $ one unit
xn_kick  pb     st     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xn_stoff st     pd     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

xp_inv   pdb    pd     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xn_inv   pdb    pd     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xn_nboff nb     pd     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xp_pboff pb     pdb    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------

xc_nb    nb     vss                sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF against kickback from the mirrors
xc_pb    vdd    pb                 sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF

* ------------------------------------------------------------------------------
* Pump reference divider
* ------------------------------------------------------------------------------

* 45 equal parts of 2.4 kOhm put vref at 12/45 vdd, so Icp R is a fraction
* of vdd. The string feeds only the amplifier's gate, and no preset current
* flows in it.

xp_div   dtop   pd     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58                 $ cuts the divider in power-down
xr_d1    dtop   da     vss         sky130_fd_pr__res_high_po w=0.69 l=106    $ 21 parts
xr_d2a   da     db     vss         sky130_fd_pr__res_high_po w=0.69 l=12.6   $ 2.5 parts
xr_d2b   db     dc     vss         sky130_fd_pr__res_high_po w=0.69 l=12.6   $ 2.5 parts
xr_d3    dc     vref   vss         sky130_fd_pr__res_high_po w=0.69 l=35.3   $ 7 parts
xr_d4    vref   vss    vss         sky130_fd_pr__res_high_po w=0.69 l=60.6   $ 12 parts
xc_vref  vref   vss                sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF

* ------------------------------------------------------------------------------
* Bandgap
* ------------------------------------------------------------------------------

* A level in proportion to vdd would sit exactly on the edge of the search
* level's +-5% at 1.71 and 1.89 V. The low gain point is therefore this
* absolute level, and the chain under the buffer adds a fraction of vdd for
* the search level and the high gain point. The search level moves by about
* 5 mV each way over the supply range, while the 0.2 V span of the gain
* points stays a fraction of vdd as Icp R does, so the measured loop gain
* does not depend on the supply.

xp_ga    ga     gg     vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=4   mult=4   $ 4 uA at 27 C, long for matching
xp_gb    gb     gg     vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=4   mult=4
xp_go    vgap   gg     vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=4   mult=4
xp_gc    gn     gg     vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=4   mult=4   $ tail current of the amplifier
xq_1     vss    vss    ga          sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
xq_8     vss    vss    ge          sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8
xr_g0    gb     ge     vss         sky130_fd_pr__res_high_po w=0.69 l=66     $ 34 kOhm, R1/R0 for a flat level over -40 to 125 C
xr_g1a   ga     vss    vss         sky130_fd_pr__res_high_po w=0.69 l=615    $ 316 kOhm
xr_g1b   gb     vss    vss         sky130_fd_pr__res_high_po w=0.69 l=615
xr_gout  vgap   vss    vss         sky130_fd_pr__res_high_po w=0.69 l=355    $ vgap 0.755 V

* The pair is 5:4 wide on the ga side, about 10 mV of offset that only adds
* to the PTAT term. With ga and gb equal and both diodes off it drives gg down,
* so no state below the diodes' turn-on can hold.

xn_gn    gn     gn     vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29   as=0.29   pd=2.58  ps=2.58
xn_gt    gt     gn     vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29   as=0.29   pd=2.58  ps=2.58
xn_gi    gd     gb     gt     vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=4   mult=4   $ lvt: inputs at VBE, 0.52 V hot
xn_gj    gg     ga     gt     vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=5   mult=5
xp_gd    gd     gd     vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=2   mult=2  $ density of the sources, so gg sits at gd
xp_gm    gg     gd     vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=8    ad=1.16   as=1.16   pd=8.58  ps=8.58  m=2   mult=2
xc_gg    vdd    gg                 sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF, dominant pole

* start-up: gst pulls gg down until ga rises
xp_gpull gst    pd     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xn_gsens gst    ga     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58                 $ lvt: ga is 0.52 V at 125 C
xn_gkick gg     gst    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xn_gsoff gst    pd     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xp_ggoff gg     pdb    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Preset buffer
* ------------------------------------------------------------------------------

* Each input device sits on a flipped follower of the other input, so the
* buffer works in class AB and its current grows without limit with the
* error. The filter's 46 pF is the dominant pole.

xp_ip    xp     pb     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58                 $ 5 uA
xn_fp    xp     vgap   sp     vss  sky130_fd_pr__nfet_01v8_lvt w=12   l=1    ad=3.48   as=3.48   pd=24.58 ps=24.58                $ follower of vgap
xn_sp    sp     xp     vss    vss  sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58                 $ shunt, sinks the other input's current
xp_in    xn     pb     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
xn_fn    xn     fb     sn     vss  sky130_fd_pr__nfet_01v8_lvt w=12   l=1    ad=3.48   as=3.48   pd=24.58 ps=24.58                $ follower of fb
xn_sn    sn     xn     vss    vss  sky130_fd_pr__nfet_01v8     w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xn_i1    d1     vgap   sn     vss  sky130_fd_pr__nfet_01v8_lvt w=12   l=1    ad=3.48   as=3.48   pd=24.58 ps=24.58                $ 5 uA at rest, as the follower
xn_i2    d2     fb     sp     vss  sky130_fd_pr__nfet_01v8_lvt w=12   l=1    ad=3.48   as=3.48   pd=24.58 ps=24.58

xp_d1    d1     d1     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58                $ lvt: headroom at ss and -40 C
xp_o     vpre   d1     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58 m=8   mult=8
xp_d2    d2     d2     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58
xp_c2    d3     d2     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58
xn_d3    d3     d3     vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
xn_o     vpre   d3     vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58  m=8   mult=8   $ 40 uA at rest
xc_pre   vpre   vss                sky130_fd_pr__cap_mim_m3_1 w=50 l=50   $ 5 pF: stable with the preset open

* ------------------------------------------------------------------------------
* Preset levels
* ------------------------------------------------------------------------------

* About one pump unit of current through two filter-film resistors below
* vpre puts tap1 and tap2 a fraction of vdd below it. The buffer holds the
* tap that vsel picks at vgap: vpre itself (vsel0, low), tap1 (search) or
* tap2 (vsel1, high). The sink is four pump units, two in series twice, for
* half the mismatch of one unit and a drain current that does not follow the
* level.

xr_f1    vpre   tap1   vss         sky130_fd_pr__res_high_po w=1.41 l=48     $ 0.1 V at the sink current
xr_f2    tap1   tap2   vss         sky130_fd_pr__res_high_po w=1.41 l=48
xc_f1    vpre   tap1               sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ phase lead for the taps' pole
xc_f2    tap1   tap2               sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xn_ska   tap2   ncp    ska    vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
xn_skb   ska    ncp    vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
xn_skc   tap2   ncp    skc    vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
xn_skd   skc    ncp    vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58

xp_s1inv vsel1b vsel1  vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xn_s1inv vsel1b vsel1  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xp_s0inv vsel0b vsel0  vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xn_s0inv vsel0b vsel0  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

xn_tlo   vpre   vsel0  fm     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xp_tlo   vpre   vsel0b fm     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn_tmid  tap1   vsel0b fm     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xp_tmid  tap1   vsel0  fm     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn_thi   tap2   vsel1  fb     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xp_thi   tap2   vsel1b fb     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn_tfm   fm     vsel1b fb     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xp_tfm   fm     vsel1  fb     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Pump reference
* ------------------------------------------------------------------------------

* An amplifier forces vref across five segments of the loop filter's resistor
* film and width, so the pump current times the filter resistor is vref at
* every corner and temperature. The ring keeps nb from the beta multiplier.

xp_at    at     pb     vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58                 $ one PMOS unit, 10 uA tail
xp_a1    am     vref   at     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58                 $ lvt: tail in saturation at 1.71 V
xp_a2    ag     rx     at     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
xn_am    am     am     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ lvt: am sits near ag, so the mirror adds no offset
xn_ag    ag     am     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58
xc_ag    ag     vss                sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF: dominant pole of the loop

xn_fol   fd     ag     rx     vss  sky130_fd_pr__nfet_03v3_nvt w=10   l=0.6  ad=2.9    as=2.9    pd=20.58 ps=20.58                $ native: ag near rx keeps xp_a2 saturated
xr_ref1  rx     rr1    vss         sky130_fd_pr__res_high_po w=1.41 l=39.2   $ filter resistor segment
xr_ref2  rr1    rr2    vss         sky130_fd_pr__res_high_po w=1.41 l=39.2
xr_ref3  rr2    rr3    vss         sky130_fd_pr__res_high_po w=1.41 l=39.2
xr_ref4  rr3    rr4    vss         sky130_fd_pr__res_high_po w=1.41 l=39.2
xr_ref5  rr4    vss    vss         sky130_fd_pr__res_high_po w=1.41 l=39.2

* mirror to the NMOS unit gate ncp (w=2 l=1 carries vref/5R)
xp_cd    pcd    pcd    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58
xp_cm    ncp    pcd    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58
xn_cd    ncp    ncp    vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
xc_ncp   ncp    vss                sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF against kickback from the pump

* power-down: the native follower conducts with its gate at vss, so its
* drain is cut as well
xn_fsw   pcd    pdb    fd     vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xn_agoff ag     pd     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xn_ncoff ncp    pd     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xp_pcoff pcd    pdb    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends bias
