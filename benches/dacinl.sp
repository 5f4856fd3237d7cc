dacinl bench: DAC code sweep for INL and DNL
* ==============================================================================
* dacinl.sp    DAC code sweep for INL and DNL
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/bias.spice
.include ../spice/pump.spice
.include ../spice/dac.spice

.param vdd = 1.8
.option method=trap noopiter
* noopiter: direct Newton does not converge at any point of the sweep, even
* in 1000 iterations, so its tries only add to the gmin steps

* ------------------------------------------------------------------------------
* Supplies, bias and pump at code 11
* ------------------------------------------------------------------------------

* The DC sweep holds the pump idle, so up and dn sit low as the PFD leaves
* them and dacref sees only the pump's references.
vsup   vdd  0 {vdd}
vdac   vddd 0 {vdd}
vpd    pd   0 0
vsel   vsel 0 0
xbias  vdd 0 pd vsel vsel nb pb vpre ncp bias
cw_nb  nb   0 20f
cw_ncp ncp  0 20f

xpump  vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd vdd ncp pout dacref pump
vpout  pfilt 0 0.85
rpout  pfilt pout 100
cpout  pout 0 3.5p
cw_ref dacref 0 20f
cw_po  pout   0 30f

* ------------------------------------------------------------------------------
* Code and trim words through kit buffers
* ------------------------------------------------------------------------------

.include $ROOT/benches/dac_words.inc

* ------------------------------------------------------------------------------
* DAC under test, gate held high, out held at 0.85 V
* ------------------------------------------------------------------------------

xsdac  vddd 0 vdd vdd code6 code5 code4 code3 code2 code1 code0
+      trim5 trim4 trim3 trim2 trim1 trim0 dacref sout dac
vsout  sout 0 0.85
cw_so  sout 0 30f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1

.include $ROOT/benches/dac_sweep.inc
.endc

.end
