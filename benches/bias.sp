bias bench: unit currents, pump reference, preset levels and steps, start-up and power-down
* ==============================================================================
* bias.sp   unit currents, pump reference, preset and start-up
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
vvsel1 vsel1_src 0 pwl(0 0 1 0)
xvsel1 vsel1_src 0 0 vdd_aux vdd_aux vsel1 sky130_fd_sc_hd__clkbuf_4
vvsel0 vsel0_src 0 pwl(0 0 1 0)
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

* The loop filter on vpre, its preset through a kit buffer. Its far node
* is held at the lock voltage through 10 MOhm, so that a run can start with
* the preset open and the filter at either end of the tuning range.
vpreset preset_src 0 pwl(0 0 1u {vdd})
xpreset preset_src 0 0 vdd_aux vdd_aux preset sky130_fd_sc_hd__clkbuf_4
xflt   0 vctrl vc1 vpre preset filter
cw_pre  preset 0 20f
cw_vct  vctrl  0 30f
cw_vc1  vc1    0 20f
vlock  lock 0 0
rlock  vc1  lock 10meg

* the loop filter's resistor, read at 0.1 V with its far end grounded
vrt    rt 0 0.1
xfr    0 rt 0 vpre 0 filter

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd_bias) v(vpre) v(vctrl) v(vc1) v(xdut.vref) i(vmn) i(vmp) i(vmc) i(vbias) i(vrt)
tran 10n 30u
let vf = v(vdd_bias)[length(v(vdd_bias))-1]
set vfull = $&vf

meas tran inb_a   avg i(vmn) from=18u to=19u
meas tran ipb_a   avg i(vmp) from=18u to=19u
meas tran incp_a  avg i(vmc) from=18u to=19u
meas tran isup_a  avg i(vbias) from=18u to=19u
meas tran vpre_a  avg v(vpre) from=18u to=19u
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
set vprev = $&vpre_a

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
set vpreopv = $&vpre_search
alter @vvsel0[pwl] = [ 0 $vfull 1 $vfull ]
op
let vpre_lo = v(vpre)
echo "vpre_lo_v = $&vpre_lo"
set vlo = $&vpre_lo
alter @vvsel0[pwl] = [ 0 0 1 0 ]
alter @vvsel1[pwl] = [ 0 $vfull 1 $vfull ]
op
let vpre_hi = v(vpre)
let vpre_step = vpre_hi - $vlo
echo "vpre_hi_v = $&vpre_hi"
echo "vpre_step_v = $&vpre_step"

* ------------------------------------------------------------------------------
* Preset levels over the supply range
* ------------------------------------------------------------------------------

* The search level must lie within 5% of 0.85 V from 1.71 to 1.89 V, with
* the gain points 0.1 V below and above it at 1.8 V.

set searcherr = 0
foreach supply 1.71 1.8 1.89
  alter @vbias[pwl]   = [ 0 $supply 1 $supply ]
  alter @vaux[pwl]    = [ 0 $supply 1 $supply ]
  alter @vvsel1[pwl]  = [ 0 0 1 0 ]
  alter @vvsel0[pwl]  = [ 0 0 1 0 ]
  op
  let level = v(vpre)
  set levelsearch = $&level
  alter @vvsel0[pwl]  = [ 0 $supply 1 $supply ]
  op
  let level = v(vpre)
  set levellow = $&level
  alter @vvsel0[pwl]  = [ 0 0 1 0 ]
  alter @vvsel1[pwl]  = [ 0 $supply 1 $supply ]
  op
  let level = v(vpre)
  set levelhigh = $&level
  let err = 100*abs($levelsearch/0.85 - 1)
  if err gt $searcherr
    set searcherr = $&err
  end
  let below = $levelsearch - $levellow
  let above = $levelhigh - $levelsearch
  let mv = 1000*$supply
  echo -n "vpre_search_$&mv"
  echo "mv_v = $levelsearch"
  echo -n "vpre_below_$&mv"
  echo "mv_v = $&below"
  echo -n "vpre_above_$&mv"
  echo "mv_v = $&above"
end
echo "search_error_max_pct = $searcherr"
alter @vbias[pwl]  = [ 0 $vfull 1 $vfull ]
alter @vaux[pwl]   = [ 0 $vfull 1 $vfull ]
alter @vvsel1[pwl] = [ 0 0 1 0 ]

* ------------------------------------------------------------------------------
* Preset steps with the filter on vpre
* ------------------------------------------------------------------------------

* The preset closes at 1 us onto the filter held at a lock voltage, and vsel
* then steps every 10 us from search to low, low to high, high to low, low
* to high and high to search. A step has settled once vpre, vctrl and vc1
* stay within 1 mV of their mean over the last 0.5 us of its window.

alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vvsel1[pwl] = [ 0 0 21e-6 0 21.0001e-6 $vfull 31e-6 $vfull 31.0001e-6 0 41e-6 0 41.0001e-6 $vfull 51e-6 $vfull 51.0001e-6 0 ]
alter @vvsel0[pwl] = [ 0 0 11e-6 0 11.0001e-6 $vfull 21e-6 $vfull 21.0001e-6 0 31e-6 0 31.0001e-6 $vfull 41e-6 $vfull 41.0001e-6 0 ]
alter @vpreset[pwl] = [ 0 0 1e-6 0 1.0001e-6 $vfull ]
set labels = ( lock_045 search_low low_high high_low low_high_again high_search lock_125 )
set worst = 0
set index = 1
set measured = 1
set vrefmove = 0
set ncpmove = 0
foreach vlockv 0.45 1.25
  alter vlock dc = $vlockv
  if $vlockv lt 1
    tran 2n 61u 0 2n
    set starts = ( 1e-6 11e-6 21e-6 31e-6 41e-6 51e-6 )
  else
    tran 2n 11u 0 2n
    set starts = ( 1e-6 )
  end

  * pump reference against its value before the preset closes
  let vref0 = 1e9
  let incp0 = 1e9
  meas tran vref0 avg v(xdut.vref) from=0.5e-6 to=0.99e-6
  meas tran incp0 avg i(vmc) from=0.5e-6 to=0.99e-6
  if (vref0 gt 10) or (incp0 gt 10)
    echo "bias: the pump reference before the steps was not measured"
    set measured = 0
  end
  let after = time gt 1e-6
  let vrefrun = 1e3*vecmax(abs(v(xdut.vref) - vref0)*after)
  let ncprun = 100*vecmax(abs(i(vmc)/incp0 - 1)*after)
  if vrefrun gt $vrefmove
    set vrefmove = $&vrefrun
  end
  if ncprun gt $ncpmove
    set ncpmove = $&ncprun
  end

  foreach t0 $starts
    let t1 = $t0 + 10e-6
    let ta = t1 - 0.5e-6
    let longest = 0
    foreach node vpre vctrl vc1
      let fin = 1e9
      meas tran fin avg v($node) from=$&ta to=$&t1
      if (fin lt 0.2) or (fin gt 1.6)
        echo "bias: no final level of $node after the step at $t0 s"
        set measured = 0
      end
      let late = (abs(v($node) - fin) gt 1e-3)*(time gt $t0)*(time lt t1)
      let last = vecmax(late*time)
      let settle = (last - $t0)*(last gt $t0)
      if settle gt longest
        let longest = settle
      end
    end
    let longest_ns = longest*1e9
    echo "preset_settle_$labels[$index]_ns = $&longest_ns"
    if longest_ns gt $worst
      set worst = $&longest_ns
    end
    let next = $index + 1
    set index = $&next
  end
end
* A window without its final level prints no settling time.
if $measured eq 1
  echo "preset_settle_ns = $worst"
  echo "vref_move_mv = $vrefmove"
  echo "ncp_move_pct = $ncpmove"
end
alter vlock dc = 0
alter @vvsel1[pwl] = [ 0 0 1 0 ]
alter @vvsel0[pwl] = [ 0 0 1 0 ]
alter @vpreset[pwl] = [ 0 $vfull 1 $vfull ]

* ------------------------------------------------------------------------------
* Start-up over supply ramps of 10 us to 1 ms
* ------------------------------------------------------------------------------

* Each run ends 20 us after its ramp, with the preset closed at the search
* level. A start counts when both unit currents lie within 15% of their
* operating-point values and vpre within 10 mV of its level. The 1 us ramp
* is the first run above.

alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vdrain[pwl] = [ 0 0 1u $vhalfv ]
set nstart = 0
if (abs($inbv/$inbopv - 1) lt 0.15) and (abs($incpv/$incpopv - 1) lt 0.15) and (abs($vprev - $vpreopv) lt 0.01)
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
  meas tran vpre_r avg v(vpre) from=$t1v to=$tstopv
  let ok = (abs(inb_r*1e6/$inbopv - 1) lt 0.15) and (abs(incp_r*1e6/$incpopv - 1) lt 0.15) and (abs(vpre_r - $vpreopv) lt 0.01)
  let n = $nstart + ok
  set nstart = $&n
  let rus = $ramp*1e6
  let inbr = inb_r*1e6
  let incpr = incp_r*1e6
  echo -n "ramp_$&rus"
  echo "us_inb_ua = $&inbr"
  echo -n "ramp_$&rus"
  echo "us_incp_ua = $&incpr"
  echo -n "ramp_$&rus"
  echo "us_vpre_v = $&vpre_r"
end
echo "starts_of_4_ramps = $nstart"
.endc

.end
