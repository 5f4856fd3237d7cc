ladfrac loop fit: ring gain in the lock band
* ==============================================================================
* loop_fit.sp    ring tuning in the lock band for the settling run
* ==============================================================================

* The runner prepends the models, cells and kit cells, and fills in the band
* and the half-supply level.
.option method=trap
.options klu

* cold start as in the loop decks; the bias settles in the first 200 ns
vsup vdd 0 pwl(0 0 10n {vdd})
vgnd vss 0 0
vtune tune 0 0.90
rtune tune vctrl 1k
cwvctrl vctrl vss 30f

* nb from the real bias, as in the core
xbias vdd vss vss nb pb vpre bias
cwnb nb vss 20f

* the ring starts at 30 ns, as en rises in the loop decks
vensrc ensrc 0 pwl(0 0 30n 0 30.1n {vdd})
xenbuf ensrc vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xvco vdd vss en vctrl @BAND3@ @BAND2@ @BAND1@ @BAND0@ nb outp outn vco
xbufo vdd vss outp outn clk_out outbuf
xbufd vdd vss outp outn clkd outbuf
cwoutp outp vss 20f
cwoutn outn vss 20f
xload clk_out vss vss vdd vdd clk_tree sky130_fd_sc_hd__clkbuf_16
cwload clk_out vss 50f
cwclkd clkd vss 20f


.control
set num_threads=1
foreach vt 0.86 0.90 0.94
  alter vtune dc = $vt
  tran 20p 240n 0 20p uic
  meas tran t0 when v(clkd)=@LEVEL@ rise=1 td=200n
  meas tran t1 when v(clkd)=@LEVEL@ rise=21 td=200n
  let f = 20/(t1 - t0)
  echo "fit_point $vt $&f"
end
.endc
.end
