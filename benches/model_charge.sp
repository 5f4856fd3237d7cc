model charge: pump currents, DAC unit, trim gain, INL, pulse edges and settling
* ==============================================================================
* model_charge.sp    pump and DAC currents for the loop model
* ==============================================================================

* model.sh puts the corner's models and cells ahead of this deck and fills in
* the instances and the supply.
.option method=trap

* Every operating point here ends in gmin stepping, so the plain Newton try
* is skipped (noopiter) and each gmin step stops at 50 iterations, not 200.
* The two pump points at ff then took 2050 Newton iterations against 4231,
* with the same currents to six digits.
.options klu itl1=400 itl2=50 noopiter

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vsup  vdd  0 @VDD@
vhalf half 0 {@VDD@/2}
vpd   pdset 0 0
xpd   pdset 0 0 vdd vdd pd sky130_fd_sc_hd__clkbuf_4
@BIAS@
cwnb  nb   0 20f
cwpb  pb   0 20f
cwvp  vpre 0 20f
cwncp ncp  0 20f

* ------------------------------------------------------------------------------
* Pump switch drives through kit buffers
* ------------------------------------------------------------------------------
* The pump's switches are driven as the PFD drives them, held on or off for
* the static currents. The PFD's reset delay is the PFD bench's.

vup   ups  0 0
vupb  upbs 0 @VDD@
vdn   dns  0 0
vdnb  dnbs 0 @VDD@
xbup  ups  0 0 vdd vdd up  sky130_fd_sc_hd__clkbuf_4
xbupb upbs 0 0 vdd vdd upb sky130_fd_sc_hd__clkbuf_4
xbdn  dns  0 0 vdd vdd dn  sky130_fd_sc_hd__clkbuf_4
xbdnb dnbs 0 0 vdd vdd dnb sky130_fd_sc_hd__clkbuf_4
cwup  up   0 20f
cwupb upb  0 20f
cwdn  dn   0 20f
cwdnb dnb  0 20f

* ------------------------------------------------------------------------------
* Pump code and enables through kit buffers
* ------------------------------------------------------------------------------

vpen  pens 0 @VDD@
xpen  pens 0 0 vdd vdd en sky130_fd_sc_hd__clkbuf_4
cwen  en   0 20f
vden  dens 0 pwl(0 @VDD@ 1 @VDD@)
xden  dens 0 0 vdd vdd dacen sky130_fd_sc_hd__clkbuf_4
cwden dacen 0 20f
* The code is a level and a step, so that a transient can change it.
vinum inum istep 16
vistep istep 0 pwl(0 0 1 0)
bi4   i4s  0 v = @VDD@*(floor((v(inum)+0.25)/16) - 2*floor((v(inum)+0.25)/32))
bi3   i3s  0 v = @VDD@*(floor((v(inum)+0.25)/8)  - 2*floor((v(inum)+0.25)/16))
bi2   i2s  0 v = @VDD@*(floor((v(inum)+0.25)/4)  - 2*floor((v(inum)+0.25)/8))
bi1   i1s  0 v = @VDD@*(floor((v(inum)+0.25)/2)  - 2*floor((v(inum)+0.25)/4))
bi0   i0s  0 v = @VDD@*(floor(v(inum)+0.25)      - 2*floor((v(inum)+0.25)/2))
xbi4  i4s  0 0 vdd vdd icp4 sky130_fd_sc_hd__clkbuf_4
xbi3  i3s  0 0 vdd vdd icp3 sky130_fd_sc_hd__clkbuf_4
xbi2  i2s  0 0 vdd vdd icp2 sky130_fd_sc_hd__clkbuf_4
xbi1  i1s  0 0 vdd vdd icp1 sky130_fd_sc_hd__clkbuf_4
xbi0  i0s  0 0 vdd vdd icp0 sky130_fd_sc_hd__clkbuf_4
cwi4  icp4 0 20f
cwi3  icp3 0 20f
cwi2  icp2 0 20f
cwi1  icp1 0 20f
cwi0  icp0 0 20f

* ------------------------------------------------------------------------------
* Pump into the loop filter node held at 0.85 V
* ------------------------------------------------------------------------------

@PUMP@
vq    pout vctrl 0
vhold vctrl 0 0.85
cwout pout 0 30f
cwref dacref 0 20f

* ------------------------------------------------------------------------------
* DAC on the pump's reference, gate, code and trim through kit buffers
* ------------------------------------------------------------------------------

* The pulse source is at zero for the operating points, and gives the pulse
* measurement two gates 1.36 ns wide, a reference period apart.
vgate gates 0 0
vgpul gatep gates pulse(0 @VDD@ 5n 100p 100p 1.25n 20n)
xgate gatep 0 0 vdd vdd gate sky130_fd_sc_hd__clkbuf_4
cwgt  gate 0 20f
vcnum cnum 0 34
vtnum tnum 0 32
bc6   c6s  0 v = @VDD@*(floor((v(cnum)+0.25)/64) - 2*floor((v(cnum)+0.25)/128))
bc5   c5s  0 v = @VDD@*(floor((v(cnum)+0.25)/32) - 2*floor((v(cnum)+0.25)/64))
bc4   c4s  0 v = @VDD@*(floor((v(cnum)+0.25)/16) - 2*floor((v(cnum)+0.25)/32))
bc3   c3s  0 v = @VDD@*(floor((v(cnum)+0.25)/8)  - 2*floor((v(cnum)+0.25)/16))
bc2   c2s  0 v = @VDD@*(floor((v(cnum)+0.25)/4)  - 2*floor((v(cnum)+0.25)/8))
bc1   c1s  0 v = @VDD@*(floor((v(cnum)+0.25)/2)  - 2*floor((v(cnum)+0.25)/4))
bc0   c0s  0 v = @VDD@*(floor(v(cnum)+0.25)      - 2*floor((v(cnum)+0.25)/2))
bt5   t5s  0 v = @VDD@*(floor((v(tnum)+0.25)/32) - 2*floor((v(tnum)+0.25)/64))
bt4   t4s  0 v = @VDD@*(floor((v(tnum)+0.25)/16) - 2*floor((v(tnum)+0.25)/32))
bt3   t3s  0 v = @VDD@*(floor((v(tnum)+0.25)/8)  - 2*floor((v(tnum)+0.25)/16))
bt2   t2s  0 v = @VDD@*(floor((v(tnum)+0.25)/4)  - 2*floor((v(tnum)+0.25)/8))
bt1   t1s  0 v = @VDD@*(floor((v(tnum)+0.25)/2)  - 2*floor((v(tnum)+0.25)/4))
bt0   t0s  0 v = @VDD@*(floor(v(tnum)+0.25)      - 2*floor((v(tnum)+0.25)/2))
xbc6  c6s  0 0 vdd vdd code6 sky130_fd_sc_hd__clkbuf_4
xbc5  c5s  0 0 vdd vdd code5 sky130_fd_sc_hd__clkbuf_4
xbc4  c4s  0 0 vdd vdd code4 sky130_fd_sc_hd__clkbuf_4
xbc3  c3s  0 0 vdd vdd code3 sky130_fd_sc_hd__clkbuf_4
xbc2  c2s  0 0 vdd vdd code2 sky130_fd_sc_hd__clkbuf_4
xbc1  c1s  0 0 vdd vdd code1 sky130_fd_sc_hd__clkbuf_4
xbc0  c0s  0 0 vdd vdd code0 sky130_fd_sc_hd__clkbuf_4
xbt5  t5s  0 0 vdd vdd trim5 sky130_fd_sc_hd__clkbuf_4
xbt4  t4s  0 0 vdd vdd trim4 sky130_fd_sc_hd__clkbuf_4
xbt3  t3s  0 0 vdd vdd trim3 sky130_fd_sc_hd__clkbuf_4
xbt2  t2s  0 0 vdd vdd trim2 sky130_fd_sc_hd__clkbuf_4
xbt1  t1s  0 0 vdd vdd trim1 sky130_fd_sc_hd__clkbuf_4
xbt0  t0s  0 0 vdd vdd trim0 sky130_fd_sc_hd__clkbuf_4
cwc6  code6 0 20f
cwc5  code5 0 20f
cwc4  code4 0 20f
cwc3  code3 0 20f
cwc2  code2 0 20f
cwc1  code1 0 20f
cwc0  code0 0 20f
cwt5  trim5 0 20f
cwt4  trim4 0 20f
cwt3  trim3 0 20f
cwt2  trim2 0 20f
cwt1  trim1 0 20f
cwt0  trim0 0 20f

@DAC@
vqd   dout vdac 0
vdhold vdac 0 0.85
cwdout dout 0 30f

.control
set num_threads=1
save vq#branch vqd#branch gate half

* ------------------------------------------------------------------------------
* Pump currents at code 16
* ------------------------------------------------------------------------------

alter vinum dc = 16
alter vup dc = @VDD@
alter vupb dc = 0
op
let iup = i(vq)
echo "pump_up 16 $&iup"
alter vup dc = 0
alter vupb dc = @VDD@
alter vdn dc = @VDD@
alter vdnb dc = 0
op
let idn = -i(vq)
echo "pump_dn 16 $&idn"
alter vdn dc = 0
alter vdnb dc = @VDD@

* ------------------------------------------------------------------------------
* DAC currents with the gate held open, pump code 16
* ------------------------------------------------------------------------------

alter vinum dc = 16
alter vgate dc = @VDD@
foreach trim 0 63 32
  alter vtnum dc = $trim
  alter vcnum dc = 34
  op
  let idac = i(vqd)
  echo "dac_trim $trim $&idac"
end
set i34 = $&idac
* Codes at the ends, about the carries at 32 and 64 and spread between; the
* model interpolates the rest. Each operating point here ends in gmin
* stepping, and a dc sweep of the code steps gmin at every point too, so the
* codes stay separate operating points.
alter vtnum dc = 32
foreach code 1 2 4 8 12 16 24 31 32 33 34 40 48 56 63 64 65 67
  alter vcnum dc = $code
  op
  let idac = i(vqd)
  echo "dac_code $code $&idac"
end

* ------------------------------------------------------------------------------
* DAC pulse edges at code 34, mid trim, pump code 16
* ------------------------------------------------------------------------------
* The out switches' charge grows several-fold from 0.55 to 0.85 V at out, so
* the edges are measured at four levels. The second gate is measured, since
* dump has then recovered from the first as it does in the loop. Each delay
* runs from the gate's mid level to where the current passes half its static
* value. Each edge's charge is what the current carries beyond that
* rectangle on its side of the pulse's middle: the out switches' channel
* charge and feedthrough, and any difference of the edge's shape from a
* step. The switch spikes last 20 to 30 ps, and the edge charges move by
* about 0.4 fC between a 10 ps and a 5 ps step limit. That is their accuracy
* here, since a 5 ps limit would double the cost of the four transients.

alter vgate dc = 0
alter vtnum dc = 32
alter vcnum dc = 34
foreach level 0.55 0.7 0.85 1.0
  alter vdhold dc = $level
  tran 5p 31n 0 10p
  let vmid = v(half)[0]
  let istatic = $i34
  let ihalf = istatic/2
  meas tran grise when v(gate)=$&vmid rise=2
  meas tran gfall when v(gate)=$&vmid fall=2
  meas tran ion   when i(vqd)=$&ihalf rise=1 td=$&grise
  meas tran ioff  when i(vqd)=$&ihalf fall=1 td=$&gfall
  let middle = (ion + gfall)/2
  let before = grise - 1e-9
  let after  = ioff + 3e-9
  meas tran qclose integ i(vqd) from=$&before to=$&middle
  meas tran qopen  integ i(vqd) from=$&middle to=$&after
  let ondelay  = ion - grise
  let offdelay = ioff - gfall
  let close    = qclose - istatic*(middle - ion)
  let open     = qopen - istatic*(ioff - middle)
  echo "dac_pulse $level $&ondelay $&offdelay $&close $&open"
end

* ------------------------------------------------------------------------------
* DAC settling after dacen and after a pump-code step
* ------------------------------------------------------------------------------
* The gate is held high at code 34 and mid trim. Each run starts from its
* operating point and is judged against the one at its end. Its time constant
* is the settling error's integral over the initial error, which an
* exponential of that time constant matches in charge. The steps are the dac
* bench's, dacen at pump code 5 (the lowest in use at any corner) and the
* code from 6 to 5. The DAC's dummy switches ring at the longer steps, so
* currents are taken as averages.

alter vgate dc = @VDD@
alter vdhold dc = 0.85
alter vtnum dc = 32
alter vcnum dc = 34
alter vinum dc = 5
op
let ifinal = i(vqd)
set ifinalv = "$&ifinal"
alter @vden[pwl] = [ 0 0 19.95n 0 20.05n @VDD@ ]
tran 100p 84n 0 100p
meas tran qenable integ i(vqd) from=20e-9 to=84e-9
meas tran ienable avg i(vqd) from=74e-9 to=84e-9
let tau = 64e-9 - qenable/$ifinalv
let off = abs(ienable/$ifinalv - 1)
echo "dac_settle enable $&tau $&off"

alter @vden[pwl] = [ 0 @VDD@ 1 @VDD@ ]
alter vinum dc = 6
alter @vistep[pwl] = [ 0 0 19.95n 0 20.05n -1 ]
tran 4n 2520n 0 4n
meas tran qcode integ i(vqd) from=20e-9 to=2520e-9
meas tran istart avg i(vqd) from=4e-9 to=19e-9
meas tran icode avg i(vqd) from=2480e-9 to=2520e-9
let tau = (qcode - $ifinalv*2500e-9)/(istart - $ifinalv)
let off = abs(icode/$ifinalv - 1)
echo "dac_settle code $&tau $&off"
.endc
.end
