ladfrac loop bias: operating point of the bias and pump references
* ==============================================================================
* loop_bias.sp    settled bias and DAC reference for runs started in lock
* ==============================================================================

* The runner prepends the models and cells and fills in the pump code and the
* lock voltage. dacref carries about 13 pF of DAC gates and a hold capacitor
* on Icp/2, so from a cold start it settles only about 0.6 us after the pump
* is enabled; runs that start in lock preset it, and nb and pb, from here.
.option method=trap

vsup vdd 0 {vdd}
vgnd vss 0 0
vout out 0 @VLOCK@

xbias vdd vss vss nb pb vpre bias
xpump vdd vss vdd vss vdd vss vdd @ICP4@ @ICP3@ @ICP2@ @ICP1@ @ICP0@ nb out dacref pump
xdac vdd vss vdd vss vss vdd vss vss vss vdd vss vdd vss vss vss vss vss dacref out dac
cwnb nb vss 20f
cwpb pb vss 20f
cwdref dacref vss 20f

.control
set num_threads=1
op
let vnb = v(nb)
let vpb = v(pb)
let vdacref = v(dacref)
echo "bias_point $&vnb $&vpb $&vdacref"
.endc
.end
