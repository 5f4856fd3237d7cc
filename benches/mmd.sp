mmd testbench
* ==============================================================================
* mmd.sp    divider counts, fixed and changed every cycle at 1.1 GHz
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/divcell.spice
.include $ROOT/spice/mmd.spice
.include $ROOT/benches/mmd_stimulus.inc

.param vdd    = 1.8
.param period = {1/1.1e9}
.option method=trap

vdd   vdd  0 {vdd}
vhalf half 0 {vdd/2}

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

.tran 100p {stop_ns*1n}

.control
set num_threads=1
run

let vmid   = v(half)[0]
let tclk   = 1/1.1e9
let tv     = time
let dv     = v(div)
let cv     = v(clk)
let npts   = length(tv)

* div edges, clk-to-div delay, switched-out cells away from their start
let edge   = vector(200)*0
let word   = vector(200)*0
let nedge  = 0
let lastclk = 0
let dmax   = 0
let leaks  = 0
let pending = 0
let tword  = 0
let i = 1
while i lt npts
  if cv[i-1] lt vmid
    if cv[i] ge vmid
      let lastclk = tv[i-1] + (vmid - cv[i-1])*(tv[i]-tv[i-1])/(cv[i]-cv[i-1])
    end
  end
  if dv[i-1] lt vmid
    if dv[i] ge vmid
      let tcross = tv[i-1] + (vmid - dv[i-1])*(tv[i]-tv[i-1])/(dv[i]-dv[i-1])
      let edge[nedge] = tcross
      let delay = tcross - lastclk
      if nedge gt 0
        if delay gt dmax
          let dmax = delay
        end
      end
      if v(xdut.use2)[i] lt vmid
        if v(xdut.f2)[i] lt vmid
          let leaks = leaks + 1
        end
      end
      if v(xdut.q4)[i] lt vmid
        if v(xdut.f3)[i] lt vmid
          let leaks = leaks + 1
        end
      end
      let nedge = nedge + 1
      let pending = 1
      let tword = tcross + 2n
    end
  end
  if pending gt 0
    if tv[i] ge tword
      let word[nedge-1] = 16*(v(p4)[i] gt vmid) + 8*(v(p3)[i] gt vmid) + 4*(v(p2)[i] gt vmid) + 2*(v(p1)[i] gt vmid) + (v(p0)[i] gt vmid)
      let pending = 0
    end
  end
  let i = i + 1
end

* counts; the first cycle follows start-up and is not checked
let count  = vector(17)*0
let errors = 0
let checked = 0
let k = 1
while k lt nedge - 1
  let n = floor((edge[k+1] - edge[k])/tclk + 0.5)
  let modulus = word[k]
  if modulus eq word[k-1]
    if count[modulus] eq 0
      let count[modulus] = n
    end
  end
  if n ne modulus
    let errors = errors + 1
  end
  let checked = checked + 1
  let k = k + 1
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
let clk_to_div_ps = dmax*1e12
echo "pairs_checked = $&checked"
echo "pair_errors = $&errors"
echo "bypass_leaks = $&leaks"
echo "clk_to_div_ps = $&clk_to_div_ps"
.endc

.end
