* ==============================================================================
* bias.spice   beta multiplier, start-up and preset level
* ==============================================================================

.subckt bias vdd vss pd nb pb vpre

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
* Preset level
* ------------------------------------------------------------------------------

* Divider from the supply, about 0.47 vdd. It settles the 57 pF preset load
* within a few us through 27 kOhm and draws 17 uA.

xp_div   dtop   pd     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58                 $ cuts the divider in power-down
xr_top   dtop   vpre   vss         sky130_fd_pr__res_high_po w=0.69 l=119   $ 56.6 kOhm
xr_bot   vpre   vss    vss         sky130_fd_pr__res_high_po w=0.69 l=109   $ 51.9 kOhm

.ends bias
