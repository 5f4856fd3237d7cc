* ==============================================================================
* dac_b.spice    behavioural cancellation DAC
* ==============================================================================

.subckt dac_b vdd vss en gate code6 code5 code4 code3 code2 code1 code0
+ trim5 trim4 trim3 trim2 trim1 trim0 dacref out
bcode code vss v = u(v(code6)-0.9)*64 + u(v(code5)-0.9)*32 + u(v(code4)-0.9)*16
+ + u(v(code3)-0.9)*8 + u(v(code2)-0.9)*4 + u(v(code1)-0.9)*2 + u(v(code0)-0.9)
btrim trim vss v = u(v(trim5)-0.9)*32 + u(v(trim4)-0.9)*16 + u(v(trim3)-0.9)*8
+ + u(v(trim2)-0.9)*4 + u(v(trim1)-0.9)*2 + u(v(trim0)-0.9)

* unit Icp/32 times the trim gain 0.75 to 1.25
bout vss out i = v(code)*v(dacref)*1e-4/32*(0.75 + 0.5*v(trim)/63)
+ *min(max(v(gate)/v(vdd), 0), 1)*u(v(en)-0.9)
.ends dac_b
