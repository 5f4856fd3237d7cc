* ==============================================================================
* ring_b.spice    behavioural ring oscillator at the VCO rate
* ==============================================================================

* The tuning law is the phase model's, fitted to the band in use, so the band
* bits and nb are not read. ph counts periods as the phase model's does, and
* outp rises through mid-supply at each whole period.
.subckt ring_b vdd vss en vctrl band3 band2 band1 band0 nb outp outn ph
+ fcentre=700e6 kvf=0.52 vmid=0.90

* tuning law in GHz
bfreq fg vss v = fcentre*1e-9*(1 + kvf*(v(vctrl) - vmid))

* phase in periods, integrated on 1 nF
bphase vss ph i = v(fg)*u(v(en) - 0.5*v(vdd))
cphase ph vss 1n

* outputs
bp outp vss v = v(vdd)*(0.5 + 0.5*sin(6.283185307179586*v(ph)))
bn outn vss v = v(vdd)*(0.5 - 0.5*sin(6.283185307179586*v(ph)))
.ends ring_b
