dac bench: code sweep, trim range and gated charge
* ==============================================================================
* dac.sp    code sweep, trim range and gated charge
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/bias.spice
.include ../spice/pump.spice
.include ../spice/pfd.spice
.include ../spice/dacgate.spice
.include ../spice/dac.spice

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
vmm    mmflag 0 {MC_MM_SWITCH}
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

* The code word is a number split into bits here. A group index above zero
* adds code 2^(index - 1), so one sweep visits each group alone.
vcode  cnum 0 34
vgroup gnum 0 0
vtrim  tnum 0 32
bcode  cval 0 v = v(cnum) + (v(gnum) > 0.5 ? pow(2, floor(v(gnum) + 0.25) - 1) : 0)
bc6    c6_s 0 v = {vdd}*(floor((v(cval)+0.25)/64) - 2*floor((v(cval)+0.25)/128))
bc5    c5_s 0 v = {vdd}*(floor((v(cval)+0.25)/32) - 2*floor((v(cval)+0.25)/64))
bc4    c4_s 0 v = {vdd}*(floor((v(cval)+0.25)/16) - 2*floor((v(cval)+0.25)/32))
bc3    c3_s 0 v = {vdd}*(floor((v(cval)+0.25)/8)  - 2*floor((v(cval)+0.25)/16))
bc2    c2_s 0 v = {vdd}*(floor((v(cval)+0.25)/4)  - 2*floor((v(cval)+0.25)/8))
bc1    c1_s 0 v = {vdd}*(floor((v(cval)+0.25)/2)  - 2*floor((v(cval)+0.25)/4))
bc0    c0_s 0 v = {vdd}*(floor(v(cval)+0.25)      - 2*floor((v(cval)+0.25)/2))
xbc6   c6_s 0 0 vdd vdd code6 sky130_fd_sc_hd__clkbuf_4
xbc5   c5_s 0 0 vdd vdd code5 sky130_fd_sc_hd__clkbuf_4
xbc4   c4_s 0 0 vdd vdd code4 sky130_fd_sc_hd__clkbuf_4
xbc3   c3_s 0 0 vdd vdd code3 sky130_fd_sc_hd__clkbuf_4
xbc2   c2_s 0 0 vdd vdd code2 sky130_fd_sc_hd__clkbuf_4
xbc1   c1_s 0 0 vdd vdd code1 sky130_fd_sc_hd__clkbuf_4
xbc0   c0_s 0 0 vdd vdd code0 sky130_fd_sc_hd__clkbuf_4
cw_c6  code6 0 20f
cw_c5  code5 0 20f
cw_c4  code4 0 20f
cw_c3  code3 0 20f
cw_c2  code2 0 20f
cw_c1  code1 0 20f
cw_c0  code0 0 20f

btrim  tval 0 v = min(v(tnum), 63)
bt5    t5_s 0 v = {vdd}*(floor((v(tval)+0.25)/32) - 2*floor((v(tval)+0.25)/64))
bt4    t4_s 0 v = {vdd}*(floor((v(tval)+0.25)/16) - 2*floor((v(tval)+0.25)/32))
bt3    t3_s 0 v = {vdd}*(floor((v(tval)+0.25)/8)  - 2*floor((v(tval)+0.25)/16))
bt2    t2_s 0 v = {vdd}*(floor((v(tval)+0.25)/4)  - 2*floor((v(tval)+0.25)/8))
bt1    t1_s 0 v = {vdd}*(floor((v(tval)+0.25)/2)  - 2*floor((v(tval)+0.25)/4))
bt0    t0_s 0 v = {vdd}*(floor(v(tval)+0.25)      - 2*floor((v(tval)+0.25)/2))
xbt5   t5_s 0 0 vdd vdd trim5 sky130_fd_sc_hd__clkbuf_4
xbt4   t4_s 0 0 vdd vdd trim4 sky130_fd_sc_hd__clkbuf_4
xbt3   t3_s 0 0 vdd vdd trim3 sky130_fd_sc_hd__clkbuf_4
xbt2   t2_s 0 0 vdd vdd trim2 sky130_fd_sc_hd__clkbuf_4
xbt1   t1_s 0 0 vdd vdd trim1 sky130_fd_sc_hd__clkbuf_4
xbt0   t0_s 0 0 vdd vdd trim0 sky130_fd_sc_hd__clkbuf_4
cw_t5  trim5 0 20f
cw_t4  trim4 0 20f
cw_t3  trim3 0 20f
cw_t2  trim2 0 20f
cw_t1  trim1 0 20f
cw_t0  trim0 0 20f

xsdac  vddd 0 vdd vdd code6 code5 code4 code3 code2 code1 code0
+      trim5 trim4 trim3 trim2 trim1 trim0 dacref sout dac
vsout  sout 0 0.85
cw_so  sout 0 30f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1

* Mismatch samples judge the code sweep alone, so they skip the gated runs.
op
let mm = v(mmflag)
set mismatch = $&mm
let dump_offset_mv = (v(xgdac.dump) - v(gout))*1e3
echo "dump_offset_mv = $&dump_offset_mv"
if $mismatch lt 0.5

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
end

* Group currents at mid trim, gate held high. Every unit runs all the time
* and out is held, so a code's current is the sum of its groups' currents;
* codes 64 to 67 take group 6 with the group 5 that it borrows.
alter vcode dc = 0
dc vgroup 0 7 1
let igroup = i(vsout)
let gsum = igroup[1,7] - igroup[0]
let icode = vector(67)
let k = 0
while k lt 67
  let c = k + 1
  let b6 = floor(c/64)
  let b5 = floor(c/32) - 2*floor(c/64)
  let b4 = floor(c/16) - 2*floor(c/32)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b0 = c - 2*floor(c/2)
  let icode[k] = igroup[0] + b0*gsum[0] + b1*gsum[1] + b2*gsum[2] + b3*gsum[3] + b4*gsum[4] + b5*gsum[5] + b6*gsum[6]
  let k = k + 1
end
let codes = vector(67) + 1
let lsb = (icode[66] - icode[0])/66
let fit = icode[0] + (codes - 1)*lsb
let inl = (icode - fit)/lsb
let dnl = (icode[1,66] - icode[0,65])/lsb - 1
let iunit_na = lsb*1e9
let inl_max_lsb = vecmax(abs(inl))
let dnl_max_lsb = vecmax(abs(dnl))
echo "iunit_na = $&iunit_na"
echo "inl_max_lsb = $&inl_max_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
if $mismatch lt 0.5
  let unit_ratio = lsb/($icpv/32)
  echo "unit_ratio = $&unit_ratio"
end
alter vcode dc = 34

* trim 0, 32 and 63 (64 stops at 63) at code 34; each gated charge scales
* with the static current
if $mismatch lt 0.5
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
end
.endc

.end
