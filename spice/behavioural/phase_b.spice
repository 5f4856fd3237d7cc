* ==============================================================================
* phase_b.spice    ring, divider and dacgate as one phase model
* ==============================================================================

* The ring's phase ph counts VCO periods, and t12..t0 give the VCO period at
* which the next divider edge falls. ldiv rises a delay after that period
* begins, into the kit buffer that drives div. gate opens and closes at the
* dacgate's measured delays from the VCO edges that start and end it, and
* load rises on the fourth VCO edge after the divider edge. No node switches
* at the VCO rate.
.subckt phase_b vdd vss en vctrl ldiv gate load ph
+ t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ fcentre=700e6 kvf=0.52 vmid=0.90 delay=300p edge=30p
+ gateon=590p gateperiods=1 gateoff=490p

* tuning law in GHz
bfreq fg vss v = fcentre*1e-9*(1 + kvf*(v(vctrl) - vmid))

* phase in periods, integrated on 1 nF
bphase vss ph i = v(fg)*u(v(en) - 0.5*v(vdd))
cphase ph vss 1n

* periods to the next divider edge
btarget target vss v = v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4) + 32*v(t5) + 64*v(t6)
+ + 128*v(t7) + 256*v(t8) + 512*v(t9) + 1024*v(t10) + 2048*v(t11) + 4096*v(t12)

* nanoseconds since the target period began
bsince since vss v = (v(ph) - v(target))/v(fg)

* While the target bits ramp at a load, since sweeps back across the gate's
* window, and the gate would pulse for about a picosecond. steady is low
* while any of the five low bits lies between its levels, and holds the gate
* low meanwhile. Every load adds 6 to 16, so it moves at least one of them.
bsteady steady vss v = 0.5*(1 - tanh(1e3*(v(t0)*(1 - v(t0)) + v(t1)*(1 - v(t1)) + v(t2)*(1 - v(t2))
+ + v(t3)*(1 - v(t3)) + v(t4)*(1 - v(t4)) - 0.01)))

* edges
bldiv ldiv vss v = v(vdd)*0.5*(1 + tanh((v(since) - delay*1e9)/(edge*1e9)))
bgate gate vss v = v(vdd)*0.25*v(steady)*(1 + tanh((v(since) - gateon*1e9)/(edge*1e9)))
+ *(1 + tanh((gateperiods/v(fg) + gateoff*1e9 - v(since))/(edge*1e9)))
bload load vss v = v(vdd)*0.5*(1 + tanh((v(since) - 4/v(fg))/(edge*1e9)))
.ends phase_b
