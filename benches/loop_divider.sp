ladfrac loop divider: divider, dacgate, detector and sampler on the running ring
* ==============================================================================
* loop_divider.sp    lock state of the VCO-rate blocks for runs in lock
* ==============================================================================

* The runner prepends the models, cells and kit cells, and fills in the band,
* the lock voltage, the half-supply level and the file names. Every node of
* the ring run starts at its last value. The divider at modulus 13, the
* dacgate at code 34, the phase detector and the sampler start from 0 under
* uic, since from their operating point, all flip-flops low, the divider
* never starts. The reference follows the divider through two kit buffers,
* so the detector resets in every cycle.
*
* The run stops 10 clock periods after a divider edge, once the code and
* the word have been loaded and the detector has reset, so that a run
* started from this state sees its first divider edge about 4.3 ns later,
* after the logic's reset. The node voltages of the step before the stop go
* to an ASCII raw file, and the run goes on to the next divider edge.
.option method=trap
.options klu
.include @RINGSTATE@

vsup vdd 0 {vdd}
vgnd vss 0 0
vtune tune 0 @VLOCK@
rtune tune vctrl 1k
cwvctrl vctrl vss 30f

* ------------------------------------------------------------------------------
* Ring, buffers and bias as in the top
* ------------------------------------------------------------------------------

* Under uic the devices' body nodes start away from their bulk, and the kick
* that follows throws the bias off its point for longer than the run. nb is
* held on 1 uF at its value from the ring run, so the ring keeps its speed.
@BIAS@
rnb nbias nb 1k
cnbhold nb vss 1u
cwncp ncp vss 20f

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

* ------------------------------------------------------------------------------
* Divider and dacgate at the words after reset
* ------------------------------------------------------------------------------

xmmd vdd vss clkd vss vdd vdd vss vdd div mmd
xgate vdd vss clkd div vss vdd vss vss vss vdd vss
+ gate win code6 code5 code4 code3 code2 code1 code0 dacgate
cwdiv div vss 20f
cwgate gate vss 20f
cwwin win vss 20f
cwc6 code6 vss 20f
cwc5 code5 vss 20f
cwc4 code4 vss 20f
cwc3 code3 vss 20f
cwc2 code2 vss 20f
cwc1 code1 vss 20f
cwc0 code0 vss 20f

* ------------------------------------------------------------------------------
* Detector and sampler as in the core, sense trim 16
* ------------------------------------------------------------------------------

xreftap div vss vss vdd vdd refsrc sky130_fd_sc_hd__buf_2
xrefbuf refsrc vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4
cwref ref vss 50f
xrefinv ref vss vss vdd vdd refb sky130_fd_sc_hd__clkinv_2
cwrefb refb vss 20f

xpfd vdd vss ref div up upb dn dnb pfd
cwup up vss 20f
cwupb upb vss 20f
cwdn dn vss 20f
cwdnb dnb vss 20f

xsense vdd vss refb vctrl vctrl vdd vss vss vss vss sq sense
cwsq sq vss 20f

.control
set num_threads=1

* stop on the first divider edge after 45 ns: wait for count2, when div is
* low again, then for div to rise
stop when time > 45n when v(xgate.count2) > @LEVEL@
tran 25p 100n 24n 25p uic
delete all
stop when v(div) > @LEVEL@
resume
let edge = time[length(time)-1]

* clock over the 13 periods from 25 ns. Each measurement is bounded and
* checked, since a failed one leaves its vector at the last value.
let clock0 = -1
let clock13 = -1
meas tran clock0 when v(clkd)=@LEVEL@ rise=1 from=25n to=$&edge
meas tran clock13 when v(clkd)=@LEVEL@ rise=14 from=25n to=$&edge
if clock0 < 0 | clock13 <= clock0
  echo "divider_error: no 13 clock periods from 25 ns to the divider edge"
  quit 1
end
let clock_hz = 13 / (clock13 - clock0)
let snapshot = edge + 10 / clock_hz
echo "divider_edge_s $&edge"
echo "divider_clock_hz $&clock_hz"
delete all
stop when time > $&snapshot
resume

* cutout leaves out the last step
let state = time[length(time)-2]
let cut-tstart = time[length(time)-3]
cutout
set filetype=ascii
write @RAW@

* on to the next divider edge and the reference behind it: the time from
* the state to that edge, and the reference buffer's delay
setplot tran1
delete all
stop when time > $&snapshot when v(ref) > @LEVEL@
resume
* The bound lies 1 ps past the last point, because the stop time prints with
* six digits and, rounded down, would cut off the step that holds the edge.
let bound = time[length(time)-1] + 1e-12
let next_div = -1
let next_tap = -1
let next_ref = -1
meas tran next_div when v(div)=@LEVEL@ rise=1 from=$&snapshot to=$&bound
meas tran next_tap when v(refsrc)=@LEVEL@ rise=1 from=$&snapshot to=$&bound
meas tran next_ref when v(ref)=@LEVEL@ rise=1 from=$&snapshot to=$&bound
if next_div < 0 | next_tap < next_div | next_ref < next_tap
  echo "divider_error: no divider, tap and reference edges after the state"
  quit 1
end
let first = next_div - state
let ref_delay = next_ref - next_tap
echo "divider_first_s $&first"
echo "reference_delay_s $&ref_delay"
.endc
.end
