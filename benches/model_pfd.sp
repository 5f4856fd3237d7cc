model pfd: reset delay of the phase detector and the pump's delays behind it
* ==============================================================================
* model_pfd.sp    PFD reset and pump delays for the loop model
* ==============================================================================

* model.sh puts the corner's models and cells ahead of this deck and fills in
* the instances and the supply.
.option method=trap
* Operating points end in gmin stepping, so the plain Newton try is skipped
.options klu itl1=400 itl2=50 noopiter

vsup  vdd  0 @VDD@
vhalf half 0 {@VDD@/2}
vpd   pdset 0 0
xpd   pdset 0 0 vdd vdd pd sky130_fd_sc_hd__clkbuf_4
@BIAS@
cwnb  nb   0 20f
cwpb  pb   0 20f
cwvp  vpre 0 20f
cwncp ncp  0 20f

* The reference rises at 5 and 15 ns, the divider 2 ns ahead of it.
vref  srcr 0 pulse(0 @VDD@ 5n 100p 100p 4.9n 10n)
vdiv  srcd 0 pulse(0 @VDD@ 3n 100p 100p 4.9n 10n)
xbufr srcr 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
xbufd srcd 0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_4
cref  ref  0 50f
cdiv  div  0 20f

@PFD@
cwup  up   0 20f
cwupb upb  0 20f
cwdn  dn   0 20f
cwdnb dnb  0 20f

* The pump at code 16 loads the PFD and drives a held filter node.
ven   ens  0 @VDD@
xen   ens  0 0 vdd vdd en sky130_fd_sc_hd__clkbuf_4
vi4   i4s  0 @VDD@
xi4   i4s  0 0 vdd vdd icp4 sky130_fd_sc_hd__clkbuf_4
xi3   0    0 0 vdd vdd icp3 sky130_fd_sc_hd__clkbuf_4
xi2   0    0 0 vdd vdd icp2 sky130_fd_sc_hd__clkbuf_4
xi1   0    0 0 vdd vdd icp1 sky130_fd_sc_hd__clkbuf_4
xi0   0    0 0 vdd vdd icp0 sky130_fd_sc_hd__clkbuf_4
@PUMP@
vhold pout 0 0.85
cwout pout 0 30f
cwref dacref 0 20f
* gate load of the DAC's mirror, 74 unit devices, as in the pump bench
xdref dref dacref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=74
vdref dref 0 0.7

.control
set num_threads=1
save up half ref div vhold#branch
tran 20p 19n 0 20p
let vmid = v(half)[0]
meas tran upon  when v(up)=$&vmid rise=1 td=12n
meas tran upoff when v(up)=$&vmid fall=1 td=12n
let reset = upoff - upon
echo "pfd_point $&reset"

* The pump's current at vhold passes half of DN alone (taken 0.1 ns before
* the reference edge) this long after the divider edge as DN starts, and
* after the reference edge as UP starts. The cycle's charge, from 1 ns
* before the divider edge to 3 ns after the reference edge, goes with the
* lead to model.sh, which takes off the pulses of the static currents.
meas tran divedge when v(div)=$&vmid rise=1 td=12n
meas tran refedge when v(ref)=$&vmid rise=1 td=12n
meas tran idn find i(vhold) at=14.9n
let ihalf = idn/2
meas tran dnstart when i(vhold)=$&ihalf fall=1 td=$&divedge
meas tran upstart when i(vhold)=$&ihalf rise=1 td=$&refedge
let dndelay = dnstart - divedge
let updelay = upstart - refedge
echo "pump_delay $&updelay $&dndelay"
let before = divedge - 1e-9
let after = refedge + 3e-9
meas tran qcycle integ i(vhold) from=$&before to=$&after
let lead = refedge - divedge
echo "pump_cycle $&lead $&qcycle"
.endc
.end
