vco bench: tuning curves of the sixteen bands, coverage and supply
* ==============================================================================
* vco.sp    ring tuning curves, band spacing and coverage
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vco.spice
.include ../spice/bias.spice
.include ../spice/outbuf.spice

.param vdd = 1.8
.option method=trap

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The ring has its own source, so vdut carries the VCO current alone.

vdut  vdd   0 {vdd}
vaux  vdda  0 {vdd}
vhalf half  0 {vdd/2}

* ------------------------------------------------------------------------------
* Bias and control voltage
* ------------------------------------------------------------------------------

xbias vdda  0 pd nb pb vpre bias
cwnb  nb    0 20f

vctl  vset  0 0.85
xrctl vset  vctrl 0 sky130_fd_pr__res_high_po w=0.69 l=1.0 mult=1 m=1    $ 1 kOhm
cwctl vctrl 0 30f

* ------------------------------------------------------------------------------
* Static controls through kit buffers
* ------------------------------------------------------------------------------
* en rises at 0.2 ns and releases the ring from its stopped state.

ven   enset 0 pwl(0 0 0.2n 0 0.3n {vdd})
vpd   pdset 0 0
vb3   b3set 0 0
vb2   b2set 0 0
vb1   b1set 0 0
vb0   b0set 0 0
xen   enset 0 0 vdda vdda en    sky130_fd_sc_hd__clkbuf_4
xpd   pdset 0 0 vdda vdda pd    sky130_fd_sc_hd__clkbuf_4
xb3   b3set 0 0 vdda vdda band3 sky130_fd_sc_hd__clkbuf_4
xb2   b2set 0 0 vdda vdda band2 sky130_fd_sc_hd__clkbuf_4
xb1   b1set 0 0 vdda vdda band1 sky130_fd_sc_hd__clkbuf_4
xb0   b0set 0 0 vdda vdda band0 sky130_fd_sc_hd__clkbuf_4

* ------------------------------------------------------------------------------
* Ring and its loads
* ------------------------------------------------------------------------------
* Two output buffers as in the core, each with 10 fF of route on both outputs.

xdut  vdd 0 en vctrl band3 band2 band1 band0 nb outp outn vco
cwp   outp  0 20f
cwn   outn  0 20f

xbufo vdda 0 outp outn clko outbuf
xload clko 0 0 vdda vdda clkl sky130_fd_sc_hd__clkbuf_16
cwo   clko  0 50f
xbufd vdda 0 outp outn clkd outbuf
cwd   clkd  0 20f

.control
set num_threads=1
save outp outn half vdut#branch

op
setplot const
let vhigh = 2*op1.half
let fa    = vector(16)
let fl    = vector(16)
let fc    = vector(16)
let fh    = vector(16)
let fb    = vector(16)
let fnow  = 0
let inow  = 0

* ------------------------------------------------------------------------------
* Tuning curve of each band
* ------------------------------------------------------------------------------
* Frequency is the mean of five periods of outp - outn after 3 ns. Run length
* and step follow the period seen at 0.85 V, which is run first.

let band = 0
while band < 16
  let rest = band
  let bit3 = floor(rest/8)
  let rest = rest - 8*bit3
  let bit2 = floor(rest/4)
  let rest = rest - 4*bit2
  let bit1 = floor(rest/2)
  let bit0 = rest - 2*bit1
  let v3 = bit3*vhigh
  let v2 = bit2*vhigh
  let v1 = bit1*vhigh
  let v0 = bit0*vhigh
  alter vb3 dc = $&v3
  alter vb2 dc = $&v2
  alter vb1 dc = $&v1
  alter vb0 dc = $&v0

  let tguess = 1.6e-9*(1 + 0.1*(15 - band))
  foreach vc 0.85 0.80 0.90 1.25 0.45
    if $vc = 0.85
      let tper = tguess
    else
      let tper = 1.35/(fc[band])
    end
    let tstop = 3.3e-9 + 6.8*tper
    let tmax  = tper/70
    alter vctl dc = $vc
    tran $&tmax $&tstop 0 $&tmax
    let vd = v(outp) - v(outn)
    meas tran ta when vd=0 rise=1 td=3n
    meas tran tb when vd=0 rise=6 td=3n
    let fnow = 5/(tb - ta)
    if $vc = 0.45
      let fa[band] = fnow
    end
    if $vc = 0.80
      let fl[band] = fnow
    end
    if $vc = 0.85
      let fc[band] = fnow
    end
    if $vc = 0.90
      let fh[band] = fnow
    end
    if $vc = 1.25
      let fb[band] = fnow
    end
    destroy all
  end
  let band = band + 1
end

* ------------------------------------------------------------------------------
* Figures of each band
* ------------------------------------------------------------------------------

setplot const
let band = 0
while band < 16
  let code = band
  if band < 10
    set tag = b0$&code
  else
    set tag = b$&code
  end
  let f045 = fa[band]/1e6
  let f085 = fc[band]/1e6
  let f125 = fb[band]/1e6
  let kvco = (fh[band] - fl[band])/0.1/1e6
  echo "f_{$tag}_v045_mhz = $&f045"
  echo "f_{$tag}_v085_mhz = $&f085"
  echo "f_{$tag}_v125_mhz = $&f125"
  echo "kvco_{$tag}_mhz_per_v = $&kvco"
  let band = band + 1
end

* ------------------------------------------------------------------------------
* Spacing, reach and coverage
* ------------------------------------------------------------------------------
* The spare of a band at f is the smaller of fmax/f - 1 and 1 - fmin/f, and
* every f from 350 to 700 MHz takes the best band.

let steps = fc[1,15]/fc[0,14] - 1
let step_max_pct = 100*vecmax(steps)
let up    = fb/fc - 1
let down  = 1 - fa/fc
let reach = (up + down - abs(up - down))/2
let reach_min_pct = 100*vecmin(reach)
let kvco_rel = (fh - fl)/0.1/fc
let kvco_rel_min = vecmin(kvco_rel)
let kvco_rel_max = vecmax(kvco_rel)

let fgrid = 350e6 + 1e6*vector(351)
let best  = -1 + 0*fgrid
let band  = 0
while band < 16
  let above = fb[band]/fgrid - 1
  let below = 1 - fa[band]/fgrid
  let spare = (above + below - abs(above - below))/2
  let best  = (best + spare + abs(best - spare))/2
  let band  = band + 1
end
let spare_pct = 100*vecmin(best)

echo "step_max_pct = $&step_max_pct"
echo "reach_min_pct = $&reach_min_pct"
echo "spare_pct = $&spare_pct"
echo "kvco over f, least and most over the bands: $&kvco_rel_min $&kvco_rel_max per volt"

* ------------------------------------------------------------------------------
* Lock band, its control voltages and the supply at 700 MHz
* ------------------------------------------------------------------------------
* The band whose 0.85 V frequency is nearest 693 MHz is taken. The control
* voltage for each target comes from a quadratic through the 0.80, 0.85 and
* 0.90 V points, then one secant step on a fresh run.

let dist = abs(fc - 693e6)
let lock = 0
let band = 1
while band < 16
  if dist[band] < dist[lock]
    let lock = band
  end
  let band = band + 1
end
let v3 = floor(lock/8)*vhigh
let v2 = (floor(lock/4) - 2*floor(lock/8))*vhigh
let v1 = (floor(lock/2) - 2*floor(lock/4))*vhigh
let v0 = (lock - 2*floor(lock/2))*vhigh
alter vb3 dc = $&v3
alter vb2 dc = $&v2
alter vb1 dc = $&v1
alter vb0 dc = $&v0

let slope = (fh[lock] - fl[lock])/0.1
let curve = (fh[lock] - 2*fc[lock] + fl[lock])/0.005
let tper  = 1/fc[lock]
let tstop = 3.3e-9 + 10.5*tper
let tmax  = tper/70
foreach target 686.0e6 699.7e6
  let dfreq = $target - fc[lock]
  let dv    = dfreq/slope
  let dv    = dfreq/(slope + 0.5*curve*dv)
  let vnow  = 0.85 + dv
  alter vctl dc = $&vnow
  tran $&tmax $&tstop 0 $&tmax
  let vd = v(outp) - v(outn)
  meas tran ta when vd=0 rise=1 td=3n
  meas tran tb when vd=0 rise=11 td=3n
  let fnow = 10/(tb - ta)
  let vnow = vnow + ($target - fnow)/(slope + curve*dv)
  destroy all
  alter vctl dc = $&vnow
  tran $&tmax $&tstop 0 $&tmax
  let vd = v(outp) - v(outn)
  meas tran ta when vd=0 rise=1 td=3n
  meas tran tb when vd=0 rise=11 td=3n
  meas tran isup avg i(vdut) from=$&ta to=$&tb
  let fnow = 10/(tb - ta)/1e6
  let vmv  = 1000*vnow
  let inow = -1e6*isup
  if $target = 686.0e6
    echo "vctrl_686_mv = $&vmv"
    echo "f_686_mhz = $&fnow"
  else
    echo "vctrl_700_mv = $&vmv"
    echo "f_700_mhz = $&fnow"
    echo "supply_ua = $&inow"
  end
  destroy all
end
echo "lock band for 686.0 and 699.7 MHz: $&lock"
.endc

.end
