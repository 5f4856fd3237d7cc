sense bench: offset after the start-up trim on the loop filter, kickback, trim range
* ==============================================================================
* sense.sp    sense offset after trim on the loop filter, and kickback
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/sense.spice
.include ../spice/filter.spice

.param vdd   = 1.8
.param cm    = 0.85
.param ipump = 0
.param t4 = 1 t3 = 0 t2 = 0 t1 = 0 t0 = 0
.option method=trap

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* The reference falls at 12 ns and then every 20 ns, and refb clocks the
* comparator as in the top.

vdd    vdd   0 {vdd}
vdds   vdds  0 {vdd}
vhalf  half  0 {vdd/2}
vref   refin 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
xbufr  refin 0 0 vdd vdd ref  sky130_fd_sc_hd__clkbuf_4
xinvr  ref   0 0 vdd vdd refb sky130_fd_sc_hd__clkinv_2
cwref  ref   0 20f
cwrefb refb  0 20f

* ------------------------------------------------------------------------------
* Loop filter with its preset open
* ------------------------------------------------------------------------------
* With the preset open and the pump off, vctrl and vc1 float on C2 and C1 at
* vpre. The current source stands in for a pump residual. It leaves ipump*R
* across the resistor and does not load either node. Zero-volt sources at the
* pins carry the kickback current.

* The preset has just opened, so the filter still sits at vpre. The open
* switches leak enough to pull the operating point to about 0.12 V, so
* 100 MOhm from vpre holds each node. With C2 that is 0.35 ms, far longer
* than a trial.

vvpre  vpre  0 {cm}
vpset  pset  0 0
xbufp  pset  0 0 vdd vdd preset sky130_fd_sc_hd__buf_1
xfilt  0 vctrl vc1 vpre preset filter
iresid vc1   vctrl {ipump}
rholdp vpre  vctrl 100meg
rholdn vpre  vc1   100meg
cwctl  vctrl 0 30f
cwvc1  vc1   0 20f
cwpre  vpre  0 20f
vkickp vctrl inp 0
vkickn vc1   inn 0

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
cwt4   trim4 0 20f
cwt3   trim3 0 20f
cwt2   trim2 0 20f
cwt1   trim1 0 20f
cwt0   trim0 0 20f

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------

xdut   vdds 0 refb inp inn trim4 trim3 trim2 trim1 trim0 q sense
xflop  q     0 0 vdd vdd qload sky130_fd_sc_hd__buf_1
cwq    q     0 20f

.control
set num_threads=1

* Every working vector is made before the first analysis, so that it lives
* in the constant plot and survives the later runs.
let cycles    = 5
let votes     = 0
let ones      = 0
let vote      = 0
let cycle     = 0
let tsample   = 0
let qsample   = 0
let vmid      = 0
let code      = 0
let bits      = 0
let b4        = 0
let b3        = 0
let b2        = 0
let b1        = 0
let b0        = 0
let trimcode  = 0
let bitval    = 0
let common    = 0
let rnom      = 9.3e3
let current   = 0
let vtarget   = 0
let vlow      = 0
let vhigh     = 0
let dlow      = 0
let dhigh     = 0
let dnow      = 0
let span      = 0
let steps     = 0
let iter      = 0
let offset    = 0
let entry     = 0
let worst     = 0
let tedge     = 0
let tback     = 0
let kickp     = 0
let kickn     = 0
let supply    = 0
let power_uw  = 0
let commons   = vector(3)
let found     = vector(3)
let trimmed   = vector(3)
let kickinp   = vector(3)
let kickinn   = vector(3)
let netinp    = vector(3)
let netinn    = vector(3)
let tstart    = 0
let tstop     = 0
let peakp     = 0
let peakn     = 0
let ends      = vector(2)
let commons[0] = 0.45
let commons[1] = 0.85
let commons[2] = 1.25

* ------------------------------------------------------------------------------
* Start-up trim and trimmed offset at each common mode
* ------------------------------------------------------------------------------
* Each trial runs five reference cycles from the operating point. The first
* two decisions stand for the sequencer's guard cycles after a code change,
* and q is the majority of the last three, read 9 ns after each decision.
* The sequencer votes over 64 cycles, but without noise the decisions repeat
* once the kickback has settled. The search sets each bit from the MSB down
* and keeps it while the vote stays low, because a higher code lowers the
* threshold. The offset is then the differential at which the vote changes,
* found by bisection over +-1 mV.

let entry = 0
while entry < 3
  let common = commons[entry]
  alterparam cm = $&common
  alterparam ipump = 0
  let trimcode = 0
  let bitval   = 16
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
    tran 50p 102n 0
    let vmid = v(half)[0]
    let ones = 0
    let cycle = 2
    while cycle < cycles
      let tsample = 21e-9+20e-9*cycle
      meas tran qsample find v(q) at=$&tsample
      if qsample > vmid
        let ones = ones+1
      end
      let cycle = cycle+1
    end
    if ones < 2
      let trimcode = code
    end
    let bitval = bitval/2
  end
  let found[entry] = trimcode
  let bits = trimcode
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

  let vlow  = -1e-3
  let vhigh = 1e-3
  let dlow  = -1e-3
  let dhigh = 1e-3
  let iter  = 0
  while iter < 7
    let vtarget = (vlow+vhigh)/2
    let current = vtarget/rnom
    alterparam ipump = $&current
    reset
    tran 50p 102n 0
    let vmid = v(half)[0]
    let dnow = v(inp)[0]-v(inn)[0]
    let ones = 0
    let cycle = 2
    while cycle < cycles
      let tsample = 21e-9+20e-9*cycle
      meas tran qsample find v(q) at=$&tsample
      if qsample > vmid
        let ones = ones+1
      end
      let cycle = cycle+1
    end
    if ones > 1
      let vhigh = vtarget
      let dhigh = dnow
    else
      let vlow = vtarget
      let dlow = dnow
    end
    let iter = iter+1
  end
  let trimmed[entry] = 1e3*(dlow+dhigh)/2

  * kickback of the third decision in the last trial: the largest charge
  * drawn from each pin within 9 ns of the edge, and what is left a cycle on
  meas tran tedge when v(refb)=$&vmid rise=3
  let tstart = tedge-1e-9
  let peakp  = 0
  let peakn  = 0
  foreach delay 0.2e-9 0.4e-9 0.7e-9 1e-9 1.5e-9 2e-9 3e-9 4e-9 6e-9 9e-9
    let tstop = tedge+$delay
    meas tran kickp integ i(vkickp) from=$&tstart to=$&tstop
    meas tran kickn integ i(vkickn) from=$&tstart to=$&tstop
    if abs(kickp) > peakp
      let peakp = abs(kickp)
    end
    if abs(kickn) > peakn
      let peakn = abs(kickn)
    end
  end
  let tstop = tedge+19e-9
  meas tran kickp integ i(vkickp) from=$&tstart to=$&tstop
  meas tran kickn integ i(vkickn) from=$&tstart to=$&tstop
  meas tran supply avg i(vdds) from=22e-9 to=102e-9
  let kickinp[entry] = 1e15*peakp
  let kickinn[entry] = 1e15*peakn
  let netinp[entry]  = 1e15*kickp
  let netinn[entry]  = 1e15*kickn
  if entry eq 1
    let power_uw = -1e6*supply*v(vdd)[0]
  end
  let entry = entry+1
end

* ------------------------------------------------------------------------------
* Trim range at 0.85 V
* ------------------------------------------------------------------------------
* Offsets at codes 0 and 31 by bisection over +-16 mV.

alterparam cm = 0.85
let entry = 0
while entry < 2
  let b4 = entry
  alterparam t4 = $&b4
  alterparam t3 = $&b4
  alterparam t2 = $&b4
  alterparam t1 = $&b4
  alterparam t0 = $&b4
  let vlow  = -16e-3
  let vhigh = 16e-3
  let dlow  = -16e-3
  let dhigh = 16e-3
  let iter  = 0
  while iter < 7
    let vtarget = (vlow+vhigh)/2
    let current = vtarget/rnom
    alterparam ipump = $&current
    reset
    tran 50p 102n 0
    let vmid = v(half)[0]
    let dnow = v(inp)[0]-v(inn)[0]
    let ones = 0
    let cycle = 2
    while cycle < cycles
      let tsample = 21e-9+20e-9*cycle
      meas tran qsample find v(q) at=$&tsample
      if qsample > vmid
        let ones = ones+1
      end
      let cycle = cycle+1
    end
    if ones > 1
      let vhigh = vtarget
      let dhigh = dnow
    else
      let vlow = vtarget
      let dlow = dnow
    end
    let iter = iter+1
  end
  let ends[entry] = 1e3*(dlow+dhigh)/2
  let entry = entry+1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let worst = vecmax(abs(trimmed))
let trim_step_mv  = (ends[0]-ends[1])/31
let trim_range_mv = ends[0]-ends[1]
let offset_code0_mv  = ends[0]
let offset_code31_mv = ends[1]
let offset_trimmed_cm045_mv = trimmed[0]
let offset_trimmed_cm085_mv = trimmed[1]
let offset_trimmed_cm125_mv = trimmed[2]
let trim_code_cm045 = found[0]
let trim_code_cm085 = found[1]
let trim_code_cm125 = found[2]
let kick_inp_cm045_fc = kickinp[0]
let kick_inp_cm085_fc = kickinp[1]
let kick_inp_cm125_fc = kickinp[2]
let kick_inn_cm045_fc = kickinn[0]
let kick_inn_cm085_fc = kickinn[1]
let kick_inn_cm125_fc = kickinn[2]
let kick_net_inp_fc = vecmax(abs(netinp))
let kick_net_inn_fc = vecmax(abs(netinn))

echo "offset_trimmed_cm045_mv = $&offset_trimmed_cm045_mv"
echo "offset_trimmed_cm085_mv = $&offset_trimmed_cm085_mv"
echo "offset_trimmed_cm125_mv = $&offset_trimmed_cm125_mv"
echo "offset_trimmed_max_mv = $&worst"
echo "trim_code_cm045 = $&trim_code_cm045"
echo "trim_code_cm085 = $&trim_code_cm085"
echo "trim_code_cm125 = $&trim_code_cm125"
echo "kick_inp_cm045_fc = $&kick_inp_cm045_fc"
echo "kick_inp_cm085_fc = $&kick_inp_cm085_fc"
echo "kick_inp_cm125_fc = $&kick_inp_cm125_fc"
echo "kick_inn_cm045_fc = $&kick_inn_cm045_fc"
echo "kick_inn_cm085_fc = $&kick_inn_cm085_fc"
echo "kick_inn_cm125_fc = $&kick_inn_cm125_fc"
echo "kick_net_inp_fc = $&kick_net_inp_fc"
echo "kick_net_inn_fc = $&kick_net_inn_fc"
echo "offset_code0_mv = $&offset_code0_mv"
echo "offset_code31_mv = $&offset_code31_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "power_uw = $&power_uw"
.endc

.end
