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
* KLU solves the same time points as Sparse at three quarters of the CPU. The
* ring's stopped state needs gmin stepping, so the operating point of each
* run skips the direct Newton attempt that always fails.
.options klu noopiter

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

xbias vdda  0 pd vsel vsel nb pb vpre ncp bias
cwnb  nb    0 20f
cwncp ncp   0 20f

vctl  vset  0 0.85
xrctl vset  vctrl 0 sky130_fd_pr__res_high_po w=0.69 l=1.0 mult=1 m=1    $ 1 kOhm
cwctl vctrl 0 30f

* ------------------------------------------------------------------------------
* Static controls through kit buffers
* ------------------------------------------------------------------------------
* en rises at 0.2 ns and releases the ring from its stopped state.

ven   enset 0 pwl(0 0 0.2n 0 0.3n {vdd})
vpd   pdset 0 0
vvsel vsset 0 0
vb3   b3set 0 0
vb2   b2set 0 0
vb1   b1set 0 0
vb0   b0set 0 0
xen   enset 0 0 vdda vdda en    sky130_fd_sc_hd__clkbuf_4
xpd   pdset 0 0 vdda vdda pd    sky130_fd_sc_hd__clkbuf_4
xvsel vsset 0 0 vdda vdda vsel  sky130_fd_sc_hd__clkbuf_4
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
let fguess = vector(1)
let fnow  = 0

* ------------------------------------------------------------------------------
* Tuning curve of each band
* ------------------------------------------------------------------------------
* Frequency is the mean of the third and fourth periods of outp - outn after
* en rises, which lie within 0.05% of the settled period. Each run is sized
* from the longest period it may have (tslow) and stepped at 40 points a cycle
* of the shortest (tfast). A band takes its guesses from the band below, one
* nominal step faster. Band 0 guesses from a first run at 0.825 V sized for
* every corner, so that the two points that give Kvco/f are stepped alike.

let band = 0
while band < 16
  let v3 = floor(band/8)*vhigh
  let v2 = (floor(band/4) - 2*floor(band/8))*vhigh
  let v1 = (floor(band/2) - 2*floor(band/4))*vhigh
  let v0 = (band - 2*floor(band/2))*vhigh
  alter vb3 dc = $&v3
  alter vb2 dc = $&v2
  alter vb1 dc = $&v1
  alter vb0 dc = $&v0

  if band = 0
    alter vctl dc = 0.825
    tran 55p 30n 0 55p
    let vd = v(outp) - v(outn)
    meas tran ta when vd=0 rise=3
    meas tran tb when vd=0 rise=5
    let fguess[0] = 2/(tb - ta)
    destroy all
  end

  foreach vc 0.825 0.875 1.25 0.45
    if band > 0
      if $vc = 0.825
        let tguess = 1/(1.076*fl[band - 1])
      end
      if $vc = 0.875
        let tguess = 1/(1.076*fh[band - 1])
      end
      if $vc = 1.25
        let tguess = 1/(1.076*fb[band - 1])
      end
      if $vc = 0.45
        let tguess = 1/(1.076*fa[band - 1])
      end
      let tslow = 1.05*tguess
      let tfast = 0.95*tguess
    else
      if $vc = 0.825
        let tslow = 1.05/fguess
        let tfast = 0.95/fguess
      end
      if $vc = 0.875
        let tslow = 1/fguess
        let tfast = 0.88/fguess
      end
      if $vc = 1.25
        let tslow = 1/fguess
        let tfast = 0.6/fguess
      end
      if $vc = 0.45
        let tslow = 2.2/fguess
        let tfast = 1.1/fguess
      end
    end
    let tstop = 0.6e-9 + 5*tslow
    let tmax  = tfast/40
    alter vctl dc = $vc
    tran $&tmax $&tstop 0 $&tmax
    let vd = v(outp) - v(outn)
    meas tran ta when vd=0 rise=3
    meas tran tb when vd=0 rise=5
    let fnow = 2/(tb - ta)
    if $vc = 0.45
      let fa[band] = fnow
    end
    if $vc = 0.825
      let fl[band] = fnow
    end
    if $vc = 0.875
      let fh[band] = fnow
    end
    if $vc = 1.25
      let fb[band] = fnow
    end
    destroy all
  end
  let band = band + 1
end

* The centre at 0.85 V is the mean of the 0.825 and 0.875 V points. Over that
* span the curvature of the tuning moves it by less than 0.02%.

let fc = (fl + fh)/2

* ------------------------------------------------------------------------------
* Figures of each band
* ------------------------------------------------------------------------------
* Reach is taken from the centre to each end, Kvco/f from the 0.825 and
* 0.875 V points, and the step from the band below.

setplot const
let band = 0
while band < 16
  let code = band
  if band < 10
    set tag = b0$&code
  else
    set tag = b$&code
  end
  let centre = fc[band]/1e6
  let low    = fa[band]/1e6
  let high   = fb[band]/1e6
  let rlow   = 100*(1 - fa[band]/fc[band])
  let rhigh  = 100*(fb[band]/fc[band] - 1)
  let kvco   = (fh[band] - fl[band])/0.05/fc[band]
  echo "centre_mhz_$tag = $&centre"
  echo "low_mhz_$tag = $&low"
  echo "high_mhz_$tag = $&high"
  echo "reach_low_pct_$tag = $&rlow"
  echo "reach_high_pct_$tag = $&rhigh"
  echo "kvco_per_v_$tag = $&kvco"
  if band > 0
    let step = 100*(fc[band]/fc[band - 1] - 1)
    echo "step_pct_$tag = $&step"
  end
  let band = band + 1
end

* ------------------------------------------------------------------------------
* Spacing, reach and coverage
* ------------------------------------------------------------------------------
* The spare of a band at f is the smaller of fmax/f - 1 and 1 - fmin/f, and
* every f from 350 to 700 MHz takes the best band.

let steps = fc[1,15]/fc[0,14] - 1
let step_min_pct     = 100*vecmin(steps)
let step_max_pct     = 100*vecmax(steps)
let centre_ratio     = fc[15]/fc[0]
let step_nominal_pct = 100*(centre_ratio^(1/15) - 1)
let up    = fb/fc - 1
let down  = 1 - fa/fc
let reach = (up + down - abs(up - down))/2
let reach_min_pct = 100*vecmin(reach)
let kvco_rel = (fh - fl)/0.05/fc
let kvco_per_v_min = vecmin(kvco_rel)
let kvco_per_v_max = vecmax(kvco_rel)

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

echo "centre_ratio = $&centre_ratio"
echo "step_nominal_pct = $&step_nominal_pct"
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "reach_min_pct = $&reach_min_pct"
echo "kvco_per_v_min = $&kvco_per_v_min"
echo "kvco_per_v_max = $&kvco_per_v_max"
echo "spare_pct = $&spare_pct"

* ------------------------------------------------------------------------------
* Ring current at 700 MHz
* ------------------------------------------------------------------------------
* The band whose centre is nearest 699.7 MHz is taken. Its slope at the centre
* gives the first control voltage, and one secant step a second run.

let dist = abs(fc - 699.7e6)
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

let slope = (fh[lock] - fl[lock])/0.05
let vnow  = 0.85 + (699.7e6 - fc[lock])/slope
let tslow = 1.1/699.7e6
let tstop = 0.6e-9 + 6*tslow
let tmax  = 0.9/699.7e6/45
alter vctl dc = $&vnow
tran $&tmax $&tstop 0 $&tmax
let vd = v(outp) - v(outn)
meas tran ta when vd=0 rise=3
meas tran tb when vd=0 rise=6
let fnow = 3/(tb - ta)
let vnow = vnow + (699.7e6 - fnow)/slope
destroy all

alter vctl dc = $&vnow
tran $&tmax $&tstop 0 $&tmax
let vd = v(outp) - v(outn)
meas tran ta when vd=0 rise=3
meas tran tb when vd=0 rise=6
meas tran isup avg i(vdut) from=$&ta to=$&tb
let fnow = 3/(tb - ta)/1e6
let vmv  = 1000*vnow
let inow = -1e6*isup
echo "band_700 = $&lock"
echo "vctrl_700_mv = $&vmv"
echo "f_700_mhz = $&fnow"
echo "ring_ua_700 = $&inow"
.endc

.end
