model filter: loop filter values, preset levels and preset steps
* ==============================================================================
* model_filter.sp    R, C1, C2, vpre and its steps for the loop model
* ==============================================================================

* model.sh puts the corner's models and cells ahead of this deck and fills in
* the instances and the supply.

vsup  vdd  0 @VDD@
vpd   pdset 0 0
xpd   pdset 0 0 vdd vdd pd sky130_fd_sc_hd__clkbuf_4
vvs1  vsel1set 0 pwl(0 0 1 0)
xvs1  vsel1set 0 0 vdd vdd vsel1 sky130_fd_sc_hd__clkbuf_4
vvs0  vsel0set 0 pwl(0 0 1 0)
xvs0  vsel0set 0 0 vdd vdd vsel0 sky130_fd_sc_hd__clkbuf_4
@BIAS@
cwnb  nb   0 20f
cwpb  pb   0 20f
cwvp  vpre 0 20f

* Filter with its preset open, driven at vctrl by a small AC current. For
* the steps, vc1 is held at a lock voltage through 10 MOhm until the preset
* closes.
vpset pset 0 pwl(0 0 1 0)
xbufp pset 0 0 vdd vdd preset sky130_fd_sc_hd__buf_1
@FILTER@
iac   0 vctrl dc 0 ac 1
rdc   vctrl vhold 10g
vhold vhold 0 0.85
cwctl vctrl 0 30f
cwvc1 vc1   0 20f
vlock lock  0 0
rlock vc1   lock 1e12

.control
set num_threads=1
op
let vsearch = v(vpre)
echo "vpre_point search $&vsearch"
alter @vvs0[pwl] = [ 0 @VDD@ 1 @VDD@ ]
op
let vlow = v(vpre)
echo "vpre_point low $&vlow"
alter @vvs0[pwl] = [ 0 0 1 0 ]
alter @vvs1[pwl] = [ 0 @VDD@ 1 @VDD@ ]
op
let vhigh = v(vpre)
echo "vpre_point high $&vhigh"
alter @vvs1[pwl] = [ 0 0 1 0 ]
ac dec 10 1k 10g
meas ac zlow  find vm(vctrl) at=10e3
meas ac zhigh find vm(vctrl) at=10e9
meas ac amid  find vm(vctrl) at=1e6
meas ac bmid  find vm(vc1) at=1e6
let hmid = bmid/amid
let ctotal = 1/(2*pi*10e3*zlow)
let c2 = 1/(2*pi*10e9*zhigh)
let c1 = ctotal - c2
let rc1 = sqrt(1/(hmid*hmid) - 1)/(2*pi*1e6)
let r = rc1/c1
echo "filter_point $&r $&c1 $&c2"

* ------------------------------------------------------------------------------
* Preset steps
* ------------------------------------------------------------------------------

* The preset closes at 0.5 us onto the filter at a lock voltage, and vsel
* then steps every 1 us: search to low, low to high, high to low and low to
* search. Each line gives the step's target, its size, the time after it at
* which vctrl and vc1 last lay 1 mV from their mean over the last 0.2 us of
* its window, and that mean.

alter rlock = 10e6
alter @vpset[pwl] = [ 0 0 0.5e-6 0 0.5001e-6 @VDD@ ]
alter @vvs0[pwl] = [ 0 0 1.5e-6 0 1.5001e-6 @VDD@ 2.5e-6 @VDD@ 2.5001e-6 0 3.5e-6 0 3.5001e-6 @VDD@ 4.5e-6 @VDD@ 4.5001e-6 0 ]
alter @vvs1[pwl] = [ 0 0 2.5e-6 0 2.5001e-6 @VDD@ 3.5e-6 @VDD@ 3.5001e-6 0 ]
foreach vlockv 0.45 1.25
  alter vlock dc = $vlockv
  alter vhold dc = $vlockv
  if $vlockv lt 1
    tran 1n 5.5u 0 1n
    set starts = ( 0.5e-6 1.5e-6 2.5e-6 3.5e-6 4.5e-6 )
    set targets = ( search low high low search )
  else
    tran 1n 1.5u 0 1n
    set starts = ( 0.5e-6 )
    set targets = ( search )
  end
  let from = $vlockv
  set index = 1
  foreach t0 $starts
    let t1 = $t0 + 1e-6
    let ta = t1 - 0.2e-6
    let settle = 0
    let mean = 0
    foreach node vctrl vc1
      let fin = 0
      meas tran fin avg v($node) from=$&ta to=$&t1
      let late = (abs(v($node) - fin) gt 1e-3)*(time gt $t0)*(time lt t1)
      let last = vecmax(late*time)
      let dt = (last - $t0)*(last gt $t0)
      if dt gt settle
        let settle = dt
      end
      let mean = fin
    end
    let size = mean - from
    echo "preset_step $targets[$index] $&size $&settle $&mean"
    let from = mean
    let next = $index + 1
    set index = $&next
  end
end
.endc
.end
