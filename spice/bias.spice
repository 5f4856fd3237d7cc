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
* Divider
* ------------------------------------------------------------------------------

* One string of 45 equal parts gives the pump reference at 12/45 vdd and the
* preset levels at 19/45, 21.5/45 and 24/45 vdd. Icp and the preset step both
* scale with vdd, so the loop gain that the gain measurement sets with its
* pump code does not depend on the supply. 2.4 kOhm a part, 17 uA in all.

xp_div   dtop   pd     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58                 $ cuts the divider in power-down
xr_d1    dtop   vhi    vss         sky130_fd_pr__res_high_po w=0.69 l=106    $ 21 parts
xr_d2a   vhi    vmid   vss         sky130_fd_pr__res_high_po w=0.69 l=12.6   $ 2.5 parts
xr_d2b   vmid   vlo    vss         sky130_fd_pr__res_high_po w=0.69 l=12.6   $ 2.5 parts
xr_d3    vlo    vref   vss         sky130_fd_pr__res_high_po w=0.69 l=35.3   $ 7 parts
xr_d4    vref   vss    vss         sky130_fd_pr__res_high_po w=0.69 l=60.6   $ 12 parts
xc_vref  vref   vss                sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF: the preset's steps reach vref through the string

* ------------------------------------------------------------------------------
* Preset level
* ------------------------------------------------------------------------------

* Two 2:1 multiplexers: vsel0 picks the low gain point over the search
* level, and vsel1 the high gain point over both. At 1.8 V the levels are
* 0.86 V (search), 0.76 V (low) and 0.96 V (high). Each tap drives the 57 pF
* preset load through about 27 kOhm.

xp_s1inv vsel1b vsel1  vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xn_s1inv vsel1b vsel1  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xp_s0inv vsel0b vsel0  vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xn_s0inv vsel0b vsel0  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

xn_tlo   vlo    vsel0  vlm    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xp_tlo   vlo    vsel0b vlm    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn_tmid  vmid   vsel0b vlm    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xp_tmid  vmid   vsel0  vlm    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

xn_thi   vhi    vsel1  vpre   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xp_thi   vhi    vsel1b vpre   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn_tlm   vlm    vsel1b vpre   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xp_tlm   vlm    vsel1  vpre   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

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
