buffer bench: outbuf duty cycle, delay and supply current
* ==============================================================================
* buffer.sp    outbuf into clkbuf_16, 350 MHz to 1.1 GHz
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/outbuf.spice

.param vdd   = 1.8
.param fin   = 700e6
.param swing = 1.0
.option method=trap

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The load cell has its own supply, so vdut carries the buffer current alone.

vdut  vdd   0 {vdd}
vload vddl  0 {vdd}
vhalf half  0 {vdd/2}

* ------------------------------------------------------------------------------
* Ring outputs
* ------------------------------------------------------------------------------
* Complementary sines of 0.78 vdd peak to peak about vdd/2, scaled by swing.

vsp   srcp  0 sin({vdd/2} {0.39*vdd*swing}  {fin} 0 0 0)
vsn   srcn  0 sin({vdd/2} {-0.39*vdd*swing} {fin} 0 0 0)
xrp   srcp  inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0 mult=1 m=1   $ 1 kOhm
xrn   srcn  inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0 mult=1 m=1
cwp   inp   0 10f
cwn   inn   0 10f

* ------------------------------------------------------------------------------
* Buffer and load
* ------------------------------------------------------------------------------

xdut  vdd 0 inp inn out outbuf
cwo   out   0 50f
xload out 0 0 vddl vddl clk sky130_fd_sc_hd__clkbuf_16
cclk  clk   0 20f

.control
set num_threads=1
let worst     = 50
let duty_f    = vector(3)
let index     = 0
let delay_ps  = 0
let supply_ua = 0

foreach freq 350e6 700e6 1.1e9
  let dmax = 50
  foreach ratio 0.9 1.1 1.0
    alterparam fin = $freq
    alterparam swing = $ratio
    reset
    let nominal = $ratio
    let fnow    = $freq
    let period  = 1/fnow
    let tstep   = period/200
    let tstop   = 9*period
    let tsettle = 4*period
    tran $&tstep $&tstop 0
    let vmid = v(half)[0]
    let vd = v(inp)-v(inn)

    * duty over one cycle, period over three
    meas tran trise1 when v(out)=$&vmid rise=1 td=$&tsettle
    meas tran tfall1 when v(out)=$&vmid fall=1 td=$&trise1
    meas tran trise4 when v(out)=$&vmid rise=4 td=$&tsettle
    let duty = 100*(tfall1-trise1)/((trise4-trise1)/3)
    if abs(duty-50) > abs(dmax-50)
      let dmax = duty
    end

    * delay from the input crossing, and supply at nominal swing
    if nominal = 1
      meas tran tinr when vd=0 rise=1 td=$&tsettle
      meas tran toutr when v(out)=$&vmid rise=1 td=$&tinr
      meas tran tinf when vd=0 fall=1 td=$&tsettle
      meas tran toutf when v(out)=$&vmid fall=1 td=$&tinf
      meas tran isup avg i(vdut) from=$&trise1 to=$&trise4
      if fnow = 700e6
        let delay_ps  = 0.5e12*(toutr-tinr+toutf-tinf)
        let supply_ua = -1e6*isup
      end
    end
  end
  let duty_f[index] = dmax
  if abs(dmax-50) > abs(worst-50)
    let worst = dmax
  end
  let index = index+1
end

let d350  = duty_f[0]
let d700  = duty_f[1]
let d1100 = duty_f[2]
echo "duty_pct = $&worst"
echo "duty_350_pct = $&d350"
echo "duty_700_pct = $&d700"
echo "duty_1100_pct = $&d1100"
echo "delay_ps = $&delay_ps"
echo "supply_ua = $&supply_ua"
.endc

.end
