ladfrac loop fit: ring gain in the lock band
* ==============================================================================
* loop_fit.sp    ring tuning in the lock band for the settling run
* ==============================================================================

* The runner prepends the models, cells and kit cells, and fills in the band
* and the half-supply level. The ring settles from its cold start at 0.76 V
* for 220 ns, then runs 30 ns at 0.80 V and 30 ns at 0.84 V for the phase
* model's fit about the lock voltages, which lie near the search level, and 30 ns each at the two preset levels of the logic's gain
* measurement, 0.75 and 0.95 V, for the pump code.
.option method=trap
.options klu

vsup vdd 0 pwl(0 0 10n {vdd})
vgnd vss 0 0
vtune tune 0 pwl(0 0.76 220n 0.76 220.1n 0.80 250n 0.80 250.1n 0.84 280n 0.84 280.1n 0.75 310n 0.75 310.1n 0.95)
rtune tune vctrl 1k
cwvctrl vctrl vss 30f

* bias as in the core
xbias vdd vss vss vss vss nb pb vpre ncp bias
cwnb nb vss 20f
cwncp ncp vss 20f

* ring and buffers as in the top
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
save v(clkd)
tran 20p 340n 0 20p uic
let point = 0
foreach vt 0.76 0.80 0.84
  let start = 190n + point*30n + 8n
  meas tran t0 when v(clkd)=@LEVEL@ rise=1 td=$&start
  meas tran t1 when v(clkd)=@LEVEL@ rise=15 td=$&start
  let f = 14/(t1 - t0)
  echo "fit_point $vt $&f"
  let point = point + 1
end
foreach vt 0.75 0.95
  let start = 190n + point*30n + 8n
  meas tran t0 when v(clkd)=@LEVEL@ rise=1 td=$&start
  meas tran t1 when v(clkd)=@LEVEL@ rise=11 td=$&start
  let f = 10/(t1 - t0)
  echo "gain_point $vt $&f"
  let point = point + 1
end
.endc
.end
