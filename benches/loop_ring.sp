ladfrac loop ring: ring state at the lock voltage
* ==============================================================================
* loop_ring.sp    ring state at lock for runs started in lock
* ==============================================================================

* The runner prepends the models, cells and kit cells, and fills in the band,
* the lock voltage and the file name. The supply is at its value from the
* start and an operating point sets every node with en low, so the bias is at
* rest. The ring starts at 1 ns and runs 60 ns, and the node voltages of its
* last step go to an ASCII raw file, from which the runner writes the .ic
* lines of the divider run. The fit deck, run the same way, puts the ring's
* frequencies 1.1% below those of its former cold start under uic at tt.
.option method=trap
.options klu

vsup vdd 0 {vdd}
vgnd vss 0 0
vtune tune 0 @VLOCK@
rtune tune vctrl 1k
cwvctrl vctrl vss 30f

* bias as in the core
@BIAS@
cwnb nb vss 20f
cwncp ncp vss 20f

* ring and buffers as in the top
vensrc ensrc 0 pwl(0 0 1n 0 1.1n {vdd})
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
tran 20p 60n 59.8n 20p
set filetype=ascii
write @RAW@
.endc
.end
