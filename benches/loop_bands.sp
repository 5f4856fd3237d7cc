ladfrac loop bands: ring frequency in every band at the search level, 0.85 V
* ==============================================================================
* loop_bands.sp    ring frequency of each band for the band choice
* ==============================================================================

* The runner prepends the models, cells and kit cells, and fills in the band
* waveforms and the half-supply level. The ring settles from its cold start
* in band 15, which it keeps until 225 ns, and then steps down one band every
* 25 ns. Four periods from 5 ns into each step give the band's frequency;
* the run ends 25 ns after the last step, since band 0 at ss takes 19 ns.
.option method=trap
.options klu

vsup vdd 0 pwl(0 0 10n {vdd})
vgnd vss 0 0
vtune tune 0 0.85
rtune tune vctrl 1k
cwvctrl vctrl vss 30f

* bias as in the core
xbias vdd vss vss vss vss nb pb vpre ncp bias
cwnb nb vss 20f
cwncp ncp vss 20f

* band word through kit buffers
vb3 b3src 0 pwl(@PWL3@)
vb2 b2src 0 pwl(@PWL2@)
vb1 b1src 0 pwl(@PWL1@)
vb0 b0src 0 pwl(@PWL0@)
xb3 b3src vss vss vdd vdd band3 sky130_fd_sc_hd__buf_2
xb2 b2src vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xb1 b1src vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xb0 b0src vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2

* ring and buffers as in the top
vensrc ensrc 0 pwl(0 0 30n 0 30.1n {vdd})
xenbuf ensrc vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xvco vdd vss en vctrl band3 band2 band1 band0 nb outp outn vco
xbufo vdd vss outp outn clk_out outbuf
xbufd vdd vss outp outn clkd outbuf
cwoutp outp vss 20f
cwoutn outn vss 20f
xload clk_out vss vss vdd vdd clk_tree sky130_fd_sc_hd__clkbuf_16
cwload clk_out vss 50f
cwclkd clkd vss 20f

.control
set num_threads=1
save v(clkd)
tran 20p 625n 0 20p uic
let band = 15
while band >= 0
  let start = 200n + (15 - band)*25n + 5n
  meas tran t0 when v(clkd)=@LEVEL@ rise=1 td=$&start
  meas tran t1 when v(clkd)=@LEVEL@ rise=5 td=$&start
  let f = 4/(t1 - t0)
  echo "band_point $&band $&f"
  let band = band - 1
end
.endc
.end
