* ==============================================================================
* outbuf_b.spice    behavioural differential-to-CMOS clock buffer
* ==============================================================================

* No delay of its own, since the decks fold the buffer's latency into the
* divider's. A gentle slope keeps Newton's iterations few at each edge.
.subckt outbuf_b vdd vss inp inn out
bout out vss v = v(vdd)*(0.5 + 0.5*tanh(3*(v(inp) - v(inn))))
.ends outbuf_b
