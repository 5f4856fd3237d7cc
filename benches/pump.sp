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

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vsup   vdd  0 {vdd}
vpump  vddp 0 {vdd}
vhalf  half 0 {vdd/2}
vpd    pd   0 0
xbias  vdd 0 pd nb pb vpre bias
cw_nb  nb   0 20f

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------

ven    en_s   0 pwl(0 {vdd} 1 {vdd})
vc4    icp4_s 0 {vdd}
vc3    icp3_s 0 0
vc2    icp2_s 0 0
vc1    icp1_s 0 0
vc0    icp0_s 0 0
xben   en_s   0 0 vdd vdd en   sky130_fd_sc_hd__clkbuf_4
xbc4   icp4_s 0 0 vdd vdd icp4 sky130_fd_sc_hd__clkbuf_4
xbc3   icp3_s 0 0 vdd vdd icp3 sky130_fd_sc_hd__clkbuf_4
xbc2   icp2_s 0 0 vdd vdd icp2 sky130_fd_sc_hd__clkbuf_4
xbc1   icp1_s 0 0 vdd vdd icp1 sky130_fd_sc_hd__clkbuf_4
xbc0   icp0_s 0 0 vdd vdd icp0 sky130_fd_sc_hd__clkbuf_4
cw_en  en   0 20f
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

xdut   vddp 0 en up upb dn dnb icp4 icp3 icp2 icp1 icp0 nb out dacref pump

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
tran 20p 200n
meas tran iup_end avg i(vq)    from=180n to=200n
meas tran idr_up  avg i(vdref) from=180n to=200n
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
tran 20p 200n
meas tran idn_end avg i(vq)    from=180n to=200n
meas tran idr_dn  avg i(vdref) from=180n to=200n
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
* charge beyond slot 1 against the static DN current times the lead.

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
    alter @vdn[pwl] = [ 0 0 44.95n 0 45.05n $vfull 45.55n $vfull 45.65n 0 84.95n 0 85.05n $vfull 86.05n $vfull 86.15n 0 124.95n 0 125.05n $vfull 126.55n $vfull 126.65n 0 164.95n 0 165.05n $vfull 167.55n $vfull 167.65n 0 204.95n 0 205.05n $vfull 209.55n $vfull 209.65n 0 244.95n 0 245.05n $vfull 252.55n $vfull 252.65n 0 ]
    alter @vdnb[pwl] = [ 0 $vfull 44.95n $vfull 45.05n 0 45.55n 0 45.65n $vfull 84.95n $vfull 85.05n 0 86.05n 0 86.15n $vfull 124.95n $vfull 125.05n 0 126.55n 0 126.65n $vfull 164.95n $vfull 165.05n 0 167.55n 0 167.65n $vfull 204.95n $vfull 205.05n 0 209.55n 0 209.65n $vfull 244.95n $vfull 245.05n 0 252.55n 0 252.65n $vfull ]
    alter @vup[pwl] = [ 0 0 44.95n 0 45.05n $vfull 45.55n $vfull 45.65n 0 85.45n 0 85.55n $vfull 86.05n $vfull 86.15n 0 125.95n 0 126.05n $vfull 126.55n $vfull 126.65n 0 166.95n 0 167.05n $vfull 167.55n $vfull 167.65n 0 208.95n 0 209.05n $vfull 209.55n $vfull 209.65n 0 251.95n 0 252.05n $vfull 252.55n $vfull 252.65n 0 ]
    alter @vupb[pwl] = [ 0 $vfull 44.95n $vfull 45.05n 0 45.55n 0 45.65n $vfull 85.45n $vfull 85.55n 0 86.05n 0 86.15n $vfull 125.95n $vfull 126.05n 0 126.55n 0 126.65n $vfull 166.95n $vfull 167.05n 0 167.55n 0 167.65n $vfull 208.95n $vfull 209.05n 0 209.55n 0 209.65n $vfull 251.95n $vfull 252.05n 0 252.55n 0 252.65n $vfull ]
    tran 10p 280n
    meas tran qs0 integ i(vq) from=0n   to=40n
    meas tran qs1 integ i(vq) from=40n  to=80n
    meas tran qs2 integ i(vq) from=80n  to=120n
    meas tran qs3 integ i(vq) from=120n to=160n
    meas tran qs4 integ i(vq) from=160n to=200n
    meas tran qs5 integ i(vq) from=200n to=240n
    meas tran qs6 integ i(vq) from=240n to=280n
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
