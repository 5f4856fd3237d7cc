* ==============================================================================
* vco_b.spice    behavioural ring oscillator for loop settling runs
* ==============================================================================

* Band centres are geometric from fbase with ratio fstep; the tuning is linear
* in vctrl about vmid with gain kvf (Kvco/f). Fit these to the vco bench.
.subckt vco_b vdd vss en vctrl band3 band2 band1 band0 nb outp outn
+ fbase=300e6 fstep=1.08 kvf=0.375 vmid=0.85 vswing=1.8

* band code
bcode code vss v = u(v(band3)-0.9)*8 + u(v(band2)-0.9)*4 + u(v(band1)-0.9)*2 + u(v(band0)-0.9)

* phase in cycles, integrated on a 1 F node
bfreq vss ph i = fbase*pwr(fstep, v(code))*(1 + kvf*(v(vctrl)-vmid))*u(v(en)-0.9)
cph ph vss 1

* square-ish outputs
bp outp vss v = vswing*(0.5 + 0.5*tanh(4*sin(6.283185307*v(ph))))
bn outn vss v = vswing*(0.5 - 0.5*tanh(4*sin(6.283185307*v(ph))))
.ends vco_b
