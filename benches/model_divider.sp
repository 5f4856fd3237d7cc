model divider: divider and gate delays for the loop model
* ==============================================================================
* model_divider.sp    divider output, DAC gate and lock window timing at modulus 8
* ==============================================================================

* model.sh puts the corner's models and cells ahead of this deck and fills in
* the instances and the supply.
.option method=trap
.options klu itl1=400 itl2=200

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
tran 20p 46n 0 20p
let vmid = v(half)[0]
let period = 1.5385e-9

* The first divider pulse after the count from reset (about 24 clock
* periods), timed from the clock edges that start and end it. The counts
* themselves are the mmd bench's.
meas tran rise1 when v(div)=$&vmid rise=1
meas tran fall1 when v(div)=$&vmid fall=1 td=$&rise1
meas tran gon   when v(gate)=$&vmid rise=1 td=$&rise1
meas tran goff  when v(gate)=$&vmid fall=1 td=$&rise1
meas tran wrise when v(win)=$&vmid rise=1 td=$&rise1
meas tran wfall when v(win)=$&vmid fall=1 td=$&rise1
meas tran clk0  when v(clk)=$&vmid rise=1
let edge    = clk0 + period*floor((rise1 - clk0)/period)
let high    = floor((fall1 - edge)/period)
let rdelay  = rise1 - edge
let fdelay  = fall1 - edge - high*period
let gdelay  = gon - edge
let gend    = floor((goff - edge)/period)
let gfall   = goff - edge - gend*period
let whigh   = floor((wfall - edge)/period)
let wdelay  = wfall - edge - whigh*period
let wrdelay = wrise - rise1
echo "divider_point $&rdelay $&high $&fdelay $&gdelay $&gend $&gfall $&whigh $&wdelay $&wrdelay"
.endc
.end
