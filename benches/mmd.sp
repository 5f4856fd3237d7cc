mmd testbench
* ==============================================================================
* mmd.sp    divider counts with the modulus changed every cycle
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/divcell.spice
.include $ROOT/spice/mmd.spice
.include $ROOT/benches/mmd_stimulus.inc

* clock at the fastest band of the corner, told by its supply
* 1.25 GHz at ff (1.89 V), 1.0 GHz at tt (1.8 V), 0.8 GHz at ss (1.71 V)
.param vdd    = 1.8
.param fclk   = {vdd > 1.85 ? 1.25e9 : (vdd < 1.75 ? 0.8e9 : 1.0e9)}
.param period = {1/fclk}
* KLU and device bypass, which skips the flops that are not switching at a
* step, together cut the run time by about half.
.option method=trap klu bypass=1

vdd   vdd  0 {vdd}
vhalf half 0 {vdd/2}
vper  per  0 {period}
vwords nwords 0 {words}
vlead  nlead  0 {lead_in}

* clk from a CMOS buffer
vclk    clksrc 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
Xclkbuf clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
cclk    clk 0 20f

* modulus word through the logic's output buffers
Xbuf4 psrc4 0 0 vdd vdd p4 sky130_fd_sc_hd__buf_1
Xbuf3 psrc3 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_1
Xbuf2 psrc2 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_1
Xbuf1 psrc1 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_1
Xbuf0 psrc0 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_1
cp4 p4 0 20f
cp3 p3 0 20f
cp2 p2 0 20f
cp1 p1 0 20f
cp0 p0 0 20f

Xdut vdd 0 clk p4 p3 p2 p1 p0 div mmd

* div load: PFD flip-flop clock, wire (the logic bridge input draws nothing)
Xpfd div vdd vdd 0 0 vdd vdd pfdq sky130_fd_sc_hd__dfrtp_1
cdiv div 0 20f

.save v(clk) v(div) v(p4) v(p3) v(p2) v(p1) v(p0) v(half) v(per) v(nwords) v(nlead)
+ v(xdut.use2) v(xdut.q4) v(xdut.f2) v(xdut.f3)
+ v(xdut.xcell2.swallow) v(xdut.xcell2.held) v(xdut.xcell3.swallow) v(xdut.xcell3.held)
* The 20 ps cap holds the div edges' timing to a fraction of a picosecond.
* With the default cap of 100 ps the measured clock-to-div delay moved by
* 37 ps from edge to edge, all of it interpolation between time points.
.tran 100p {stop_periods*period} 0 20p

.control
set num_threads=1
* The word ring's code models would tighten trtol to 1; 7 is the default of a
* deck without them.
set xtrtol=7
run

let vmid   = v(half)[0]
let tclk   = v(per)[0]
let words  = v(nwords)[0]
let lead_in = v(nlead)[0]

* clk edges are evenly spaced, so the last one before a div edge is computed
meas tran tclk0 when v(clk)=$&vmid rise=1

* div edges; the lead-in follows start-up and is not checked
let above  = v(div) gt vmid
let npts   = length(above)
let nrise  = mean(above[1,npts-1]*(1 - above[0,npts-2]))*(npts-1)
let nedge  = floor(nrise + 0.5)
echo "div_edges = $&nedge"
if nedge lt words
  echo "mmd: $&nedge div edges, $&words expected"
end
let edge   = vector(nedge + 1)*0
let k = 1
while k le nedge
  meas tran trise when v(div)=$&vmid rise=$&k
  let edge[k] = trise
  let k = k + 1
end

* counts against the word held through each cycle, bypassed cells at each edge
let count   = vector(17)*0
let errors  = 0
let checked = 0
let leaks   = 0
let dmax    = 0
let dmin    = 1
let hmax    = 0
let hmin    = 100
let k = lead_in
while k lt nedge
  let tnext = edge[k+1]
  let tword = tnext - tclk/2
  meas tran b4 find v(p4) at=$&tword
  meas tran b3 find v(p3) at=$&tword
  meas tran b2 find v(p2) at=$&tword
  meas tran b1 find v(p1) at=$&tword
  meas tran b0 find v(p0) at=$&tword
  let word = 16*(b4 gt vmid) + 8*(b3 gt vmid) + 4*(b2 gt vmid) + 2*(b1 gt vmid) + (b0 gt vmid)
  let n = floor((tnext - edge[k])/tclk + 0.5)
  if n ne word
    let errors = errors + 1
    echo "mmd: cycle $&k counted $&n, word $&word"
  end
  if word ge 6
    if word le 16
      if count[word] eq 0
        let count[word] = n
      end
    end
  end
  let checked = checked + 1

  let tk = edge[k]
  meas tran use2 find v(xdut.use2) at=$&tk
  meas tran use3 find v(xdut.q4) at=$&tk
  meas tran f2 find v(xdut.f2) at=$&tk
  meas tran s2 find v(xdut.xcell2.swallow) at=$&tk
  meas tran h2 find v(xdut.xcell2.held) at=$&tk
  meas tran f3 find v(xdut.f3) at=$&tk
  meas tran s3 find v(xdut.xcell3.swallow) at=$&tk
  meas tran h3 find v(xdut.xcell3.held) at=$&tk
  if use2 lt vmid
    let leaks = leaks + (f2 lt vmid) + (s2 gt vmid) + (h2 gt vmid)
  end
  if use3 lt vmid
    let leaks = leaks + (f3 lt vmid) + (s3 gt vmid) + (h3 gt vmid)
  end

  let delay = tk - tclk0 - floor((tk - tclk0)/tclk)*tclk
  if delay gt dmax
    let dmax = delay
  end
  if delay lt dmin
    let dmin = delay
  end
  meas tran tfall when v(div)=$&vmid fall=1 td=$&tk
  let high = (tfall - tk)/tclk
  if high gt hmax
    let hmax = high
  end
  if high lt hmin
    let hmin = high
  end
  let k = k + 1
end
let missing = words - nedge
if missing gt 0
  let errors = errors + missing
end

let m = 6
while m le 16
  let value = count[m]
  if m lt 10
    echo "count_m0$&m = $&value"
  else
    echo "count_m$&m = $&value"
  end
  let m = m + 1
end
let fclk_mhz = 1e-6/tclk
let clk_to_div_ps = dmax*1e12
let clk_to_div_min_ps = dmin*1e12
echo "fclk_mhz = $&fclk_mhz"
echo "pairs_checked = $&checked"
echo "pair_errors = $&errors"
echo "bypass_leaks = $&leaks"
echo "clk_to_div_ps = $&clk_to_div_ps"
echo "clk_to_div_min_ps = $&clk_to_div_min_ps"
let window_periods = 4 - dmax/tclk
echo "div_high_periods = $&hmin"
echo "div_high_max_periods = $&hmax"
echo "word_window_periods = $&window_periods"
rusage time
.endc

.end
