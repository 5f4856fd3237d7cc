ladfrac settling run, charge path on transistors, phase divider
* ==============================================================================
* loop_settle.sp    charge path on transistors, VCO-rate blocks behavioural
* ==============================================================================

* The runner prepends the models, cells, kit cells and loop_stimulus.inc, and
* fills in the fields between at signs. The start file holds the preset of
* vctrl and vc1, and for a settled start also the phase, from which an
* operating point sets every other node.
.include $ROOT/spice/behavioural/phase_b.spice
.include @START@

.option method=trap
* rshunt puts 1 TOhm from every node to ground: 1 pA a volt against the
* microamperes of the pump and DAC, and 3 nA on the phase node (2,800 V
* after 4 us) against its 0.7 A. Without it Newton took about 35 iterations
* a step at tt and ss against 3 at ff. The nodes that the shunt moved at
* the operating point are the inner nodes of the DAC's NAND stacks, held
* only by two off devices (doc/failures/loop-settle-newton.md).
.options klu rshunt=1e12

* ------------------------------------------------------------------------------
* Charge path on transistors
* ------------------------------------------------------------------------------

xcore vdd vss ref vss en dacen vss vss vss @ICP4@ @ICP3@ @ICP2@ @ICP1@ @ICP0@
+ vdd vss vss vss vss vss vdd vss vss vss vss
+ gate code6 code5 code4 code3 code2 code1 code0 div nb vctrl sq ladfrac_core

* ------------------------------------------------------------------------------
* Ring, divider and dacgate as one phase model
* ------------------------------------------------------------------------------

xring vdd vss en vctrl ldiv gate load ph
+ t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 phase_b
+ fcentre=@FCENTRE@ kvf=@KVF@ vmid=@VMID@ delay=@DIVDELAY@
+ gateon=@GATEON@ gateperiods=@GATEPERIODS@ gateoff=@GATEOFF@
xddiv ldiv vss vss vdd vdd div sky130_fd_sc_hd__clkbuf_4

* ------------------------------------------------------------------------------
* Modulator and code register
* ------------------------------------------------------------------------------

ain [div load rst_n step] [ddiv dload drst dstep] bridge_in
alogic [ddiv dload drst dstep]
+ [dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dc6 dc5 dc4 dc3 dc2 dc1 dc0] logic
atarget [dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0]
+ [t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] bridge_count
acode [dc6 dc5 dc4 dc3 dc2 dc1 dc0] [code6 code5 code4 code3 code2 code1 code0] bridge_code

* Every target bit ramps over the same time, so the count that they weight
* passes straight from one value to the next.
.model logic d_cosim simulation="@LIB@" delay=10p
.model bridge_count dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p
.model bridge_code dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

.control
set num_threads=1
set xtrtol=3
save v(ph) v(ref) v(div) v(vctrl) v(xcore.vc1) v(gate)
* The step is capped, because the kit transistors' charges lie below chgtol
* and truncation error lets a step pass over an edge of the phase model.
tran 25p @TSTOP@ 0 @TMAX@ @UIC@
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(ph) v(ref) v(div) v(vctrl) v(xcore.vc1) v(gate)
.endc
.end
