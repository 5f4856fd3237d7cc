model divider: divider and gate delays for the loop model
* ==============================================================================
* model_divider.sp    divider output, DAC gate and lock window timing at modulus 8
* ==============================================================================

* model.sh puts the corner's models and cells ahead of this deck and fills in
* the instances and the supply.
.option method=trap
* Operating points end in gmin stepping, so the plain Newton try is skipped
.options klu itl1=400 itl2=50 noopiter

vdd   vdd  0 @VDD@
vhalf half 0 {@VDD@/2}

* 650 MHz clock from a kit buffer, inside every corner's fastest band
vclk  clksrc 0 pulse(0 @VDD@ 1n 100p 100p 669p 1.5385n)
xclkb clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
cclk  clk  0 20f

* modulus 8 and DAC code 34 through the logic's output buffers
vp3   psrc3 0 @VDD@
xp4   0     0 0 vdd vdd p4 sky130_fd_sc_hd__buf_1
xp3   psrc3 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_1
xp2   0     0 0 vdd vdd p2 sky130_fd_sc_hd__buf_1
xp1   0     0 0 vdd vdd p1 sky130_fd_sc_hd__buf_1
xp0   0     0 0 vdd vdd p0 sky130_fd_sc_hd__buf_1
cp4   p4 0 20f
cp3   p3 0 20f
cp2   p2 0 20f
cp1   p1 0 20f
cp0   p0 0 20f
vn5   nsrc5 0 @VDD@
vn1   nsrc1 0 @VDD@
xn6   0     0 0 vdd vdd next6 sky130_fd_sc_hd__buf_1
xn5   nsrc5 0 0 vdd vdd next5 sky130_fd_sc_hd__buf_1
xn4   0     0 0 vdd vdd next4 sky130_fd_sc_hd__buf_1
xn3   0     0 0 vdd vdd next3 sky130_fd_sc_hd__buf_1
xn2   0     0 0 vdd vdd next2 sky130_fd_sc_hd__buf_1
xn1   nsrc1 0 0 vdd vdd next1 sky130_fd_sc_hd__buf_1
xn0   0     0 0 vdd vdd next0 sky130_fd_sc_hd__buf_1

@MMD@
cdiv  div  0 20f
xpfd  div vdd vdd 0 0 vdd vdd pfdq sky130_fd_sc_hd__dfrtp_1

@DACGATE@
cgate gate 0 20f
cwin  win  0 20f

.control
set num_threads=1
save clk div gate win half
tran 20p 40n 0 20p
let vmid   = v(half)[0]
let period = 1.5385e-9

* The operating point can start the run with div, gate and win high, or with
* a modulus of 4, and the first pulses then follow short counts. The pulse
* timed is the first of four that comes 8 clock periods after the one before
* it, with win low at its edge. The run stops if there is none, because a
* start-up pulse would be paired with the next pulse's window. The counts
* themselves are the mmd bench's.
let pulse = 1
let count = 0
meas tran onset when v(div)=$&vmid rise=1
while abs(count - 8) > 0.25
  let pulse = pulse + 1
  if pulse > 4
    echo "divider_error: no divider pulse 8 clock periods after the one before it among the first four"
    quit 1
  end
  let before = onset
  meas tran onset when v(div)=$&vmid rise=$&pulse
  let count = (onset - before)/period
end
meas tran winlevel find v(win) at=$&onset
if winlevel > vmid
  echo "divider_error: win at $&winlevel V at the edge of divider pulse $&pulse"
  quit 1
end

* Delays from the clock edges that start and end the pulse
meas tran fall  when v(div)=$&vmid fall=1 td=$&onset
meas tran gon   when v(gate)=$&vmid rise=1 td=$&onset
meas tran goff  when v(gate)=$&vmid fall=1 td=$&onset
meas tran wrise when v(win)=$&vmid rise=1 td=$&onset
meas tran wfall when v(win)=$&vmid fall=1 td=$&onset
meas tran clk0  when v(clk)=$&vmid rise=1
let edge    = clk0 + period*floor((onset - clk0)/period)
let high    = floor((fall - edge)/period)
let rdelay  = onset - edge
let fdelay  = fall - edge - high*period
let gdelay  = gon - edge
let gend    = floor((goff - edge)/period)
let gfall   = goff - edge - gend*period
let whigh   = floor((wfall - edge)/period)
let wdelay  = wfall - edge - whigh*period
let wrdelay = wrise - onset
echo "divider_pulse $&pulse $&count"
echo "divider_point $&rdelay $&high $&fdelay $&gdelay $&gend $&gfall $&whigh $&wdelay $&wrdelay"
.endc
.end
