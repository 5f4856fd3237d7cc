model filter: loop filter values and the preset levels
* ==============================================================================
* model_filter.sp    R, C1, C2 and vpre for the loop model
* ==============================================================================

* model.sh puts the corner's models and cells ahead of this deck and fills in
* the instances and the supply.

vsup  vdd  0 @VDD@
vpd   pdset 0 0
xpd   pdset 0 0 vdd vdd pd sky130_fd_sc_hd__clkbuf_4
vvs1  vsel1set 0 0
xvs1  vsel1set 0 0 vdd vdd vsel1 sky130_fd_sc_hd__clkbuf_4
vvs0  vsel0set 0 0
xvs0  vsel0set 0 0 vdd vdd vsel0 sky130_fd_sc_hd__clkbuf_4
@BIAS@
cwnb  nb   0 20f
cwpb  pb   0 20f
cwvp  vpre 0 20f

* Filter with its preset open, driven at vctrl by a small AC current
vpset pset 0 0
xbufp pset 0 0 vdd vdd preset sky130_fd_sc_hd__buf_1
@FILTER@
iac   0 vctrl dc 0 ac 1
rdc   vctrl vhold 10g
vhold vhold 0 0.85
cwctl vctrl 0 30f
cwvc1 vc1   0 20f

.control
set num_threads=1
op
let vsearch = v(vpre)
echo "vpre_point search $&vsearch"
alter vvs0 dc = @VDD@
op
let vlow = v(vpre)
echo "vpre_point low $&vlow"
alter vvs0 dc = 0
alter vvs1 dc = @VDD@
op
let vhigh = v(vpre)
echo "vpre_point high $&vhigh"
alter vvs1 dc = 0
ac dec 10 1k 10g
meas ac zlow  find vm(vctrl) at=10e3
meas ac zhigh find vm(vctrl) at=10e9
meas ac amid  find vm(vctrl) at=1e6
meas ac bmid  find vm(vc1) at=1e6
let hmid = bmid/amid
let ctotal = 1/(2*pi*10e3*zlow)
let c2 = 1/(2*pi*10e9*zhigh)
let c1 = ctotal - c2
let rc1 = sqrt(1/(hmid*hmid) - 1)/(2*pi*1e6)
let r = rc1/c1
echo "filter_point $&r $&c1 $&c2"
.endc
.end
