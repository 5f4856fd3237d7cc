* ==============================================================================
* outbuf_b.spice    behavioural differential-to-CMOS clock buffer
* ==============================================================================

.subckt outbuf_b vdd vss inp inn out tdelay=60p
bout outd vss v = v(vdd)*(0.5 + 0.5*tanh(30*(v(inp)-v(inn))))
* delay line for the buffer's latency
tline outd vss outl vss z0=50 td={tdelay}
rterm outl vss 50
bdrive out vss v = v(outl)
.ends outbuf_b
