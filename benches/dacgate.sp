dacgate testbench
* ==============================================================================
* dacgate.sp    gate, code load and lock window at 700 and 350 MHz
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/dacgate.spice
.include ../spice/divcell.spice
.include ../spice/dac.spice
.include $ROOT/spice/mmd.spice

.param vdd    = 1.8
.param period = {1/700e6}
* KLU and device bypass, which skips the flip-flops that are not switching at
* a step, together cut the run time by about half.
.option method=trap klu bypass=1

vdd   vdd  0 {vdd}
vhalf half 0 {vdd/2}
vper  per  0 {period}

* clk from a CMOS buffer, shared by the divider and the gate
vclk    clksrc 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
Xclkbuf clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
cclk    clk 0 20f

* div from the divider at its shortest modulus, 6
Xmmd    vdd 0 clk 0 0 vdd vdd 0 div mmd
Xpfd    div vdd vdd 0 0 vdd vdd pfdq sky130_fd_sc_hd__dfrtp_1
cdiv    div 0 20f

* next from a stand-in for the logic, a counter that steps 2 ns after each div
* edge, through bridges and the logic's output buffers
adiv    [div] [divd] div_in
a0      nq0 divd NULL NULL q0 nq0 bit_first
a1      nq1 nq0  NULL NULL q1 nq1 bit_ripple
a2      nq2 nq1  NULL NULL q2 nq2 bit_ripple
a3      nq3 nq2  NULL NULL q3 nq3 bit_ripple
a4      nq4 nq3  NULL NULL q4 nq4 bit_ripple
a5      nq5 nq4  NULL NULL q5 nq5 bit_ripple
a6      nq6 nq5  NULL NULL q6 nq6 bit_ripple
aout    [q6 q5 q4 q3 q2 q1 q0] [ns6 ns5 ns4 ns3 ns2 ns1 ns0] next_out
* Every XSPICE delay left at its default would add 1 ns, so all are set.
.model div_in     adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)
.model bit_first  d_dff(clk_delay=2n set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model bit_ripple d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model next_out   dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
Xbuf6 ns6 0 0 vdd vdd next6 sky130_fd_sc_hd__buf_1
Xbuf5 ns5 0 0 vdd vdd next5 sky130_fd_sc_hd__buf_1
Xbuf4 ns4 0 0 vdd vdd next4 sky130_fd_sc_hd__buf_1
Xbuf3 ns3 0 0 vdd vdd next3 sky130_fd_sc_hd__buf_1
Xbuf2 ns2 0 0 vdd vdd next2 sky130_fd_sc_hd__buf_1
Xbuf1 ns1 0 0 vdd vdd next1 sky130_fd_sc_hd__buf_1
Xbuf0 ns0 0 0 vdd vdd next0 sky130_fd_sc_hd__buf_1
cn6 next6 0 20f
cn5 next5 0 20f
cn4 next4 0 20f
cn3 next3 0 20f
cn2 next2 0 20f
cn1 next1 0 20f
cn0 next0 0 20f

Xdut vdd 0 clk div next6 next5 next4 next3 next2 next1 next0
+    gate win code6 code5 code4 code3 code2 code1 code0 dacgate

* load: the DAC itself, enabled at trim 32, output held at mid-rail
Xdac  vdd 0 vdd gate code6 code5 code4 code3 code2 code1 code0
+     vdd 0 0 0 0 0 dacref dacout dac
Xref  dacref dacref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref  dacref 0 10u
vout  dacout 0 0.85
cg  gate  0 20f
cc6 code6 0 20f
cc5 code5 0 20f
cc4 code4 0 20f
cc3 code3 0 20f
cc2 code2 0 20f
cc1 code1 0 20f
cc0 code0 0 20f

.save v(half) v(per) v(div) v(gate) v(win)
+ v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(next6) v(next5) v(next4) v(next3) v(next2) v(next1) v(next0)

.control
set num_threads=1
* The counter's code models would tighten trtol to 1. At 3 the run takes two
* thirds of the time points and every edge stays within 25 ps of a run at 1.
set xtrtol=3

let checks       = 8
let worst_width  = 1
let worst_setup  = 1
let worst_hold   = 1
let worst_margin = 1
let worst_rise   = 0
let all_errors   = 0
let all_checked  = 0
let pass = 0
while pass lt 2

  * 700 MHz, then 350 MHz; reset after alterparam reloads the circuit, so
  * both passes start from power-up
  if pass eq 0
    tran 100p 92n
  else
    alterparam period = 2.857143e-09
    reset
    tran 100p 180n
  end
  rusage time
  let vmid  = v(half)[0]
  let tclk  = v(per)[0]
  let tstop = time[length(time) - 1]

  * div edges
  let above = v(div) gt vmid
  let npts  = length(above)
  let nrise = mean(above[1,npts-1]*(1 - above[0,npts-2]))*(npts-1)
  let nedge = floor(nrise + 0.5)
  let edge  = vector(nedge + 1)*0
  let k = 1
  while k le nedge
    meas tran trise when v(div)=$&vmid rise=$&k
    let edge[k] = trise
    let k = k + 1
  end

  * The divider runs on its power-up word until it takes its own on the fourth
  * clk edge, and its start-up cycles can be too short for the code load on
  * that edge (4 and then 2 periods at tt). The checks take the 8 edges from
  * the first one that ends a cycle of six periods or more.
  let first = 0
  let k = 2
  while k le nedge
    if first eq 0
      if edge[k] - edge[k-1] gt 5.5*tclk
        let first = k
      end
    end
    let k = k + 1
  end
  if first eq 0
    let first = nedge + 1
  end

  let width    = 0
  let delay    = 0
  let setup    = 1
  let hold     = 1
  let margin   = 1
  let shortest = 10
  let errors   = 0
  let checked  = 0
  let k = first
  while k le nedge
    let tdiv = edge[k]
    if checked lt checks
      if tdiv + 5*tclk lt tstop

        * gate, window and the previous gate
        meas tran grise when v(gate)=$&vmid rise=1 td=$&tdiv
        meas tran gfall when v(gate)=$&vmid fall=1 td=$&grise
        let tearly = tdiv - tclk/2
        let tprev  = edge[k-1]
        meas tran wrise when v(win)=$&vmid rise=1 td=$&tearly
        meas tran wfall when v(win)=$&vmid fall=1 td=$&tdiv
        meas tran pfall when v(gate)=$&vmid fall=1 td=$&tprev
        let width = width + gfall - grise
        let delay = delay + grise - tdiv
        let open  = wfall - tdiv
        if open - 2.1*tclk - 1e-9 lt margin
          let margin = open - 2.1*tclk - 1e-9
        end
        if open lt shortest
          let shortest = open
        end
        if wrise - tdiv gt worst_rise
          let worst_rise = wrise - tdiv
        end

        * code against next, and code changes on either side of the gate
        let tload   = tdiv + 5*tclk
        let last    = 0
        let soonest = 1
        let b = 0
        while b lt 7
          meas tran before find v(code$&b) at=$&pfall
          meas tran atrise find v(code$&b) at=$&grise
          meas tran atfall find v(code$&b) at=$&gfall
          meas tran after  find v(code$&b) at=$&tload
          meas tran wanted find v(next$&b) at=$&grise
          if (atrise gt vmid) ne (wanted gt vmid)
            let errors = errors + 1
            echo "dacgate: code bit $&b wrong at the gate of $&tdiv s"
          end
          if (atfall gt vmid) ne (atrise gt vmid)
            let errors = errors + 1
            echo "dacgate: code bit $&b changed inside the gate of $&tdiv s"
          end
          if (before gt vmid) ne (atrise gt vmid)
            meas tran change when v(code$&b)=$&vmid cross=1 td=$&pfall
            if change gt last
              let last = change
            end
          end
          if (after gt vmid) ne (atfall gt vmid)
            meas tran change when v(code$&b)=$&vmid cross=1 td=$&gfall
            if change lt soonest
              let soonest = change
            end
          end
          let b = b + 1
        end
        if last gt 0
          if grise - last lt setup
            let setup = grise - last
          end
        end
        if soonest lt 1
          if soonest - gfall lt hold
            let hold = soonest - gfall
          end
        end
        let checked = checked + 1
      end
    end
    let k = k + 1
  end
  if checked lt checks
    let errors = errors + checks - checked
    echo "dacgate: $&checked div edges checked, $&checks expected"
  end
  if checked eq 0
    let setup  = -1
    let hold   = -1
    let margin = -1
  end

  * figures of the pass
  let count         = checked + (checked eq 0)
  let width_ps      = width/count*1e12
  let width_periods = width/count/tclk
  let delay_ps      = delay/count*1e12
  let open_periods  = shortest/tclk
  if pass eq 0
    echo "gate_width_700mhz_ps = $&width_ps"
    echo "gate_width_700mhz_periods = $&width_periods"
    echo "div_to_gate_700mhz_ps = $&delay_ps"
    echo "window_700mhz_periods = $&open_periods"
  else
    echo "gate_width_350mhz_ps = $&width_ps"
    echo "gate_width_350mhz_periods = $&width_periods"
    echo "div_to_gate_350mhz_ps = $&delay_ps"
    echo "window_350mhz_periods = $&open_periods"
  end
  if abs(width_periods - 1) gt abs(worst_width - 1)
    let worst_width = width_periods
  end
  if setup lt worst_setup
    let worst_setup = setup
  end
  if hold lt worst_hold
    let worst_hold = hold
  end
  if margin lt worst_margin
    let worst_margin = margin
  end
  let all_errors  = all_errors + errors
  let all_checked = all_checked + checked
  let pass = pass + 1
end

let setup_margin_ps  = worst_setup*1e12
let hold_margin_ps   = worst_hold*1e12
let window_margin_ps = worst_margin*1e12
let div_to_win_ps    = worst_rise*1e12
echo "gate_width_periods = $&worst_width"
echo "setup_margin_ps = $&setup_margin_ps"
echo "hold_margin_ps = $&hold_margin_ps"
echo "window_margin_ps = $&window_margin_ps"
echo "div_to_win_ps = $&div_to_win_ps"
echo "load_errors = $&all_errors"
echo "loads_checked = $&all_checked"
.endc

.end
