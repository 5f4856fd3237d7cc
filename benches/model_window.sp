model window: lock window sampler delay for the loop model
* ==============================================================================
* model_window.sp    delay of the lock window sampler's clock
* ==============================================================================

* model.sh puts the corner's models and cells ahead of this deck and fills in
* the instances and the supply.
.option method=trap
.options klu

vdd   vdd  0 @VDD@
vhalf half 0 {@VDD@/2}
.include @TOP@

* reference as in the loop bench, win high for the first edge and low for the second
vref  refsrc 0 pulse(0 @VDD@ 1n 100p 100p 4.9n 10n)
xrefb refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
cref  ref  0 50f
vwin  winsrc 0 pwl(0 @VDD@ 5n @VDD@ 5.1n 0)
xwinb winsrc 0 0 0 0 vdd vdd win sky130_fd_sc_hd__or3_1
cwin  win  0 20f

@WINSAMPLE@
cq    q    0 20f

.control
set num_threads=1
save ref win q xwin.refd half
tran 10p 20n 0 10p
let vmid = v(half)[0]
meas tran delay trig v(ref) val=$&vmid rise=1 targ v(xwin.refd) val=$&vmid rise=1
meas tran first  find v(q) at=9n
meas tran second find v(q) at=19n
if first < vmid
  echo "window_error: win high at the first reference edge, sampled low"
  quit 1
end
if second > vmid
  echo "window_error: win low at the second reference edge, sampled high"
  quit 1
end
echo "window_point $&delay"
.endc
.end
