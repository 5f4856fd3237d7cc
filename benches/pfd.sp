pfd bench: reset pulse, pulse widths and gain near zero phase
* ==============================================================================
* pfd.sp    pfd pulse widths against the phase offset
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pfd.spice
.include ../spice/bias.spice
.include ../spice/pump.spice

.param vdd  = 1.8
.param skew = 0
.option method=trap

* ------------------------------------------------------------------------------
* Supplies and clocks
* ------------------------------------------------------------------------------
* A positive skew delays div, so ref leads.

vdd   vdd   0 {vdd}
vhalf half  0 {vdd/2}
vref  srcr  0 pulse(0 {vdd} 5n      100p 100p 9.9n 20n)
vdiv  srcd  0 pulse(0 {vdd} {5n+skew} 100p 100p 9.9n 20n)
xbufr srcr  0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
xbufd srcd  0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_4
cref  ref   0 50f
cdiv  div   0 20f

* ------------------------------------------------------------------------------
* Detector and its load
* ------------------------------------------------------------------------------
* The pump at code 16, biased by the bias block, loads every output through
* 20 fF of wire. Its output is held at mid range.

xdut  vdd 0 ref div up upb dn dnb pfd
cup   up    0 20f
cupb  upb   0 20f
cdn   dn    0 20f
cdnb  dnb   0 20f

vpd   pd    0 0
xbias vdd 0 pd 0 0 nb pb vpre ncp bias
cnb   nb    0 20f
cncp  ncp   0 20f
xpump vdd 0 vdd up upb dn dnb vdd 0 0 0 0 ncp pout dacref pump
vpout pout  0 0.85
cpout pout  0 30f

.control
set num_threads=1

* pin offset with equal source edges, removed from every later run
let pin = 0
let width_up = vector(7)
let width_dn = vector(7)
let offset   = vector(7)
let rdelay   = 0
let skewup   = 0
let skewdn   = 0
let index    = 0

foreach lead 0 0 100e-12 -100e-12 1e-9 -1e-9 10e-12 -10e-12
  let target = $lead
  let drive  = target-pin
  alterparam skew = $&drive
  reset
  tran 4p 28n 0
  let vmid = v(half)[0]
  meas tran tref  when v(ref)=$&vmid rise=1 td=20n
  meas tran tdiv  when v(div)=$&vmid rise=1 td=20n
  meas tran uprise when v(up)=$&vmid rise=1 td=19n
  meas tran upfall when v(up)=$&vmid fall=1 td=$&uprise
  meas tran dnrise when v(dn)=$&vmid rise=1 td=19n
  meas tran dnfall when v(dn)=$&vmid fall=1 td=$&dnrise
  if index = 0
    let pin = tdiv-tref
  else
    let width_up[index-1] = 1e12*(upfall-uprise)
    let width_dn[index-1] = 1e12*(dnfall-dnrise)
    let offset[index-1]   = 1e12*(tdiv-tref)
  end

  * reset path from the later flop output, and the crossing of up and upb
  if index = 1
    meas tran upbfall when v(upb)=$&vmid fall=1 td=19n
    meas tran dnbfall when v(dnb)=$&vmid fall=1 td=19n
    let skewup = 1e12*(upbfall-uprise)
    let skewdn = 1e12*(dnbfall-dnrise)
    meas tran qlate when v(xdut.qup)=$&vmid rise=1 td=19n
    meas tran rstfall when v(xdut.rstb)=$&vmid fall=1 td=19n
    let rdelay = 1e12*(rstfall-qlate)
  end
  let index = index+1
end

let reset_ps       = 0.5*(width_up[0]+width_dn[0])
let reset_delay_ps = rdelay
let mismatch_ps    = width_up[0]-width_dn[0]
let up_width_p100_ps  = width_up[1]
let dn_width_p100_ps  = width_dn[1]
let up_width_m100_ps  = width_up[2]
let dn_width_m100_ps  = width_dn[2]
let up_width_p1000_ps = width_up[3]
let dn_width_p1000_ps = width_dn[3]
let up_width_m1000_ps = width_up[4]
let dn_width_m1000_ps = width_dn[4]
let gain_p10ps_pct = 100*(width_up[5]-width_dn[5]-mismatch_ps)/offset[5]
let gain_m10ps_pct = 100*(width_up[6]-width_dn[6]-mismatch_ps)/offset[6]
let gain_10ps_pct  = gain_p10ps_pct
if abs(gain_m10ps_pct-100) > abs(gain_p10ps_pct-100)
  let gain_10ps_pct = gain_m10ps_pct
end

echo "reset_ps = $&reset_ps"
echo "reset_delay_ps = $&reset_delay_ps"
echo "mismatch_ps = $&mismatch_ps"
echo "skew_up_ps = $&skewup"
echo "skew_dn_ps = $&skewdn"
echo "up_width_p100_ps = $&up_width_p100_ps"
echo "dn_width_p100_ps = $&dn_width_p100_ps"
echo "up_width_m100_ps = $&up_width_m100_ps"
echo "dn_width_m100_ps = $&dn_width_m100_ps"
echo "up_width_p1000_ps = $&up_width_p1000_ps"
echo "dn_width_p1000_ps = $&dn_width_p1000_ps"
echo "up_width_m1000_ps = $&up_width_m1000_ps"
echo "dn_width_m1000_ps = $&dn_width_m1000_ps"
echo "gain_10ps_pct = $&gain_10ps_pct"
echo "gain_p10ps_pct = $&gain_p10ps_pct"
echo "gain_m10ps_pct = $&gain_m10ps_pct"
.endc

.end
