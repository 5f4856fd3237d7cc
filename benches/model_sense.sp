model sense: threshold of the sense flop at two trim codes
* ==============================================================================
* model_sense.sp    sense threshold and trim step for the loop model
* ==============================================================================

* model.sh puts the corner's models and cells ahead of this deck and fills in
* the instances and the supply.
.option method=trap
* Operating points end in gmin stepping, so the plain Newton try is skipped
.options itl1=400 itl2=50 noopiter


* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

vdd    vdd   0 @VDD@
vhalf  half  0 {@VDD@/2}
vref   refin 0 pulse(0 @VDD@ 2n 100p 100p 9.9n 20n)
xbufr  refin 0 0 vdd vdd ref  sky130_fd_sc_hd__clkbuf_4
xinvr  ref   0 0 vdd vdd refb sky130_fd_sc_hd__clkinv_2
cwref  ref   0 20f
cwrefb refb  0 20f

* ------------------------------------------------------------------------------
* Loop filter with its preset open, as in the sense trim
* ------------------------------------------------------------------------------
* The current source leaves iresid*R across the resistor and loads neither
* node.

vvpre  vpre  0 0.85
vpset  pset  0 0
xbufp  pset  0 0 vdd vdd preset sky130_fd_sc_hd__buf_1
@FILTER@
iresid vc1   vctrl 0
cwctl  vctrl 0 30f
cwvc1  vc1   0 20f
cwpre  vpre  0 20f

* ------------------------------------------------------------------------------
* Trim code through kit buffers
* ------------------------------------------------------------------------------

vt4    c4    0 0
vt3    c3    0 0
vt2    c2    0 0
vt1    c1    0 0
vt0    c0    0 0
xbuf4  c4    0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xbuf3  c3    0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xbuf2  c2    0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xbuf1  c1    0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xbuf0  c0    0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
cwt4   trim4 0 20f
cwt3   trim3 0 20f
cwt2   trim2 0 20f
cwt1   trim1 0 20f
cwt0   trim0 0 20f

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------

@SENSE@
xflop  q     0 0 vdd vdd qload sky130_fd_sc_hd__buf_1
cwq    q     0 20f

.control
set num_threads=1
save q half vctrl vc1
op
setplot const
let vmid   = 0
let vlow   = 0
let vhigh  = 0
let dlow   = 0
let dhigh  = 0
let dnow   = 0
let vtry   = 0
let ones   = 0
let cycle  = 0
let tsample = 0
let qsample = 0
let iter   = 0
let current = 0
let rnom   = 9.3e3

* Each trial runs four reference cycles, and q is the majority of the last
* three, read 9 ns after each falling reference edge. The threshold is found
* by bisection of the resistor voltage over +-6 mV.
foreach code 16 20
  let bits = $code
  let b4 = floor(bits/16)
  let bits = bits - 16*b4
  let b3 = floor(bits/8)
  let bits = bits - 8*b3
  let b2 = floor(bits/4)
  let bits = bits - 4*b2
  let b1 = floor(bits/2)
  let b0 = bits - 2*b1
  let v4 = b4*@VDD@
  let v3 = b3*@VDD@
  let v2 = b2*@VDD@
  let v1 = b1*@VDD@
  let v0 = b0*@VDD@
  alter vt4 dc = $&v4
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0

  let vlow  = -6e-3
  let vhigh = 6e-3
  let dlow  = -6e-3
  let dhigh = 6e-3
  let iter  = 0
  while iter < 7
    let vtry = (vlow + vhigh)/2
    let current = vtry/rnom
    alter iresid dc = $&current
    tran 20p 82n 0
    let vmid = v(half)[0]
    let dnow = v(vctrl)[0] - v(vc1)[0]
    let ones = 0
    let cycle = 1
    while cycle < 4
      let tsample = 21e-9 + 20e-9*cycle
      meas tran qsample find v(q) at=$&tsample
      if qsample > vmid
        let ones = ones + 1
      end
      let cycle = cycle + 1
    end
    if ones > 1
      let vhigh = vtry
      let dhigh = dnow
    else
      let vlow = vtry
      let dlow = dnow
    end
    destroy all
    let iter = iter + 1
  end
  let threshold = (dlow + dhigh)/2
  echo "sense_point $code $&threshold"
end
.endc
.end
