ladfrac loop divider: divider and dacgate started on the running ring
* ==============================================================================
* loop_divider.sp    divider state and delay for runs started in lock
* ==============================================================================

* The runner prepends the models, cells and kit cells, and fills in the band,
* the lock voltage and the file names. Every node of the ring run starts at
* its last value, and the divider at modulus 13 and the dacgate at code 34
* start from 0 under uic, since from their operating point, all flip-flops
* low, the divider never starts. The node voltages at 60 ns, after the
* divider's first edges, go to an ASCII raw file, from which the runner
* guides the operating point of the runs started in lock.
.option method=trap
.options klu
.include @RINGSTATE@

vsup vdd 0 {vdd}
vgnd vss 0 0
vtune tune 0 @VLOCK@
rtune tune vctrl 1k
cwvctrl vctrl vss 30f

* bias as in the core
xbias vdd vss vss vss nb pb vpre ncp bias
cwnb nb vss 20f
cwncp ncp vss 20f

* ring and buffers as in the top
vensrc ensrc 0 {vdd}
xenbuf ensrc vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xvco vdd vss en vctrl @BAND3@ @BAND2@ @BAND1@ @BAND0@ nb outp outn vco
xbufo vdd vss outp outn clk_out outbuf
xbufd vdd vss outp outn clkd outbuf
cwoutp outp vss 20f
cwoutn outn vss 20f
xload clk_out vss vss vdd vdd clk_tree sky130_fd_sc_hd__clkbuf_16
cwload clk_out vss 50f
cwclkd clkd vss 20f

* divider at modulus 13 and dacgate at code 34, the words after reset
xmmd vdd vss clkd vss vdd vdd vss vdd div mmd
xgate vdd vss clkd div vss vdd vss vss vss vdd vss
+ gate win code6 code5 code4 code3 code2 code1 code0 dacgate
cwdiv div vss 20f
cwgate gate vss 20f
cwc6 code6 vss 20f
cwc5 code5 vss 20f
cwc4 code4 vss 20f
cwc3 code3 vss 20f
cwc2 code2 vss 20f
cwc1 code1 vss 20f
cwc0 code0 vss 20f

.control
set num_threads=1
tran 25p 60n 59.8n 25p uic
set filetype=ascii
write @RAW@
.endc
.end
