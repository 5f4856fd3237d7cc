* ==============================================================================
* ladfrac.spice    analog top of the synthesiser, blocks and wire loads
* ==============================================================================

* Wire loads are estimated routing at 0.15 fF/um: 20 fF for a net between
* blocks, 10 fF for each ring output into a buffer, 30 fF on vctrl.

* ------------------------------------------------------------------------------
* Charge path: bias, detectors, pump, DAC and filter
* ------------------------------------------------------------------------------

* The blocks clocked at the VCO rate (ring, buffers, divider and dacgate) sit
* outside the core, so the settling run can put behavioural ones in their
* place.
.subckt ladfrac_core vdd vss ref pd en dacen preset vsel1 vsel0
+ icp4 icp3 icp2 icp1 icp0
+ trim5 trim4 trim3 trim2 trim1 trim0 strim4 strim3 strim2 strim1 strim0
+ gate code6 code5 code4 code3 code2 code1 code0
+ div nb vctrl sq

xbias   vdd vss pd vsel1 vsel0 nb pb vpre ncp bias
xrefinv ref vss vss vdd vdd refb sky130_fd_sc_hd__clkinv_2
xpfd    vdd vss ref div up upb dn dnb pfd
xsense  vdd vss refb vctrl vc1 strim4 strim3 strim2 strim1 strim0 sq sense
xpump   vdd vss en up upb dn dnb icp4 icp3 icp2 icp1 icp0 ncp vctrl dacref pump
xdac    vdd vss dacen gate code6 code5 code4 code3 code2 code1 code0
+       trim5 trim4 trim3 trim2 trim1 trim0 dacref vctrl dac
xfilt   vss vctrl vc1 vpre preset filter

cwnb    nb     vss 20f
cwpb    pb     vss 20f
cwncp   ncp    vss 20f
cwvpre  vpre   vss 20f
cwrefb  refb   vss 20f
cwup    up     vss 20f
cwupb   upb    vss 20f
cwdn    dn     vss 20f
cwdnb   dnb    vss 20f
cwdref  dacref vss 20f
cwvctrl vctrl  vss 30f
cwvc1   vc1    vss 20f
cwgate  gate   vss 20f
cwc6    code6  vss 20f
cwc5    code5  vss 20f
cwc4    code4  vss 20f
cwc3    code3  vss 20f
cwc2    code2  vss 20f
cwc1    code1  vss 20f
cwc0    code0  vss 20f
cwdiv   div    vss 20f
cwsq    sq     vss 20f
.ends ladfrac_core

* ------------------------------------------------------------------------------
* Lock window sampler
* ------------------------------------------------------------------------------

* win rises up to 0.33 ns after the divider edge, while in lock that edge can
* lead the reference by only 0.07 ns. The flop therefore samples win on the
* reference delayed by 0.47 to 0.86 ns, and the logic takes its Q on the next
* reference edge. The delay stays short of the window's close at the largest
* lead (about 34/32 + 1 VCO periods) at 700 MHz in every corner.
* dlygate4sd3 is avoided because its long hvt PMOS falls on a kit model bin
* that fails the BSIM parameter check at ss.
.subckt winsample vdd vss ref win q
xdly1   ref    vss vss vdd vdd refd1 sky130_fd_sc_hd__dlymetal6s6s_1
xdly2   refd1  vss vss vdd vdd refd2 sky130_fd_sc_hd__dlymetal6s6s_1
xdly3   refd2  vss vss vdd vdd refd3 sky130_fd_sc_hd__dlymetal6s6s_1
xdly4   refd3  vss vss vdd vdd refd  sky130_fd_sc_hd__dlymetal6s6s_1
xsample refd   win vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
.ends winsample

* ------------------------------------------------------------------------------
* Whole analog top
* ------------------------------------------------------------------------------

.subckt ladfrac vdd vss ref pd en dacen preset vsel1 vsel0
+ band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0
+ trim5 trim4 trim3 trim2 trim1 trim0 strim4 strim3 strim2 strim1 strim0
+ p4 p3 p2 p1 p0 next6 next5 next4 next3 next2 next1 next0
+ div win sq clk_out

xcore   vdd vss ref pd en dacen preset vsel1 vsel0 icp4 icp3 icp2 icp1 icp0
+       trim5 trim4 trim3 trim2 trim1 trim0 strim4 strim3 strim2 strim1 strim0
+       gate code6 code5 code4 code3 code2 code1 code0 div nb vctrl sq ladfrac_core
xgate   vdd vss clkd div next6 next5 next4 next3 next2 next1 next0
+       gate winraw code6 code5 code4 code3 code2 code1 code0 dacgate
xwin    vdd vss ref winraw win winsample
xvco    vdd vss en vctrl band3 band2 band1 band0 nb outp outn vco
xbufo   vdd vss outp outn clk_out outbuf
xbufd   vdd vss outp outn clkd outbuf
xmmd    vdd vss clkd p4 p3 p2 p1 p0 div mmd

cwoutp  outp   vss 20f
cwoutn  outn   vss 20f
cwclkd  clkd   vss 20f
cwwinr  winraw vss 20f
cwwin   win    vss 20f
.ends ladfrac
