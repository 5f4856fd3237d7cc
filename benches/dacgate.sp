dacgate testbench
* ==============================================================================
* dacgate.sp    gate width and code timing at 700 and 350 MHz
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/dacgate.spice
.include ../spice/divcell.spice
.include ../spice/dac.spice
.include $ROOT/spice/mmd.spice

.param vdd    = 1.8
.param period = {1/700e6}
.option method=trap

vdd   vdd  0 {vdd}
vhalf half 0 {vdd/2}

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

.control
set num_threads=1
let worst_setup = 1
let worst_hold  = 1
let all_errors  = 0
let all_checked = 0
let worst_width = 1
let pass = 0
while pass lt 2
  if pass eq 0
    tran 100p 80n
  else
    alterparam period = 2.857143e-09
    reset
    tran 100p 150n
  end
  let vmid  = v(half)[0]
  let tv    = time
  let gv    = v(gate)
  let dv    = v(div)
  let cv    = 64*(v(code6) gt vmid) + 32*(v(code5) gt vmid) + 16*(v(code4) gt vmid) + 8*(v(code3) gt vmid) + 4*(v(code2) gt vmid) + 2*(v(code1) gt vmid) + (v(code0) gt vmid)
  let nv    = 64*(v(next6) gt vmid) + 32*(v(next5) gt vmid) + 16*(v(next4) gt vmid) + 8*(v(next3) gt vmid) + 4*(v(next2) gt vmid) + 2*(v(next1) gt vmid) + (v(next0) gt vmid)
  let npts  = length(tv)
  let nrise = 0
  let nfall = 0
  let rise  = 0
  let lastdiv  = 0
  let lastcode = 0
  let lastfall = 0
  let waiting  = 0
  let width    = 0
  let delay    = 0
  let setup    = 1
  let hold     = 1
  let errors   = 0
  let i = 1
  while i lt npts
    let t0 = tv[i-1]
    let t1 = tv[i]

    * div and gate edges; the first two pulses follow start-up and are skipped
    if dv[i-1] lt vmid
      if dv[i] ge vmid
        let lastdiv = t0 + (vmid - dv[i-1])*(t1 - t0)/(dv[i] - dv[i-1])
      end
    end
    if gv[i-1] lt vmid
      if gv[i] ge vmid
        let rise = t0 + (vmid - gv[i-1])*(t1 - t0)/(gv[i] - gv[i-1])
        if nrise gt 1
          let delay = delay + rise - lastdiv
          if rise - lastcode lt setup
            let setup = rise - lastcode
          end
          if cv[i] ne nv[i]
            let errors = errors + 1
          end
        end
        let nrise = nrise + 1
      end
    end
    if gv[i-1] ge vmid
      if gv[i] lt vmid
        let fall = t0 + (vmid - gv[i-1])*(t1 - t0)/(gv[i] - gv[i-1])
        if nrise gt 2
          let width = width + fall - rise
          let nfall = nfall + 1
          let lastfall = fall
          let waiting = 1
        end
      end
    end

    * code changes, at sample resolution
    if cv[i] ne cv[i-1]
      let lastcode = t1
      if waiting gt 0
        if t1 - lastfall lt hold
          let hold = t1 - lastfall
        end
        let waiting = 0
      end
    end
    let i = i + 1
  end

  if pass eq 0
    let tclk = 1/700e6
  else
    let tclk = 1/350e6
  end
  let width_ps = width/nfall*1e12
  let width_periods = width/nfall/tclk
  let delay_ps = delay/(nrise - 2)*1e12
  if pass eq 0
    echo "gate_width_700mhz_ps = $&width_ps"
    echo "gate_width_700mhz_periods = $&width_periods"
    echo "div_to_gate_700mhz_ps = $&delay_ps"
  else
    echo "gate_width_350mhz_ps = $&width_ps"
    echo "gate_width_350mhz_periods = $&width_periods"
    echo "div_to_gate_350mhz_ps = $&delay_ps"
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
  let all_errors = all_errors + errors
  let all_checked = all_checked + nrise - 2
  let pass = pass + 1
end

let setup_margin_ps = worst_setup*1e12
let hold_margin_ps = worst_hold*1e12
echo "gate_width_periods = $&worst_width"
echo "setup_margin_ps = $&setup_margin_ps"
echo "hold_margin_ps = $&hold_margin_ps"
echo "load_errors = $&all_errors"
echo "loads_checked = $&all_checked"
.endc

.end
