* ==============================================================================
* pfd_b.spice    behavioural tristate PFD of XSPICE flip-flops
* ==============================================================================

.subckt pfd_b vdd vss ref div up upb dn dnb treset=400p
ain [ref div] [dref ddiv] bridge_in
ahi high pullup
aup high dref null rst dup dupb dff
adn high ddiv null rst ddn ddnb dff
aand [dup ddn] rst and_reset
aout [dup dupb ddn ddnb] [up upb dn dnb] bridge_out

.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model pullup d_pullup
.model dff d_dff clk_delay=100p reset_delay=100p rise_delay=1p fall_delay=1p
.model and_reset d_and rise_delay={treset} fall_delay=50p
.model bridge_out dac_bridge out_low=0 out_high=1.8 t_rise=50p t_fall=50p
.ends pfd_b
