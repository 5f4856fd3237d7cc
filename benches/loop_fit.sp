ladfrac loop fit: band, ring tuning and divider buffer for the loop runs
* ==============================================================================
* loop_fit.sp    band choice, ring tuning and the divider buffer's delay
* ==============================================================================

* The runner prepends the models, cells and kit cells, and fills in the
* fields between at signs. The supply is at its value from the start and an
* operating point sets every node with en low. The ring starts at 1 ns in band
* 15 at the search level, the middle preset level of 0.85 V, and from 10 ns
* steps one band lower every 25 ns until a band runs below word A. Of that
* band and the one above, the one whose frequency lies nearer word A is
* kept, which is the logic's nearest-centre rule, since the frequency falls
* with the band. A fixed band (BAND of 0 or more) is run alone. In the band
* kept the ring then runs 40 ns at each of 0.81, 0.85 and 0.89 V for the
* phase model's fit about the lock voltages, and at 0.75 and 0.95 V, the two
* preset levels of the logic's gain measurement, for the pump code. Each
* point's 32 ns after its 8 ns of settling holds twelve periods down to about
* 390 MHz, since a run of 22 ns missed them at 0.75 V at ff, where the band
* near word A runs at 570 MHz.
.option method=trap
.options klu

vsup vdd 0 {vdd}
vgnd vss 0 0
vtune tune 0 0.85
rtune tune vctrl 1k
cwvctrl vctrl vss 30f

* bias as in the core
@BIAS@
cwnb nb vss 20f
cwncp ncp vss 20f

* band word through kit buffers, set from the control section
vb3 b3src 0 0
vb2 b2src 0 0
vb1 b1src 0 0
vb0 b0src 0 0
xb3 b3src vss vss vdd vdd band3 sky130_fd_sc_hd__buf_2
xb2 b2src vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xb1 b1src vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xb0 b0src vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2

* ring and buffers as in the top
vensrc ensrc 0 pwl(0 0 1n 0 1.1n {vdd})
xenbuf ensrc vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xvco vdd vss en vctrl band3 band2 band1 band0 nb outp outn vco
xbufo vdd vss outp outn clk_out outbuf
xbufd vdd vss outp outn clkd outbuf
cwoutp outp vss 20f
cwoutn outn vss 20f
xload clk_out vss vss vdd vdd clk_tree sky130_fd_sc_hd__clkbuf_16
cwload clk_out vss 50f
cwclkd clkd vss 20f

* ------------------------------------------------------------------------------
* Divider buffer of the settling deck
* ------------------------------------------------------------------------------

* The kit buffer that drives div in the settling deck, from an edge of the
* phase model's shape (tanh, 30 ps) at 5 ns, into the PFD and the wire
* load that div carries in the core
bldiv ldiv vss v = v(vdd)*0.5*(1 + tanh((time - 5e-9)/30e-12))
xddiv ldiv vss vss vdd vdd div sky130_fd_sc_hd__clkbuf_4
xpfd vdd vss vss div up upb dn dnb pfd
cwdiv div vss 20f
cwup up vss 20f
cwupb upb vss 20f
cwdn dn vss 20f
cwdnb dnb vss 20f

.control
set num_threads=1
save v(clkd) v(ldiv) v(div)
let level = @LEVEL@
let supply = @VDD@
let word = @WORDHZ@
let band = @BAND@
let sweep = 1
if band >= 0
  let sweep = 0
else
  let band = 15
end

* Every measurement is bounded to its own step and its result checked, since
* a failed one leaves the vector at its last value.
let chosen = -1
let above = 0
let begin = 10n
while chosen < 0
  let bit = floor(band/8)*supply
  alter vb3 dc = $&bit
  let bit = (floor(band/4) - 2*floor(band/8))*supply
  alter vb2 dc = $&bit
  let bit = (floor(band/2) - 2*floor(band/4))*supply
  alter vb1 dc = $&bit
  let bit = (band - 2*floor(band/2))*supply
  alter vb0 dc = $&bit
  let finish = begin + 25n
  if begin < 11n
    stop when time > $&finish
    tran 20p 1u 0 20p
  else
    delete all
    stop when time > $&finish
    resume
  end
  let after = begin + 5n
  let t0 = -1
  let t1 = -1
  meas tran t0 when v(clkd)=$&level rise=1 from=$&after to=$&finish
  meas tran t1 when v(clkd)=$&level rise=5 from=$&after to=$&finish
  if t0 < 0 | t1 <= t0
    echo "fit_error: no four ring periods in band $&band"
    quit 1
  end
  let f = 4/(t1 - t0)
  echo "band_point $&band $&f"
  if sweep = 0 | band = 0
    let chosen = band
  end
  if sweep = 1 & f < word
    let chosen = band
    if above > 0
      if ln(above/word) < ln(word/f)
        let chosen = band + 1
      end
    end
  end
  let above = f
  let band = band - 1
  let begin = finish
end
echo "band_chosen $&chosen"

* divider buffer, ldiv to div at mid-supply
let t0 = -1
let t1 = -1
meas tran t0 when v(ldiv)=$&level rise=1 from=2n to=9n
meas tran t1 when v(div)=$&level rise=1 from=2n to=9n
if t0 < 0 | t1 <= t0
  echo "fit_error: no div edge after ldiv"
  quit 1
end
let delay = t1 - t0
echo "buffer_point $&delay"

* tuning points in the band kept
let band = chosen
let bit = floor(band/8)*supply
alter vb3 dc = $&bit
let bit = (floor(band/4) - 2*floor(band/8))*supply
alter vb2 dc = $&bit
let bit = (floor(band/2) - 2*floor(band/4))*supply
alter vb1 dc = $&bit
let bit = (band - 2*floor(band/2))*supply
alter vb0 dc = $&bit
foreach vt 0.81 0.85 0.89 0.75 0.95
  alter vtune dc = $vt
  let finish = begin + 40n
  delete all
  stop when time > $&finish
  resume
  let after = begin + 8n
  let t0 = -1
  let t1 = -1
  meas tran t0 when v(clkd)=$&level rise=1 from=$&after to=$&finish
  meas tran t1 when v(clkd)=$&level rise=13 from=$&after to=$&finish
  if t0 < 0 | t1 <= t0
    echo "fit_error: no twelve ring periods at $vt V"
    quit 1
  end
  let f = 12/(t1 - t0)
  if $vt = 0.75 | $vt = 0.95
    echo "gain_point $vt $&f"
  else
    echo "fit_point $vt $&f"
  end
  let begin = finish
end
.endc
.end
