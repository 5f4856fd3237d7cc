pump bench: currents over compliance, code steps and pulse charge
* ==============================================================================
* pump.sp   currents over compliance and pulse charge
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/bias.spice
.include ../spice/pump.spice
.include ../spice/filter.spice

.param vdd=1.8
.option method=trap
.options klu

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vsup   vdd  0 {vdd}
vpump  vddp 0 {vdd}
vhalf  half 0 {vdd/2}
vpd    pd   0 0
xbias  vdd 0 pd vsel vsel nb pb vpre ncp bias
cw_nb  nb   0 20f
cw_ncp ncp  0 20f
cw_pd  pd   0 20f

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------

ven    en_s   0 pwl(0 {vdd} 1 {vdd})
vsel   vsel_s 0 0
vc4    icp4_s 0 {vdd}
vc3    icp3_s 0 0
vc2    icp2_s 0 0
vc1    icp1_s 0 0
vc0    icp0_s 0 0
xben   en_s   0 0 vdd vdd en   sky130_fd_sc_hd__clkbuf_4
xbsel  vsel_s 0 0 vdd vdd vsel sky130_fd_sc_hd__clkbuf_4
xbc4   icp4_s 0 0 vdd vdd icp4 sky130_fd_sc_hd__clkbuf_4
xbc3   icp3_s 0 0 vdd vdd icp3 sky130_fd_sc_hd__clkbuf_4
xbc2   icp2_s 0 0 vdd vdd icp2 sky130_fd_sc_hd__clkbuf_4
xbc1   icp1_s 0 0 vdd vdd icp1 sky130_fd_sc_hd__clkbuf_4
xbc0   icp0_s 0 0 vdd vdd icp0 sky130_fd_sc_hd__clkbuf_4
cw_en  en   0 20f
cw_sel vsel 0 20f
cw_c4  icp4 0 20f
cw_c3  icp3 0 20f
cw_c2  icp2 0 20f
cw_c1  icp1 0 20f
cw_c0  icp0 0 20f

* Each control is a PWL source, so one alteration sets a level for an
* operating point or a waveform for a transient.
vup    up_s  0 pwl(0 0 1 0)
vupb   upb_s 0 pwl(0 {vdd} 1 {vdd})
vdn    dn_s  0 pwl(0 0 1 0)
vdnb   dnb_s 0 pwl(0 {vdd} 1 {vdd})
xbup   up_s  0 0 vdd vdd up  sky130_fd_sc_hd__clkbuf_4
xbupb  upb_s 0 0 vdd vdd upb sky130_fd_sc_hd__clkbuf_4
xbdn   dn_s  0 0 vdd vdd dn  sky130_fd_sc_hd__clkbuf_4
xbdnb  dnb_s 0 0 vdd vdd dnb sky130_fd_sc_hd__clkbuf_4
cw_up  up  0 20f
cw_upb upb 0 20f
cw_dn  dn  0 20f
cw_dnb dnb 0 20f

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut   vddp 0 en up upb dn dnb icp4 icp3 icp2 icp1 icp0 ncp out dacref pump

* The pump drives the loop filter through the ammeter vq. The set source
* holds vctrl through rset, 1 mOhm for the static currents and 1 MOhm for
* the pulses, where its current bypasses the ammeter.
vq     out   vctrl 0
vset   vset  0 0.85
rset   vset  vctrl 1m
xfilt  0 vctrl vc1 vpre 0 filter
cw_out vctrl 0 30f
cw_vc1 vc1   0 20f
cw_vpre vpre 0 20f

* gate load of the DAC trim leg, 74 unit devices
xdac   dref dacref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=74
vdref  dref 0 0.7
cw_ref dacref 0 20f

* unit device on ncp, and the loop filter's resistor read at 0.1 V
vmc    half dc 0
xmc    dc ncp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vrt    rt 0 0.1
xfr    0 rt 0 vpre 0 filter

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
let vf = 2*v(half)
set vfull = $&vf
let isup = -i(vpump)*1e6
echo "supply_ua = $&isup"
set mmax = 0
set dmax = 0

* ------------------------------------------------------------------------------
* Static currents over compliance at code 16
* ------------------------------------------------------------------------------

foreach vo 0.45 0.65 0.85 1.05 1.25
  let t = $vo*100
  if $vo lt 1
    set tag = v0$&t
  else
    set tag = v$&t
  end
  alter vset dc = $vo
  alter @vup[pwl]  = [ 0 0 1 0 ]
  alter @vupb[pwl] = [ 0 $vfull 1 $vfull ]
  alter @vdn[pwl]  = [ 0 0 1 0 ]
  alter @vdnb[pwl] = [ 0 $vfull 1 $vfull ]
  op
  let doff = abs(v(xdut.dump) - v(out))*1000
  let dm = (doff gt $dmax)*doff + (doff le $dmax)*$dmax
  set dmax = $&dm
  alter @vup[pwl]  = [ 0 $vfull 1 $vfull ]
  alter @vupb[pwl] = [ 0 0 1 0 ]
  op
  let iup = i(vq)*1e6
  set iupv = $&iup
  echo -n "iup_$tag"
  echo "_ua = $&iup"
  alter @vup[pwl]  = [ 0 0 1 0 ]
  alter @vupb[pwl] = [ 0 $vfull 1 $vfull ]
  alter @vdn[pwl]  = [ 0 $vfull 1 $vfull ]
  alter @vdnb[pwl] = [ 0 0 1 0 ]
  op
  let idn = -i(vq)*1e6
  echo -n "idn_$tag"
  echo "_ua = $&idn"
  let mis = 200*abs($iupv - idn)/($iupv + idn)
  let mm = (mis gt $mmax)*mis + (mis le $mmax)*$mmax
  set mmax = $&mm
end
echo "mismatch_max_pct = $mmax"
echo "dump_offset_max_mv = $dmax"

* ------------------------------------------------------------------------------
* Icp R at code 16 and 0.85 V
* ------------------------------------------------------------------------------

alter vset dc = 0.85
alter @vdn[pwl]  = [ 0 $vfull 1 $vfull ]
alter @vdnb[pwl] = [ 0 0 1 0 ]
op
let rf = 0.1/abs(i(vrt))
let icp16 = -i(vq)*1e6
let icpr = -i(vq)*rf
let incp = abs(i(vmc))*1e6
let r_kohm = rf/1000
echo "incp_ua = $&incp"
echo "icp16_ua = $&icp16"
echo "r_filter_kohm = $&r_kohm"
echo "icp_r_v = $&icpr"
alter @vdn[pwl]  = [ 0 0 1 0 ]
alter @vdnb[pwl] = [ 0 $vfull 1 $vfull ]

* ------------------------------------------------------------------------------
* Enable from idle
* ------------------------------------------------------------------------------

* en rises at 20 ns with the bias and references at their idle operating
* point, once with UP held on and once with DN held on. The DAC load current
* is read in both runs.

alter vset dc = 0.85
alter @vup[pwl]  = [ 0 $vfull 1 $vfull ]
alter @vupb[pwl] = [ 0 0 1 0 ]
alter @vdn[pwl]  = [ 0 0 1 0 ]
alter @vdnb[pwl] = [ 0 $vfull 1 $vfull ]
alter @ven[pwl]  = [ 0 0 19.95n 0 20.05n $vfull ]
tran 10p 105n
meas tran iup_end avg i(vq)    from=80n to=100n
meas tran idr_up  avg i(vdref) from=80n to=100n
let after = time gt 20e-9
let eup = after*(abs(i(vq)/iup_end - 1) gt 0.01)
let edr = after*(abs(i(vdref)/idr_up - 1) gt 0.01)
let tup = vecmax(eup*(time - 20e-9))*1e9
let tdr = vecmax(edr*(time - 20e-9))*1e9
set tupv = $&tup
set tdrv = $&tdr
set iupv = $&iup_end

alter @vup[pwl]  = [ 0 0 1 0 ]
alter @vupb[pwl] = [ 0 $vfull 1 $vfull ]
alter @vdn[pwl]  = [ 0 $vfull 1 $vfull ]
alter @vdnb[pwl] = [ 0 0 1 0 ]
tran 10p 105n
meas tran idn_end avg i(vq)    from=80n to=100n
meas tran idr_dn  avg i(vdref) from=80n to=100n
let after = time gt 20e-9
let edn = after*(abs(i(vq)/idn_end - 1) gt 0.01)
let edr = after*(abs(i(vdref)/idr_dn - 1) gt 0.01)
let tdn = vecmax(edn*(time - 20e-9))*1e9
let tdr = vecmax(edr*(time - 20e-9))*1e9
let tdr = (tdr gt $tdrv)*tdr + (tdr le $tdrv)*$tdrv
let tup = $tupv
let tmax = (tup gt tdn)*tup + (tup le tdn)*tdn
let tmax = (tmax gt tdr)*tmax + (tmax le tdr)*tdr
let iupe = $iupv*1e6
let idne = -idn_end*1e6
let idre = idr_dn*1e6
echo "en_iup_ua = $&iupe"
echo "en_idn_ua = $&idne"
echo "en_idacload_ua = $&idre"
echo "en_settle_up_ns = $&tup"
echo "en_settle_dn_ns = $&tdn"
echo "en_settle_dacref_ns = $&tdr"
echo "en_settle_max_ns = $&tmax"
alter @ven[pwl] = [ 0 $vfull 1 $vfull ]
alter @vdn[pwl]  = [ 0 0 1 0 ]
alter @vdnb[pwl] = [ 0 $vfull 1 $vfull ]

* ------------------------------------------------------------------------------
* Codes 8 and 31 at 0.85 V
* ------------------------------------------------------------------------------

foreach code 8 31
  if $code eq 8
    alter vc4 dc = 0
    alter vc3 dc = $vfull
  else
    alter vc4 dc = $vfull
    alter vc2 dc = $vfull
    alter vc1 dc = $vfull
    alter vc0 dc = $vfull
  end
  alter @vup[pwl]  = [ 0 $vfull 1 $vfull ]
  alter @vupb[pwl] = [ 0 0 1 0 ]
  alter @vdn[pwl]  = [ 0 0 1 0 ]
  alter @vdnb[pwl] = [ 0 $vfull 1 $vfull ]
  op
  let iup = i(vq)*1e6
  set iupv = $&iup
  alter @vup[pwl]  = [ 0 0 1 0 ]
  alter @vupb[pwl] = [ 0 $vfull 1 $vfull ]
  alter @vdn[pwl]  = [ 0 $vfull 1 $vfull ]
  alter @vdnb[pwl] = [ 0 0 1 0 ]
  op
  let idn = -i(vq)*1e6
  let mis = 200*abs($iupv - idn)/($iupv + idn)
  echo -n "iup_c$code"
  echo "_ua = $iupv"
  echo -n "idn_c$code"
  echo "_ua = $&idn"
  echo -n "mismatch_c$code"
  echo "_pct = $&mis"
end

* ------------------------------------------------------------------------------
* Pulse charge against lead, code and vctrl
* ------------------------------------------------------------------------------

* PFD-like drive: DN rises, UP follows after the lead, and both fall 0.6 ns
* later as after the detector's reset delay. Slot 0 has no pulse and gives
* the leakage, slot 1 has no lead and gives the fixed charge of the reset,
* and slots 2 to 6 have leads of 0.5, 1, 2, 4 and 7 ns. The error is the
* charge beyond slot 1 against the static DN current times the lead. Slots
* are 25 ns long, each pulse starting 3 ns into its slot.

set emax = 0
foreach vc 0.45 0.85 1.25
  foreach code 8 11 16 31
    let t = $vc*100
    if $vc lt 1
      set vtag = v0$&t
    else
      set vtag = v$&t
    end
    alter vc4 dc = 0
    alter vc3 dc = 0
    alter vc2 dc = 0
    alter vc1 dc = 0
    alter vc0 dc = 0
    if $code eq 8
      alter vc3 dc = $vfull
    end
    if $code eq 11
      alter vc3 dc = $vfull
      alter vc1 dc = $vfull
      alter vc0 dc = $vfull
    end
    if $code eq 16
      alter vc4 dc = $vfull
    end
    if $code eq 31
      alter vc4 dc = $vfull
      alter vc3 dc = $vfull
      alter vc2 dc = $vfull
      alter vc1 dc = $vfull
      alter vc0 dc = $vfull
    end

    * static DN current at this code and level
    alter rset = 1m
    alter vset dc = $vc
    alter @vup[pwl]  = [ 0 0 1 0 ]
    alter @vupb[pwl] = [ 0 $vfull 1 $vfull ]
    alter @vdn[pwl]  = [ 0 $vfull 1 $vfull ]
    alter @vdnb[pwl] = [ 0 0 1 0 ]
    op
    let idn = -i(vq)
    set idnv = $&idn

    * pulse train on the filter
    alter rset = 1meg
    alter @vdn[pwl] = [ 0 0 27.95n 0 28.05n $vfull 28.55n $vfull 28.65n 0 52.95n 0 53.05n $vfull 54.05n $vfull 54.15n 0 77.95n 0 78.05n $vfull 79.55n $vfull 79.65n 0 102.95n 0 103.05n $vfull 105.55n $vfull 105.65n 0 127.95n 0 128.05n $vfull 132.55n $vfull 132.65n 0 152.95n 0 153.05n $vfull 160.55n $vfull 160.65n 0 ]
    alter @vdnb[pwl] = [ 0 $vfull 27.95n $vfull 28.05n 0 28.55n 0 28.65n $vfull 52.95n $vfull 53.05n 0 54.05n 0 54.15n $vfull 77.95n $vfull 78.05n 0 79.55n 0 79.65n $vfull 102.95n $vfull 103.05n 0 105.55n 0 105.65n $vfull 127.95n $vfull 128.05n 0 132.55n 0 132.65n $vfull 152.95n $vfull 153.05n 0 160.55n 0 160.65n $vfull ]
    alter @vup[pwl] = [ 0 0 27.95n 0 28.05n $vfull 28.55n $vfull 28.65n 0 53.45n 0 53.55n $vfull 54.05n $vfull 54.15n 0 78.95n 0 79.05n $vfull 79.55n $vfull 79.65n 0 104.95n 0 105.05n $vfull 105.55n $vfull 105.65n 0 131.95n 0 132.05n $vfull 132.55n $vfull 132.65n 0 159.95n 0 160.05n $vfull 160.55n $vfull 160.65n 0 ]
    alter @vupb[pwl] = [ 0 $vfull 27.95n $vfull 28.05n 0 28.55n 0 28.65n $vfull 53.45n $vfull 53.55n 0 54.05n 0 54.15n $vfull 78.95n $vfull 79.05n 0 79.55n 0 79.65n $vfull 104.95n $vfull 105.05n 0 105.55n 0 105.65n $vfull 131.95n $vfull 132.05n 0 132.55n 0 132.65n $vfull 159.95n $vfull 160.05n 0 160.55n 0 160.65n $vfull ]
    tran 10p 175n
    meas tran qs0 integ i(vq) from=0n   to=25n
    meas tran qs1 integ i(vq) from=25n  to=50n
    meas tran qs2 integ i(vq) from=50n  to=75n
    meas tran qs3 integ i(vq) from=75n  to=100n
    meas tran qs4 integ i(vq) from=100n to=125n
    meas tran qs5 integ i(vq) from=125n to=150n
    meas tran qs6 integ i(vq) from=150n to=175n
    let q = vector(6)
    let q[0] = -1e15*(qs1 - qs0)
    let q[1] = -1e15*(qs2 - qs0)
    let q[2] = -1e15*(qs3 - qs0)
    let q[3] = -1e15*(qs4 - qs0)
    let q[4] = -1e15*(qs5 - qs0)
    let q[5] = -1e15*(qs6 - qs0)
    let lead = vector(6)
    let lead[1] = 0.5
    let lead[2] = 1
    let lead[3] = 2
    let lead[4] = 4
    let lead[5] = 7
    let ideal = $idnv*lead*1e6
    let icp = $idnv*1e6
    echo -n "charge_icp_c$code"
    echo -n "_$vtag"
    echo "_ua = $&icp"
    let q0 = q[0]
    echo -n "charge_c$code"
    echo -n "_$vtag"
    echo "_d0ps_fc = $&q0"
    let k = 1
    while k lt 6
      let err = 100*(q[k] - q[0] - ideal[k])/ideal[k]
      let aerr = abs(err)
      let dps = lead[k]*1000
      let qk = q[k]
      echo -n "charge_c$code"
      echo -n "_$vtag"
      echo -n "_d$&dps"
      echo "ps_fc = $&qk"
      echo -n "charge_err_c$code"
      echo -n "_$vtag"
      echo -n "_d$&dps"
      echo "ps_pct = $&err"
      let em = (aerr gt $emax)*aerr + (aerr le $emax)*$emax
      set emax = $&em
      let k = k + 1
    end
    let drift = 1000*(v(vctrl)[length(v(vctrl))-1] - $vc)
    echo -n "charge_drift_c$code"
    echo -n "_$vtag"
    echo "_mv = $&drift"
  end
end
echo "charge_error_max_pct = $emax"
.endc

.end
