sense bench: decisions at 1 mV, trim step and range, kickback
* ==============================================================================
* sense.sp    StrongARM decision, offset trim and kickback
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/sense.spice

.param vdd   = 1.8
.param cm    = 0.85
.param vdiff = 0
.param t4 = 1 t3 = 0 t2 = 0 t1 = 0 t0 = 0
.option method=trap

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
* Rising clk edges at 10 ns and 30 ns, and the second one is judged.

vdd    vdd   0 {vdd}
vhalf  half  0 {vdd/2}
vclk   ckin  0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xbufc  ckin  0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
cclk   clk   0 20f

* ------------------------------------------------------------------------------
* Inputs through the loop filter impedance
* ------------------------------------------------------------------------------
* Zero-volt sources at the pins carry the kickback current.

vsp    srcp  0 {cm+vdiff/2}
vsn    srcn  0 {cm-vdiff/2}
xrp    srcp  fp  0 sky130_fd_pr__res_high_po w=1.41 l=39.2 mult=1 m=1   $ 9.3 kOhm
xrn    srcn  fn  0 sky130_fd_pr__res_high_po w=1.41 l=39.2 mult=1 m=1
xcp    fp    0   sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 mult=2 m=2    $ 3.5 pF
xcn    fn    0   sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5 mult=2 m=2
cwp    fp    0 30f
cwn    fn    0 30f
vkickp fp    inp 0
vkickn fn    inn 0

* ------------------------------------------------------------------------------
* Trim code through kit buffers
* ------------------------------------------------------------------------------

vt4    c4    0 {t4*vdd}
vt3    c3    0 {t3*vdd}
vt2    c2    0 {t2*vdd}
vt1    c1    0 {t1*vdd}
vt0    c0    0 {t0*vdd}
xbuf4  c4    0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xbuf3  c3    0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xbuf2  c2    0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xbuf1  c1    0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xbuf0  c0    0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------

xdut   vdd 0 clk inp inn trim4 trim3 trim2 trim1 trim0 q sense
xbufq  q     0 0 vdd vdd qload sky130_fd_sc_hd__buf_1
cq     q     0 20f

.control
set num_threads=1

* every working vector is made here, before the first analysis, so that it
* lives in the constant plot and survives later runs
let q_p1mv    = 0
let q_m1mv    = 0
let volts     = 0
let vmid      = 0
let qlast     = 0
let qbit      = 0
let entry     = 0
let iter      = 0
let code      = 0
let bits      = 0
let b4        = 0
let b3        = 0
let b2        = 0
let b1        = 0
let b0        = 0
let common    = 0
let vlow      = 0
let vhigh     = 0
let vprobe    = 0
let trimcode  = 0
let bitval    = 0
let trim_code = 0
let offset_mv = 0
let offset_trimmed_mv = 0
let trim_step_mv = 0
let trim_step_16_mv = 0
let trim_min_mv = 0
let trim_max_mv = 0
let offset_cm045_mv = 0
let offset_cm125_mv = 0
let kick      = vector(2)
let offsets   = vector(9)
let codes     = vector(9)
let commons   = vector(9)
let codes[0] = 16
let codes[1] = 0
let codes[2] = 31
let codes[3] = 15
let codes[4] = 17
let codes[5] = 16
let codes[6] = 16
let commons[0] = 0.85
let commons[1] = 0.85
let commons[2] = 0.85
let commons[3] = 0.85
let commons[4] = 0.85
let commons[5] = 0.45
let commons[6] = 1.25
let commons[7] = 0.85
let commons[8] = 0.85

* ------------------------------------------------------------------------------
* Trim as at cold start
* ------------------------------------------------------------------------------
* With equal inputs, each bit from the MSB down is kept while q stays low,
* because a higher code lowers the threshold.

let trimcode = 0
let bitval   = 16
alterparam vdiff = 0
while bitval >= 1
  let code = trimcode+bitval
  let bits = code
  let b4 = floor(bits/16)
  let bits = bits-16*b4
  let b3 = floor(bits/8)
  let bits = bits-8*b3
  let b2 = floor(bits/4)
  let bits = bits-4*b2
  let b1 = floor(bits/2)
  let b0 = bits-2*b1
  alterparam t4 = $&b4
  alterparam t3 = $&b3
  alterparam t2 = $&b2
  alterparam t1 = $&b1
  alterparam t0 = $&b0
  reset
  tran 20p 45n 0
  let vmid  = v(half)[0]
  let qlast = v(q)[length(v(q))-1]
  if qlast < vmid
    let trimcode = code
  end
  let bitval = bitval/2
end

* ------------------------------------------------------------------------------
* Offset by bisection at each code and common mode
* ------------------------------------------------------------------------------
* The input-referred offset is the difference at which q changes. Nine steps
* over +-40 mV resolve 0.16 mV.

let entry     = 0
let codes[7] = trimcode
let codes[8] = min(trimcode+1, 31)
while entry < 9
  let code = codes[entry]
  let bits = code
  let b4 = floor(bits/16)
  let bits = bits-16*b4
  let b3 = floor(bits/8)
  let bits = bits-8*b3
  let b2 = floor(bits/4)
  let bits = bits-4*b2
  let b1 = floor(bits/2)
  let b0 = bits-2*b1
  alterparam t4 = $&b4
  alterparam t3 = $&b3
  alterparam t2 = $&b2
  alterparam t1 = $&b1
  alterparam t0 = $&b0
  let common = commons[entry]
  alterparam cm = $&common
  let vlow  = -40e-3
  let vhigh = 40e-3
  let iter = 0
  while iter < 9
    let vprobe = (vlow+vhigh)/2
    alterparam vdiff = $&vprobe
    reset
    tran 20p 40n 0
    let vmid  = v(half)[0]
    let qlast = v(q)[length(v(q))-1]
    if qlast > vmid
      let vhigh = vprobe
    else
      let vlow = vprobe
    end
    let iter = iter+1
  end
  let offsets[entry] = 1e3*(vlow+vhigh)/2
  let entry = entry+1
end

let offset_mv       = offsets[0]
let trim_min_mv     = offsets[1]
let trim_max_mv     = offsets[2]
let trim_step_mv    = (offsets[2]-offsets[1])/31
let trim_step_16_mv = (offsets[4]-offsets[3])/2
let offset_cm045_mv = offsets[5]
let offset_cm125_mv = offsets[6]
let trim_code       = trimcode
let offset_trimmed_mv = offsets[7]
if abs(offsets[8]) < abs(offsets[7])
  let trim_code         = codes[8]
  let offset_trimmed_mv = offsets[8]
end

* ------------------------------------------------------------------------------
* Decisions at +1 mV and -1 mV at the better of the two codes, kickback on the
* judged edge
* ------------------------------------------------------------------------------

let code = trim_code
alterparam cm = 0.85
let bits = code
let b4 = floor(bits/16)
let bits = bits-16*b4
let b3 = floor(bits/8)
let bits = bits-8*b3
let b2 = floor(bits/4)
let bits = bits-4*b2
let b1 = floor(bits/2)
let b0 = bits-2*b1
alterparam t4 = $&b4
alterparam t3 = $&b3
alterparam t2 = $&b2
alterparam t1 = $&b1
alterparam t0 = $&b0
foreach sign 1 -1
  let volts = $sign*1e-3
  alterparam vdiff = $&volts
  reset
  tran 20p 45n 0
  let vmid  = v(half)[0]
  let qlast = v(q)[length(v(q))-1]
  let qbit  = qlast gt vmid
  if volts > 0
    let q_p1mv = qbit
    meas tran tedge when v(clk)=$&vmid rise=2
    meas tran tback when v(clk)=$&vmid fall=2
    meas tran qkickp integ i(vkickp) from=$&tedge to=$&tback
    meas tran qkickn integ i(vkickn) from=$&tedge to=$&tback
    let kick[0] = 1e15*abs(qkickp)
    let kick[1] = 1e15*abs(qkickn)
  else
    let q_m1mv = qbit
  end
end

let kickback_fc     = vecmax(kick)
let kick_inp_fc     = kick[0]
let kick_inn_fc     = kick[1]

echo "q_p1mv = $&q_p1mv"
echo "q_m1mv = $&q_m1mv"
echo "offset_mv = $&offset_mv"
echo "trim_code = $&trim_code"
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_step_16_mv = $&trim_step_16_mv"
echo "trim_min_mv = $&trim_min_mv"
echo "trim_max_mv = $&trim_max_mv"
echo "offset_cm045_mv = $&offset_cm045_mv"
echo "offset_cm125_mv = $&offset_cm125_mv"
echo "kickback_fc = $&kickback_fc"
echo "kick_inp_fc = $&kick_inp_fc"
echo "kick_inn_fc = $&kick_inn_fc"
.endc

.end
