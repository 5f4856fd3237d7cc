ladfrac loop divider: divider and dacgate started on the running ring
* ==============================================================================
* loop_divider.sp    divider state and delay for runs started in lock
* ==============================================================================

* The runner prepends the models, cells and kit cells, and fills in the band,
* the lock voltage and the file names. The ring starts from the ring run's
* state and an operating point sets the rest, the divider at modulus 13 and
* the dacgate at code 34 among it. Over 40 ns the clock and the divider give
* the ring's frequency and the divider's delay, and the node voltages at
* 40 ns go to an ASCII raw file, from which the runner writes the .ic lines of
* the runs started in lock. The step cap is that of the whole-loop decks, so
* that the ring runs at the same frequency in both.
.option method=trap
.options klu
.include @RINGSTATE@

vsup vdd 0 {vdd}
vgnd vss 0 0
vtune tune 0 @VLOCK@
rtune tune vctrl 1k
cwvctrl vctrl vss 30f

* bias as in the core
xbias vdd vss vss nb pb vpre bias
cwnb nb vss 20f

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
+ gate code6 code5 code4 code3 code2 code1 code0 dacgate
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
tran 25p 40n 0 25p
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(clkd) v(div)
set filetype=ascii
write @RAW@ all
.endc
.end
