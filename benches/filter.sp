filter bench: R, C1 and C2 by AC, preset time and switch leakage
* ==============================================================================
* filter.sp    loop filter values, preset and leakage
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/filter.spice

.param vdd   = 1.8
.param vset  = 0.85
.param rs    = 1m
.option method=trap

* ------------------------------------------------------------------------------
* Supplies and preset control
* ------------------------------------------------------------------------------
* The ideal vpre source stands in for the bias output, and its charge is
* printed for that block.

vdd    vdd    0 {vdd}
vpre   vpre   0 0.85
vpg    pgsrc  0 pwl(0 0 1n 0 1.1n {vdd})
xbufp  pgsrc  0 0 vdd vdd preset sky130_fd_sc_hd__clkbuf_4
cpre   preset 0 20f

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------
* vctrl is driven by the test source through a 1 mOhm sense resistor for the AC
* fit, and left to the filter for the preset run.

vtest  drive  0 dc {vset} ac 1
rsense drive  vctrl {rs}
.ic v(vctrl)=0.4 v(vc1)=0.4
xdut   0 vctrl vc1 vpre preset filter
cwire  vctrl  0 30f

.control
set num_threads=1
let r_kohm  = 0
let c1_pf   = 0
let c2_pf   = 0
let leak    = vector(2)
let leak_na = 0

* ------------------------------------------------------------------------------
* R, C1 and C2 from the admittance at vctrl
* ------------------------------------------------------------------------------
* With vctrl at 1 V, vctrl/vc1 = 1 + jwRC1 and the source current is
* jwC2 + jwC1 vc1. The 30 fF wire load is removed from C2.

ac lin 1 300k 300k
let w     = 2*pi*300e3
let ratio = 1/v(vc1)
let tau   = imag(ratio)/w
let isrc  = -i(vtest)
let c1    = real(isrc)*(1+w*w*tau*tau)/(w*w*tau)
let y1    = j(w)*c1*v(vc1)
let c2    = (imag(isrc)-imag(y1))/w-30e-15
let r     = tau/c1
let r_kohm = real(r)/1e3
let c1_pf  = real(c1)*1e12
let c2_pf  = real(c2)*1e12

* ------------------------------------------------------------------------------
* Off leakage at 125 C, vctrl at both ends of the loop range
* ------------------------------------------------------------------------------
* A one-point temperature sweep gives 125 C at every corner.

alterparam vset = 0.45
reset
dc temp 125 125 1
let leak[0] = abs(i(vtest))
alterparam vset = 1.25
reset
dc temp 125 125 1
let leak[1] = abs(i(vtest))
let leak_na = 1e9*vecmax(leak)

* ------------------------------------------------------------------------------
* Preset from 0.4 V to within 1 mV of vpre
* ------------------------------------------------------------------------------
* The test source is released by a large sense resistor, and both ends start
* at 0.4 V from the initial condition.

alterparam rs = 1e12
reset
tran 0.1n 400n 0
let vmid  = v(pgsrc)[length(v(pgsrc))-1]/2
let errc  = abs(v(vctrl)-0.85)
let err1  = abs(v(vc1)-0.85)
meas tran ton   when v(preset)=$&vmid rise=1
meas tran tctrl when errc=1e-3 cross=last
meas tran tvc1  when err1=1e-3 cross=last
meas tran qpre  integ i(vpre) from=0 to=400n
let preset_ns     = 1e9*(tctrl-ton)
let preset_vc1_ns = 1e9*(tvc1-ton)
let vpre_charge_pc = 1e12*abs(qpre)

echo "r_kohm = $&r_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "preset_ns = $&preset_ns"
echo "preset_vc1_ns = $&preset_vc1_ns"
echo "vpre_charge_pc = $&vpre_charge_pc"
echo "leak_125c_na = $&leak_na"
.endc

.end
