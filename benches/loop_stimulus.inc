* ==============================================================================
* loop_stimulus.inc    supplies, reference and settings of the loop decks
* ==============================================================================

* The runner sets the parameters tref0, ten, trst, tstep, dacen and vstart.

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

* A cold start ramps the supplies up from vstart = 0 in 10 ns. A run started
* in lock sets vstart to vdd, because under uic a preset node rides up with
* the supply through its capacitance to vdd.
vsup vdd 0 pwl(0 {vstart} 10n {vdd})
vext vext 0 pwl(0 {vstart} 10n {vdd})
vgnd vss 0 0
vref refsrc 0 pulse(0 {vdd} {tref0} 100p 100p 9.9n 20n)
xrefbuf refsrc vss vss vext vext ref sky130_fd_sc_hd__clkbuf_4
cwref ref vss 50f

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* rst_n falls after power-up so that the logic sees a reset edge
vrstsrc rstsrc 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0 {trst} 0 {trst+100p} {vdd})
xrstbuf rstsrc vss vss vext vext rst_n sky130_fd_sc_hd__buf_2
vstepsrc stepsrc 0 pwl(0 0 {tstep} 0 {tstep+100p} {vdd})
xstepbuf stepsrc vss vss vext vext step sky130_fd_sc_hd__buf_2
* en starts the ring and the pump at ten, with the bias already running; a
* run started in lock has en high from the start (vstart = vdd)
vensrc ensrc 0 pwl(0 {vstart} {ten} {vstart} {ten+100p} {vdd})
xenbuf ensrc vss vss vext vext en sky130_fd_sc_hd__buf_2
vdacen dacsrc 0 {dacen*vdd}
xdacbuf dacsrc vss vss vext vext dacen sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Logic bridges
* ------------------------------------------------------------------------------

* One threshold at half the supply, so no x reaches the logic
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
