pump bench: currents over compliance, code steps and pulse charge
* ==============================================================================
* pump.sp   currents over compliance and pulse charge
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/bias.spice
.include ../spice/pump.spice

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

ven    en_s   0 {vdd}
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

* 1 ns UP at 20 ns, 1 ns DN at 60 ns (50% points, 100 ps edges)
vup    up_s  0 pulse(0 {vdd} 19.95n 100p 100p 0.9n 200n)
vupb   upb_s 0 pulse({vdd} 0 19.95n 100p 100p 0.9n 200n)
vdn    dn_s  0 pulse(0 {vdd} 59.95n 100p 100p 0.9n 200n)
vdnb   dnb_s 0 pulse({vdd} 0 59.95n 100p 100p 0.9n 200n)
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

* out held by the source through the vctrl wire
vout   out 0 0.85
cw_out out 0 30f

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

* static currents over compliance at code 16
foreach vo 0.45 0.65 0.85 1.05 1.25
  let t = $vo*100
  if $vo lt 1
    set tag = v0$&t
  else
    set tag = v$&t
  end
  alter vout dc = $vo
  alter vup dc = 0
  alter vupb dc = $vfull
  alter vdn dc = 0
  alter vdnb dc = $vfull
  op
  let doff = abs(v(xdut.dump) - v(out))*1000
  let dm = (doff gt $dmax)*doff + (doff le $dmax)*$dmax
  set dmax = $&dm
  alter vup dc = $vfull
  alter vupb dc = 0
  op
  let iup = i(vout)*1e6
  set iupv = $&iup
  echo -n "iup_$tag"
  echo "_ua = $&iup"
  alter vup dc = 0
  alter vupb dc = $vfull
  alter vdn dc = $vfull
  alter vdnb dc = 0
  op
  let idn = -i(vout)*1e6
  echo -n "idn_$tag"
  echo "_ua = $&idn"
  let mis = 200*abs($iupv - idn)/($iupv + idn)
  let mm = (mis gt $mmax)*mis + (mis le $mmax)*$mmax
  set mmax = $&mm
end
echo "mismatch_max_pct = $mmax"
echo "dump_offset_max_mv = $dmax"

* codes 8 and 31 at 0.85 V
alter vout dc = 0.85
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
  alter vup dc = $vfull
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vfull
  op
  let iup = i(vout)*1e6
  set iupv = $&iup
  alter vup dc = 0
  alter vupb dc = $vfull
  alter vdn dc = $vfull
  alter vdnb dc = 0
  op
  let idn = -i(vout)*1e6
  let mis = 200*abs($iupv - idn)/($iupv + idn)
  echo -n "iup_c$code"
  echo "_ua = $iupv"
  echo -n "idn_c$code"
  echo "_ua = $&idn"
  echo -n "mismatch_c$code"
  echo "_pct = $&mis"
end

* 1 ns pulses at code 16 and 0.85 V
alter vc4 dc = $vfull
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter vup dc = 0
alter vupb dc = $vfull
alter vdn dc = 0
alter vdnb dc = $vfull
tran 5p 100n
meas tran qbase_c  integ i(vout) from=5n to=15n
meas tran qup_c    integ i(vout) from=15n to=45n
meas tran qdn_c    integ i(vout) from=55n to=85n
let qup = (qup_c - 3*qbase_c)*1e15
let qdn = -(qdn_c - 3*qbase_c)*1e15
let qup_err = (qup/50 - 1)*100
let qdn_err = (qdn/50 - 1)*100
echo "qup_1ns_fc = $&qup"
echo "qdn_1ns_fc = $&qdn"
echo "qup_err_pct = $&qup_err"
echo "qdn_err_pct = $&qdn_err"
.endc

.end
