ladfrac modulator logic through d_cosim, 200 clk edges
* ==============================================================================
* cosim_check.sp    verilated modulator logic under ngspice
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.option method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* ------------------------------------------------------------------------------
* Stimulus through kit buffers
* ------------------------------------------------------------------------------

* The clock source leads by the buffer delay, so the rising edges reach the
* bridge near 10 ns + 20 ns (k - 1). Reset and step follow the schedule of
* tests/logic/loop_logic_tb.sv.
vclk  clk_src  0 pulse(0 {vdd} 9.9n 100p 100p 9.9n 20n)
vrst  rst_src  0 pwl(0 {vdd} 1n {vdd} 1.1n 0 4n 0 4.1n {vdd})
vstep step_src 0 pwl(0 0 2000n 0 2000.1n {vdd})

xclk  clk_src  vss vss vdd vdd clk   sky130_fd_sc_hd__clkbuf_4
xrst  rst_src  vss vss vdd vdd rst_n sky130_fd_sc_hd__clkbuf_4
xstep step_src vss vss vdd vdd step  sky130_fd_sc_hd__clkbuf_4

cclk  clk   vss 20f
crst  rst_n vss 20f
cstep step  vss 20f

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

* The library path is taken relative to the folder that ngspice is started
* in (the project root), not to this deck. The model's output delay (1 ns by
* default) stands for the logic's 600 ps clock-to-output delay. The bridge
* has one threshold, since a level between two thresholds reaches the logic
* as x and makes one edge two.
abridge [clk rst_n step] [d_clk d_rst_n d_step] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

alogic [d_clk d_rst_n d_step]
+      [d_p4 d_p3 d_p2 d_p1 d_p0 d_next6 d_next5 d_next4 d_next3 d_next2 d_next1 d_next0]
+      loop_logic
.model loop_logic d_cosim simulation="build/logic/loop/loop_logic.so" delay=600p

aout [d_p4 d_p3 d_p2 d_p1 d_p0 d_next6 d_next5 d_next4 d_next3 d_next2 d_next1 d_next0]
+    [a_p4 a_p3 a_p2 a_p1 a_p0 a_next6 a_next5 a_next4 a_next3 a_next2 a_next1 a_next0]
+    to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p

* ------------------------------------------------------------------------------
* Output buffers and loads
* ------------------------------------------------------------------------------

* Each bit drives a kit inverter as the stand-in for the next block's input,
* plus the 20 fF wire load.
.subckt logic_bit in out vdd vss
xbuf  in  vss vss vdd vdd out  sky130_fd_sc_hd__buf_2
xload out vss vss vdd vdd load sky130_fd_sc_hd__inv_1
cwire out vss 20f
.ends

xp4    a_p4    p4    vdd vss logic_bit
xp3    a_p3    p3    vdd vss logic_bit
xp2    a_p2    p2    vdd vss logic_bit
xp1    a_p1    p1    vdd vss logic_bit
xp0    a_p0    p0    vdd vss logic_bit
xnext6 a_next6 next6 vdd vss logic_bit
xnext5 a_next5 next5 vdd vss logic_bit
xnext4 a_next4 next4 vdd vss logic_bit
xnext3 a_next3 next3 vdd vss logic_bit
xnext2 a_next2 next2 vdd vss logic_bit
xnext1 a_next1 next1 vdd vss logic_bit
xnext0 a_next0 next0 vdd vss logic_bit

* ------------------------------------------------------------------------------
* Run and decode
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 1n 4005n

* bits read at 0.45 V and at 1.35 V, which differ while a bit is undefined
let plow     = 16*(v(p4) gt 0.45) + 8*(v(p3) gt 0.45) + 4*(v(p2) gt 0.45)
+            + 2*(v(p1) gt 0.45) + (v(p0) gt 0.45)
let phigh    = 16*(v(p4) gt 1.35) + 8*(v(p3) gt 1.35) + 4*(v(p2) gt 1.35)
+            + 2*(v(p1) gt 1.35) + (v(p0) gt 1.35)
let nextlow  = 64*(v(next6) gt 0.45) + 32*(v(next5) gt 0.45) + 16*(v(next4) gt 0.45)
+            + 8*(v(next3) gt 0.45) + 4*(v(next2) gt 0.45) + 2*(v(next1) gt 0.45)
+            + (v(next0) gt 0.45)
let nexthigh = 64*(v(next6) gt 1.35) + 32*(v(next5) gt 1.35) + 16*(v(next4) gt 1.35)
+            + 8*(v(next3) gt 1.35) + 4*(v(next2) gt 1.35) + 2*(v(next1) gt 1.35)
+            + (v(next0) gt 1.35)

* edge 2 moves p from 13 to 15, so p1 rises
meas tran clk_to_p1 trig v(clk) val=0.9 rise=2 targ v(p1) val=0.9 rise=1
let clk_to_p1_ps = clk_to_p1*1e12
echo "clk_to_p1_ps = $&clk_to_p1_ps"

* words 10 ns after each rising edge, on the 1 ns grid of linearize
linearize plow phigh nextlow nexthigh
let k = 1
while k le 200
  let pread    = plow[20*k]
  let nextread = nextlow[20*k]
  if (pread eq phigh[20*k]) & (nextread eq nexthigh[20*k])
    echo "cycle $&k p $&pread next $&nextread"
  else
    echo "cycle $&k undefined"
  end
  if (k eq 1) | (k eq 101) | (k eq 200)
    echo "p_edge$&k = $&pread"
    echo "next_edge$&k = $&nextread"
  end
  let k = k + 1
end
.endc

.end
