bias bench: unit currents, preset level, start-up and power-down
* ==============================================================================
* bias.sp   unit currents, preset level and start-up
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/bias.spice

.param vdd=1.8
.option method=trap

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* 1 us ramp, bias and its loads on separate sources to split the power
vbias  vdd_bias 0 pwl(0 0 1u {vdd})
vaux   vdd_aux  0 pwl(0 0 1u {vdd})
vdrain drain    0 pwl(0 0 1u {vdd/2})
vhalf  half     0 {vdd/2}

* ------------------------------------------------------------------------------
* Power-down pulse
* ------------------------------------------------------------------------------

* low through start-up, high from 20 to 22 us to check the release
vpd    pd_src 0 pwl(0 0 20u 0 20.1u {vdd} 22u {vdd} 22.1u 0)
xpd    pd_src 0 0 vdd_aux vdd_aux pd sky130_fd_sc_hd__clkbuf_4

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut   vdd_bias 0 pd nb pb vpre bias

cw_nb   nb   0 20f
cw_pb   pb   0 20f
cw_vpre vpre 0 20f

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* measured unit devices, drains at mid-supply as in the consumers
vmn    drain dn 0
xmn    dn nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmp    dp drain 0
xmp    dp pb vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gates of the other consumers (pump, ring, sense)
xln    dln nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
vln    drain dln 0
xlp    dlp pb vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
vlp    dlp drain 0

* filter preset: a closed transmission gate into C1 plus C2
xsn    vpre vdd_aux vc 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp    vpre 0 vc vdd_aux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcf    vc 0 sky130_fd_pr__cap_mim_m3_1 w=169 l=169

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 10n 30u
let vmid = v(half)[0]

meas tran inb_a   avg i(vmn) from=18u to=19u
meas tran ipb_a   avg i(vmp) from=18u to=19u
meas tran vpre_end find v(vpre) at=19u
meas tran isup_a  avg i(vbias) from=18u to=19u
let inb90 = 0.9*inb_a
meas tran start_s   when i(vmn)=inb90 rise=1
meas tran pdsup_a   find i(vbias) at=21.9u
meas tran restart_s when i(vmn)=inb90 rise=1 td=22u

let inb_ua = inb_a*1e6
let ipb_ua = ipb_a*1e6
let supply_ua = -isup_a*1e6
let pd_supply_ua = abs(pdsup_a)*1e6
let start_us = start_s*1e6
let restart_us = (restart_s-22.05e-6)*1e6
let started = (inb_ua gt 8.5) and (inb_ua lt 11.5) and (ipb_ua gt 8.5) and (ipb_ua lt 11.5)

echo "inb_ua = $&inb_ua"
echo "ipb_ua = $&ipb_ua"
echo "vpre_v = $&vpre_end"
echo "start_us = $&start_us"
echo "started = $&started"
echo "restart_us = $&restart_us"
echo "supply_ua = $&supply_ua"
echo "pd_supply_ua = $&pd_supply_ua"
.endc

.end
