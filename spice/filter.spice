* ==============================================================================
* filter.spice    passive loop filter with preset switches
* ==============================================================================

.subckt filter vss vctrl vc1 vpre preset

* ------------------------------------------------------------------------------
* Series resistor
* ------------------------------------------------------------------------------

xr   vctrl vc1    vss  sky130_fd_pr__res_high_po   w=1.41 l=39.2 mult=1  m=1                                    $ 9.3 kOhm, wide for matching with the bias resistor

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------
* C1 and C2 share one 29.5 um square unit of 1.76 pF, so C1/C2 is exactly 12.
* C1 is 24 units, not the 30 of the first plan, because at ss R and C1 both
* sit high (R.C1 +34%) and the zero's slow tail then took the in-band settling
* to 2.1 us; 24 units give 1.76 us there for 1 to 2 degrees of phase margin.
* The bottom plate (c1) goes to vss.

xc1  vc1   vss         sky130_fd_pr__cap_mim_m3_1  w=29.5 l=29.5 mult=24 m=24                                   $ 42.2 pF
xc2  vctrl vss         sky130_fd_pr__cap_mim_m3_1  w=29.5 l=29.5 mult=2  m=2                                    $ 3.52 pF

* ------------------------------------------------------------------------------
* Preset switches
* ------------------------------------------------------------------------------
* Low-threshold devices because the gate sees only about 0.9 V of drive above
* a source at vpre, and 0.75 V at the high gain point at ss and -40 C, where
* they set the preset's settling. They stay off for any loop voltage while
* preset is low.

xsw1 vc1   preset vpre vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8  $ wide for the high gain point at ss and -40 C
xsw2 vctrl preset vpre vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2

.ends filter
