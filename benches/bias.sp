bias bench: unit currents, pump reference, preset levels, start-up and power-down
* ==============================================================================
* bias.sp   unit currents, pump reference, preset levels and start-up
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/bias.spice
.include ../spice/filter.spice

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
* Controls through kit buffers
* ------------------------------------------------------------------------------

* pd low through start-up, high from 20 to 22 us to check the release
vpd    pd_src   0 pwl(0 0 20u 0 20.1u {vdd} 22u {vdd} 22.1u 0)
xpd    pd_src   0 0 vdd_aux vdd_aux pd sky130_fd_sc_hd__clkbuf_4
vvsel1 vsel1_src 0 0
xvsel1 vsel1_src 0 0 vdd_aux vdd_aux vsel1 sky130_fd_sc_hd__clkbuf_4
vvsel0 vsel0_src 0 0
xvsel0 vsel0_src 0 0 vdd_aux vdd_aux vsel0 sky130_fd_sc_hd__clkbuf_4

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut   vdd_bias 0 pd vsel1 vsel0 nb pb vpre ncp bias

cw_nb   nb   0 20f
cw_pb   pb   0 20f
cw_vpre vpre 0 20f
cw_ncp  ncp  0 20f
cw_pd   pd   0 20f
cw_vsel1 vsel1 0 20f
cw_vsel0 vsel0 0 20f

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* measured unit devices, drains at mid-supply as in the consumers
vmn    drain dn 0
xmn    dn nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmp    dp drain 0
xmp    dp pb vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmc    drain dc 0
xmc    dc ncp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gates of the other consumers (ring and sense on nb and pb, pump on ncp)
xln    dln nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12
vln    drain dln 0
xlp    dlp pb vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
vlp    dlp drain 0
xlc    dlc ncp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7
vlc    drain dlc 0

* filter preset: a closed transmission gate into C1 plus C2
xsn    vpre vdd_aux vc 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp    vpre 0 vc vdd_aux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcf    vc 0 sky130_fd_pr__cap_mim_m3_1 w=169 l=169

* the loop filter's resistor, read at 0.1 V with its far end grounded
vrt    rt 0 0.1
xfr    0 rt 0 vpre 0 filter

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 10n 30u
let vf = v(vdd_bias)[length(v(vdd_bias))-1]
set vfull = $&vf

meas tran inb_a   avg i(vmn) from=18u to=19u
meas tran ipb_a   avg i(vmp) from=18u to=19u
meas tran incp_a  avg i(vmc) from=18u to=19u
meas tran isup_a  avg i(vbias) from=18u to=19u
let inb90 = 0.9*inb_a
let incp90 = 0.9*incp_a
meas tran start_s     when i(vmn)=inb90 rise=1
meas tran startc_s    when i(vmc)=incp90 rise=1
meas tran pdsup_a     find i(vbias) at=21.9u
meas tran restart_s   when i(vmn)=inb90 rise=1 td=22u
meas tran restartc_s  when i(vmc)=incp90 rise=1 td=22u

let inb_ua = inb_a*1e6
let ipb_ua = ipb_a*1e6
let incp_ua = incp_a*1e6
let supply_ua = -isup_a*1e6
let pd_supply_ua = abs(pdsup_a)*1e6
let start_us = start_s*1e6
let startc_us = startc_s*1e6
let restart_us = (restart_s-22.05e-6)*1e6
let restartc_us = (restartc_s-22.05e-6)*1e6
echo "inb_ua = $&inb_ua"
echo "ipb_ua = $&ipb_ua"
echo "incp_ua = $&incp_ua"
echo "start_us = $&start_us"
echo "start_ncp_us = $&startc_us"
echo "restart_us = $&restart_us"
echo "restart_ncp_us = $&restartc_us"
echo "supply_ua = $&supply_ua"
echo "pd_supply_ua = $&pd_supply_ua"
set inbv = $&inb_ua
set incpv = $&incp_ua

* ------------------------------------------------------------------------------
* Preset levels and the pump reference at rest
* ------------------------------------------------------------------------------

* The pump's code-16 current is five ncp units, so Icp R is 5 incp R here.

let vh = $vfull/2
set vhalfv = $&vh
alter @vbias[pwl]  = [ 0 $vfull 1 $vfull ]
alter @vaux[pwl]   = [ 0 $vfull 1 $vfull ]
alter @vdrain[pwl] = [ 0 $vhalfv 1 $vhalfv ]
op
let rf = 0.1/abs(i(vrt))
let inbop = abs(i(vmn))*1e6
let incpop = abs(i(vmc))*1e6
set inbopv = $&inbop
set incpopv = $&incpop
let r_kohm = rf/1000
let icpr = 5*abs(i(vmc))*rf
let vref = v(xdut.vref)
let vpre_search = v(vpre)
echo "r_filter_kohm = $&r_kohm"
echo "icp_r_v = $&icpr"
echo "vref_v = $&vref"
echo "vpre_search_v = $&vpre_search"
alter vvsel0 dc = $vfull
op
let vpre_lo = v(vpre)
echo "vpre_lo_v = $&vpre_lo"
set vlo = $&vpre_lo
alter vvsel0 dc = 0
alter vvsel1 dc = $vfull
op
let vpre_hi = v(vpre)
let vpre_step = vpre_hi - $vlo
echo "vpre_hi_v = $&vpre_hi"
echo "vpre_step_v = $&vpre_step"

* ------------------------------------------------------------------------------
* Start-up over supply ramps of 10 us to 1 ms
* ------------------------------------------------------------------------------

* Each run ends 20 us after its ramp, and a start counts when both unit
* currents lie within 15% of their operating-point values. The 1 us ramp
* is the first run above.

alter vvsel1 dc = 0
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vdrain[pwl] = [ 0 0 1u $vhalfv ]
set nstart = 0
if (abs($inbv/$inbopv - 1) lt 0.15) and (abs($incpv/$incpopv - 1) lt 0.15)
  set nstart = 1
end
foreach ramp 1e-5 1e-4 1e-3
  alter @vbias[pwl]  = [ 0 0 $ramp $vfull ]
  alter @vaux[pwl]   = [ 0 0 $ramp $vfull ]
  let tstop = $ramp + 2e-5
  let tstep = $ramp/1000
  let t1 = $ramp + 1.5e-5
  set tstopv = $&tstop
  set tstepv = $&tstep
  set t1v = $&t1
  tran $tstepv $tstopv
  meas tran inb_r  avg i(vmn) from=$t1v to=$tstopv
  meas tran incp_r avg i(vmc) from=$t1v to=$tstopv
  let ok = (abs(inb_r*1e6/$inbopv - 1) lt 0.15) and (abs(incp_r*1e6/$incpopv - 1) lt 0.15)
  let n = $nstart + ok
  set nstart = $&n
  let rus = $ramp*1e6
  let inbr = inb_r*1e6
  let incpr = incp_r*1e6
  echo -n "ramp_$&rus"
  echo "us_inb_ua = $&inbr"
  echo -n "ramp_$&rus"
  echo "us_incp_ua = $&incpr"
end
echo "starts_of_4_ramps = $nstart"
.endc

.end
