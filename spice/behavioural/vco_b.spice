* ==============================================================================
* vco_b.spice    behavioural ring oscillator for loop settling runs
* ==============================================================================

* A linear tuning law about vmid, fitted to one band of the vco bench: the
* band bits are not read, so fcentre and kvf must be those of the band in use.
* Band 13 at tt: 674.3 MHz at 0.85 V and 366 MHz/V (Kvco/f 0.543 per volt).
.subckt vco_b vdd vss en vctrl band3 band2 band1 band0 nb outp outn
+ fcentre=674.3e6 kvf=0.543 vmid=0.85 vswing=1.8

* phase in cycles, integrated on a 1 F node
bfreq vss ph i = fcentre*(1 + kvf*(v(vctrl)-vmid))*u(v(en)-0.9)
cph ph vss 1

* square-ish outputs
bp outp vss v = vswing*(0.5 + 0.5*sin(6.283185307*v(ph)))
bn outn vss v = vswing*(0.5 - 0.5*sin(6.283185307*v(ph)))
.ends vco_b
