dac bench: code sweep, trim range, gated charge and settling
* ==============================================================================
* dac.sp    code sweep, trim range, gated charge and settling
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/bias.spice
.include ../spice/pump.spice
.include ../spice/pfd.spice
.include ../spice/dacgate.spice
.include ../spice/dac.spice
.include ../spice/filter.spice

.param vdd    = 1.8
.param period = {1/700e6}
.option method=trap noopiter
* noopiter: the direct Newton start never converged here and doubled the sweep time

* ------------------------------------------------------------------------------
* Supplies, bias and pump at code 11
* ------------------------------------------------------------------------------

vsup   vdd  0 {vdd}
vdac   vddd 0 {vdd}
vhalf  half 0 {vdd/2}
vpd    pd   0 0
vsel   vsel 0 0
xbias  vdd 0 pd vsel vsel nb pb vpre ncp bias
cw_nb  nb   0 20f
cw_ncp ncp  0 20f

xpfd   vdd 0 ref div up upb dn dnb pfd
xpump  vdd 0 vdd up upb dn dnb 0 vdd 0 vdd vdd ncp pout dacref pump
vpout  pfilt 0 0.85
rpout  pfilt pout 100
cpout  pout 0 3.5p
cw_up  up     0 20f
cw_upb upb    0 20f
cw_dn  dn     0 20f
cw_dnb dnb    0 20f
cw_ref dacref 0 20f
cw_po  pout   0 30f

* ------------------------------------------------------------------------------
* Clock, divider output and reference through kit cells
* ------------------------------------------------------------------------------

* clk edges rise at 0.5 ns + k periods. The divider's last flop takes d high
* once every reference period (14 clk periods at 700 MHz, 7 at 350 MHz), from
* edge 2. The reference follows the divider edge by the lock lead (34/32
* periods), and by one period more in the third cycle, so the second and third
* pump cycles give Icp as a charge slope.
.param nref = 14
vclk   clk_s 0 pulse(0 {vdd} 0.5n 60p 60p {period/2-60p} {period})
xbclk  clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
cw_clk clk 0 20f
vd     d_s 0 pulse(0 {vdd} {0.5n+1.5*period} 60p 60p {period-60p} {nref*period})
xbd    d_s 0 0 vdd vdd d sky130_fd_sc_hd__buf_1
xdivff clk d 0 0 vdd vdd m0 sky130_fd_sc_hd__dfxtp_1
xbdiv  m0 0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_4
cw_div div 0 20f

.param tref = {0.85n + 34/32*period}
vref   ref_s 0 pwl(0 0
+                  {tref+2*period}          0 {tref+2*period+60p}          {vdd} {tref+5*period}          {vdd} {tref+5*period+60p}          0
+                  {tref+(2+nref)*period}   0 {tref+(2+nref)*period+60p}   {vdd} {tref+(5+nref)*period}   {vdd} {tref+(5+nref)*period+60p}   0
+                  {tref+(3+2*nref)*period} 0 {tref+(3+2*nref)*period+60p} {vdd} {tref+(6+2*nref)*period} {vdd} {tref+(6+2*nref)*period+60p} 0)
xbref  ref_s 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
cw_rf  ref 0 20f

* ------------------------------------------------------------------------------
* Gated DAC: code 34 from dacgate, mid trim
* ------------------------------------------------------------------------------

xgate  vdd 0 clk div 0 vdd 0 0 0 vdd 0
+      gate gwin gcode6 gcode5 gcode4 gcode3 gcode2 gcode1 gcode0 dacgate
cw_gt  gate   0 20f
cw_g6  gcode6 0 20f
cw_g5  gcode5 0 20f
cw_g4  gcode4 0 20f
cw_g3  gcode3 0 20f
cw_g2  gcode2 0 20f
cw_g1  gcode1 0 20f
cw_g0  gcode0 0 20f

xgdac  vddd 0 vdd gate gcode6 gcode5 gcode4 gcode3 gcode2 gcode1 gcode0
+      vdd 0 0 0 0 0 dacref gout dac
* Each output sits on 3.5 pF, the filter's C2, held through 100 ohm. The
* source current is then smooth and its integral the delivered charge.
vgout  gfilt 0 0.85
rgout  gfilt gout 100
cgout  gout 0 3.5p
cw_go  gout 0 30f

* ------------------------------------------------------------------------------
* Static DAC: code and trim sweeps, gate held high
* ------------------------------------------------------------------------------

.include $ROOT/benches/dac_words.inc

xsdac  vddd 0 vdd vdd code6 code5 code4 code3 code2 code1 code0
+      trim5 trim4 trim3 trim2 trim1 trim0 dacref sout dac
vsout  sout 0 0.85
cw_so  sout 0 30f

* ------------------------------------------------------------------------------
* Enable and pump-code steps: a bias, pump and DAC of their own
* ------------------------------------------------------------------------------

* dacref carries this DAC alone, as in the loop. The gate is held high at code
* 34 and mid trim from the sweep's buffers, so out carries the static current
* into the loop filter, held at 0.85 V through 100 ohm. The pump code and en
* come through kit buffers. Code 5 is the lowest in use at any corner (ff in
* every band, tt uses 6 and ss 9), and the slowest, since every mirror node
* there runs at its least current.
xbias2 vdd 0 pd vsel vsel nb2 pb2 vpre2 ncp2 bias
cw_nb2 nb2  0 20f
cw_nc2 ncp2 0 20f

vsc4   sc4_s 0 pwl(0 0 1 0)
vsc3   sc3_s 0 pwl(0 0 1 0)
vsc2   sc2_s 0 pwl(0 0 1 0)
vsc1   sc1_s 0 pwl(0 0 1 0)
vsc0   sc0_s 0 pwl(0 0 1 0)
xbsc4  sc4_s 0 0 vdd vdd sc4 sky130_fd_sc_hd__clkbuf_4
xbsc3  sc3_s 0 0 vdd vdd sc3 sky130_fd_sc_hd__clkbuf_4
xbsc2  sc2_s 0 0 vdd vdd sc2 sky130_fd_sc_hd__clkbuf_4
xbsc1  sc1_s 0 0 vdd vdd sc1 sky130_fd_sc_hd__clkbuf_4
xbsc0  sc0_s 0 0 vdd vdd sc0 sky130_fd_sc_hd__clkbuf_4
cw_sc4 sc4 0 20f
cw_sc3 sc3 0 20f
cw_sc2 sc2 0 20f
cw_sc1 sc1 0 20f
cw_sc0 sc0 0 20f

xpump2 vdd 0 vdd 0 vdd 0 vdd sc4 sc3 sc2 sc1 sc0 ncp2 p2out dacref2 pump
vp2out p2filt 0 0.85
rp2out p2filt p2out 100
cp2out p2out 0 3.5p
cw_re2 dacref2 0 20f

ven2   en2_s 0 pwl(0 {vdd} 1 {vdd})
xben2  en2_s 0 0 vdd vdd en2 sky130_fd_sc_hd__clkbuf_4
cw_en2 en2 0 20f

xedac  vdd 0 en2 vdd code6 code5 code4 code3 code2 code1 code0
+      trim5 trim4 trim3 trim2 trim1 trim0 dacref2 eout dac
* The ammeter reads the DAC's own current. The DAC's dummy out switches ring
* with trap steps well above their time constant, so the current is judged
* through its integral.
veout  eout evctrl 0
rehold ehold evctrl 100
vehold ehold 0 0.85
xefilt 0 evctrl evc1 vpre2 0 filter
cw_eo  evctrl 0 30f
cw_ec1 evc1   0 20f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1

op
let vf = 2*v(half)
set vfull = $&vf
let dump_offset_mv = (v(xgdac.dump) - v(gout))*1e3
echo "dump_offset_mv = $&dump_offset_mv"

* gated charge at 700 MHz (pulse and pump cycle at edge 16, second pump
* cycle at edge 30) and 350 MHz (pulse and pump cycle at edge 9, Icp from
* the 700 MHz run)
foreach mhz 700 350
  if $mhz eq 350
    alterparam period = 2.857143e-09
    alterparam nref = 7
    reset
  end
  let tv = 1/($mhz*1e6)
  if $mhz eq 700
    let tstop = 0.5e-9 + 32*tv + 5e-9
  else
    let tstop = 0.5e-9 + 9*tv + 12e-9
  end
  tran 50p $&tstop
  let tv = 1/($mhz*1e6)
  if $mhz eq 700
    let t8 = 0.5e-9 + 16*tv
  else
    let t8 = 0.5e-9 + 9*tv
  end

  meas tran lead_a trig v(div) val=0.9 rise=2 targ v(ref) val=0.9 rise=2
  meas tran gate_on  when v(gate)=0.9 rise=2
  meas tran gate_off when v(gate)=0.9 fall=2

  * DAC charge of the second pulse, less the idle current
  let q_from = t8 - 0.3e-9
  let q_to   = t8 + tv + 3.5e-9
  let i_from = q_to + 1e-9
  let i_to   = q_to + 5e-9
  meas tran qgate integ i(vgout) from=$&q_from to=$&q_to
  meas tran qidle integ i(vgout) from=$&i_from to=$&i_to

  * pump charge out of pout over each cycle
  let p_to_a = t8 + lead_a + 3.5e-9
  meas tran qpump_a integ i(vpout) from=$&q_from to=$&p_to_a
  if $mhz eq 700
    meas tran lead_b trig v(div) val=0.9 rise=3 targ v(ref) val=0.9 rise=3
    let t14    = t8 + 14*tv
    let p_fr_b = t14 - 0.3e-9
    let p_to_b = t14 + lead_b + 3.5e-9
    meas tran qpump_b integ i(vpout) from=$&p_fr_b to=$&p_to_b
    let icp = (qpump_a - qpump_b)/(lead_b - lead_a)
    set icpv = $&icp
  end

  let icp   = $icpv
  let qdac  = qgate - qidle*(q_to - q_from)/(i_to - i_from)
  let qunit = icp*tv/32
  let qextra = -qpump_a - icp*lead_a
  let ratio = qdac/(34*qunit)
  let extra = qextra/qunit
  let lock  = (qdac - qextra)/(34*qunit)
  let width = (gate_off - gate_on)/tv
  let icp_ua = icp*1e6
  echo "icp_ua_$mhz = $&icp_ua"
  echo "gate_periods_$mhz = $&width"
  echo "charge_ratio_$mhz = $&ratio"
  echo "pump_extra_units_$mhz = $&extra"
  echo "lead_ratio_$mhz = $&lock"
  set ratio_$mhz = $&ratio
end

* ------------------------------------------------------------------------------
* Settling after en and after a pump-code step
* ------------------------------------------------------------------------------

* Three runs on the second DAC from its operating point: en rising at 20 ns
* at the lowest code, and the pump code stepping down to it and up from it.
* Each is judged on its current averaged over 4 ns windows against the
* operating point at the run's end. The clocks of the gated runs stop first,
* with their corners out of the runs, since each corner cuts the time step.
alter @vclk[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vd[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vref[pwl] = [ 0 0 1 0 ]
set low = 5
set worst = 0
foreach run 1 2 3
  let codefrom = $low + ($run eq 2)
  let codeto = $low + ($run eq 3)

  * bits of both codes, then the operating point at the run's end
  let k = 0
  while k lt 5
    let bit = $vfull*(floor(codefrom/2^k) - 2*floor(codefrom/2^(k + 1)))
    set a$&k = "$&bit"
    let bit = $vfull*(floor(codeto/2^k) - 2*floor(codeto/2^(k + 1)))
    set b$&k = "$&bit"
    let k = k + 1
  end
  alter @vsc0[pwl] = [ 0 $b0 1 $b0 ]
  alter @vsc1[pwl] = [ 0 $b1 1 $b1 ]
  alter @vsc2[pwl] = [ 0 $b2 1 $b2 ]
  alter @vsc3[pwl] = [ 0 $b3 1 $b3 ]
  alter @vsc4[pwl] = [ 0 $b4 1 $b4 ]
  alter @ven2[pwl] = [ 0 $vfull 1 $vfull ]
  op
  let ifinal = i(veout)
  set ifinalv = "$&ifinal"

  * step at 20 ns
  alter @vsc0[pwl] = [ 0 $a0 19.95n $a0 20.05n $b0 ]
  alter @vsc1[pwl] = [ 0 $a1 19.95n $a1 20.05n $b1 ]
  alter @vsc2[pwl] = [ 0 $a2 19.95n $a2 20.05n $b2 ]
  alter @vsc3[pwl] = [ 0 $a3 19.95n $a3 20.05n $b3 ]
  alter @vsc4[pwl] = [ 0 $a4 19.95n $a4 20.05n $b4 ]
  * A 20 ps step cap ended the en run on a time step too small at tt.
  if $run eq 1
    alter @ven2[pwl] = [ 0 0 19.95n 0 20.05n $vfull ]
    tran 4n 84n 0 100p
  else
    tran 4n 2520n 0 4n
  end

  * error charge over the initial error: the time constant of the
  * exponential that carries the same charge
  let tend = vecmax(time)
  meas tran qstep integ i(veout) from=20e-9 to=$&tend
  let i0 = i(veout)[0]
  let taus = (qstep - $ifinalv*(tend - 20e-9))/(i0 - $ifinalv)*1e9
  set tausv = "$&taus"

  * The trap integral of the current is its charge, so window averages
  * from it carry none of the step-to-step ringing.
  let q = integ(i(veout))
  linearize q
  let last = length(q) - 1
  let before = last - 1
  set lastv = "$&last"
  set beforev = "$&before"
  let iw = (q[1,$lastv] - q[0,$beforev])/4e-9
  let tw = time[0,$beforev] + 2e-9
  let error = abs(iw/$ifinalv - 1)
  let late = (tw gt 20e-9)*(error gt 0.01)
  let settle = vecmax(late*(tw - 20e-9))*1e9
  let end_error = error[$beforev]*100
  if end_error gt 1
    echo "settling run $run ends $&end_error% from its operating point"
  end
  if $run eq 1
    echo "en_settle_ns = $&settle"
    echo "en_tau_ns = $tausv"
  end
  if $run eq 2
    echo "code_down_settle_ns = $&settle"
    echo "code_down_tau_ns = $tausv"
  end
  if $run eq 3
    echo "code_up_settle_ns = $&settle"
    echo "code_up_tau_ns = $tausv"
  end
  let worst = $worst + (settle - $worst)*(settle gt $worst)
  set worst = "$&worst"
  if end_error gt 1
    set worst = 1e9
  end
end
echo "settle_max_ns = $worst"

* group sweep at mid trim, and the unit against Icp/32
.include $ROOT/benches/dac_sweep.inc
let unit_ratio = lsb/($icpv/32)
echo "unit_ratio = $&unit_ratio"

* trim 0, 32 and 63 (64 stops at 63) at code 34; each gated charge scales
* with the static current
dc vtrim 0 64 32
let gain = i(vsout)/(34*$icpv/32)
let gain_trim0 = gain[0]
let gain_trim32 = gain[1]
let gain_trim63 = gain[2]
echo "gain_trim0 = $&gain_trim0"
echo "gain_trim32 = $&gain_trim32"
echo "gain_trim63 = $&gain_trim63"
let isup = -i(vdac)[1]*1e6/2
echo "supply_ua = $&isup"
let low_700  = $ratio_700*gain_trim0/gain_trim32
let low_350  = $ratio_350*gain_trim0/gain_trim32
let high_700 = $ratio_700*gain_trim63/gain_trim32
let high_350 = $ratio_350*gain_trim63/gain_trim32
let charge_trim0_max = low_700 + (low_350 - low_700)*(low_350 gt low_700)
let charge_trim63_min = high_700 + (high_350 - high_700)*(high_350 lt high_700)
echo "charge_trim0_max = $&charge_trim0_max"
echo "charge_trim63_min = $&charge_trim63_min"
.endc

.end
