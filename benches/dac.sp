dac bench: code sweep, trim range and gated charge
* ==============================================================================
* dac.sp    code sweep, trim range and gated charge
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/bias.spice
.include ../spice/pump.spice
.include ../spice/dac.spice

.param vdd=1.8
.option method=trap noopiter
* noopiter: the direct Newton start never converged here and doubled the sweep time

* ------------------------------------------------------------------------------
* Supplies, bias and pump at code 16
* ------------------------------------------------------------------------------

vsup   vdd  0 {vdd}
vdac   vddd 0 {vdd}
vhalf  half 0 {vdd/2}
vpd    pd   0 0
xbias  vdd 0 pd nb pb vpre bias
cw_nb  nb   0 20f

vpdn   pdn  0 0
vpdnb  pdnb 0 {vdd}
xpump  vdd 0 vdd 0 vdd pdn pdnb vdd 0 0 0 0 nb pout dacref pump
vpout  pout 0 0.85
cw_ref dacref 0 20f

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------

ven    en_s 0 {vdd}
xben   en_s 0 0 vdd vdd en sky130_fd_sc_hd__clkbuf_4

* one VCO period at 700 MHz every reference period
vgate  gate_s 0 pulse(0 {vdd} 40.95n 100p 100p 1.33n 20n)
xbgate gate_s 0 0 vdd vdd gate sky130_fd_sc_hd__clkbuf_4
cw_gt  gate 0 20f

vc6    c6_s 0 0
vc5    c5_s 0 {vdd}
vc4    c4_s 0 0
vc3    c3_s 0 0
vc2    c2_s 0 0
vc1    c1_s 0 {vdd}
vc0    c0_s 0 0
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

vt5    t5_s 0 {vdd}
vt4    t4_s 0 0
vt3    t3_s 0 0
vt2    t2_s 0 0
vt1    t1_s 0 0
vt0    t0_s 0 0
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
cw_en  en 0 20f

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut   vddd 0 en gate code6 code5 code4 code3 code2 code1 code0
+      trim5 trim4 trim3 trim2 trim1 trim0 dacref out dac

vout   out 0 0.85
cw_out out 0 30f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
let vf = 2*v(half)
set vfull = $&vf

* pump current that the DAC tracks
alter vpdn dc = $vfull
alter vpdnb dc = 0
op
let icp = -i(vpout)
set icpv = $&icp
alter vpdn dc = 0
alter vpdnb dc = $vfull

* static code sweep, gate held high
alter vgate dc = $vfull
set ilist = ( )
let c = 1
while c le 67
  let b6 = floor(c/64)
  let b5 = floor(c/32) - 2*floor(c/64)
  let b4 = floor(c/16) - 2*floor(c/32)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b0 = c - 2*floor(c/2)
  let v6 = b6*$vfull
  let v5 = b5*$vfull
  let v4 = b4*$vfull
  let v3 = b3*$vfull
  let v2 = b2*$vfull
  let v1 = b1*$vfull
  let v0 = b0*$vfull
  set cv = $&c
  alter vc6 dc = $&v6
  alter vc5 dc = $&v5
  alter vc4 dc = $&v4
  alter vc3 dc = $&v3
  alter vc2 dc = $&v2
  alter vc1 dc = $&v1
  alter vc0 dc = $&v0
  op
  let iout = i(vout)
  set ilist = ( $ilist $&iout )
  let c = $cv + 1
end

let icode = vector(67)
let k = 0
foreach val $ilist
  let icode[k] = $val
  let k = k + 1
end
let codes = vector(67) + 1
let lsb = (icode[66] - icode[0])/66
let fit = icode[0] + (codes - 1)*lsb
let inl = (icode - fit)/lsb
let dnl = (icode[1,66] - icode[0,65])/lsb - 1
set lsbv = $&lsb
let iunit_na = lsb*1e9
let inl_max_lsb = vecmax(abs(inl))
let dnl_max_lsb = vecmax(abs(dnl))
echo "iunit_na = $&iunit_na"
echo "inl_max_lsb = $&inl_max_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"

* gain at code 34 over the trim range
alter vc6 dc = 0
alter vc5 dc = $vfull
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = $vfull
alter vc0 dc = 0
foreach trim 0 32 63
  let t = $trim
  let v5 = (floor(t/32) - 2*floor(t/64))*$vfull
  let v4 = (floor(t/16) - 2*floor(t/32))*$vfull
  let v3 = (floor(t/8) - 2*floor(t/16))*$vfull
  let v2 = (floor(t/4) - 2*floor(t/8))*$vfull
  let v1 = (floor(t/2) - 2*floor(t/4))*$vfull
  let v0 = (t - 2*floor(t/2))*$vfull
  alter vt5 dc = $&v5
  alter vt4 dc = $&v4
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  op
  let gain = i(vout)/(34*$icpv/32)
  echo "gain_trim$trim = $&gain"
  if $trim eq 32
    let isup = -i(vdac)*1e6
    echo "supply_ua = $&isup"
  end
end

* charge of one 1.43 ns gate at code 34, trim 32
alter vt5 dc = $vfull
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vgate dc = 0
tran 5p 62n
meas tran qidle_c integ i(vout) from=20n to=36n
meas tran qgate_c integ i(vout) from=40n to=56n
let q34 = qgate_c - qidle_c
let qideal = 34*$lsbv*1.43e-9
let q34_pct = (q34/qideal - 1)*100
let q34_fc = q34*1e15
echo "q34_fc = $&q34_fc"
echo "q34_pct = $&q34_pct"
.endc

.end
