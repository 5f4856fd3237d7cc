* ==============================================================================
* pump_b.spice    behavioural current-steered charge pump
* ==============================================================================

* dacref carries Icp as a voltage (1 V per 100 uA) for dac_b alone.
.subckt pump_b vdd vss en up upb dn dnb icp4 icp3 icp2 icp1 icp0 nb out dacref
bicp icp vss v = 3.125e-6*(u(v(icp4)-0.9)*16 + u(v(icp3)-0.9)*8 + u(v(icp2)-0.9)*4
+ + u(v(icp1)-0.9)*2 + u(v(icp0)-0.9))*u(v(en)-0.9)
bup vss out i = v(icp)*min(max(v(up)/v(vdd), 0), 1)
bdn out vss i = v(icp)*min(max(v(dn)/v(vdd), 0), 1)
bref dacref vss v = v(icp)*1e4
.ends pump_b
