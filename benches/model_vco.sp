model vco: ring frequency per band and control voltage
* ==============================================================================
* model_vco.sp    ring tuning points for the loop model
* ==============================================================================

* model.sh puts the corner's models and cells ahead of this deck and fills in
* the instances, the supply and the bands that this deck runs: from
* BANDFIRST, every BANDSTEP-th up to band 15.
.option method=trap
* Operating points end in gmin stepping, so the plain Newton try is skipped
.options klu itl1=400 itl2=50 noopiter

* ------------------------------------------------------------------------------
* Supplies, bias and control voltage
* ------------------------------------------------------------------------------

vdut  vdd   0 @VDD@
vaux  vdda  0 @VDD@
vpd   pdset 0 0
xpd   pdset 0 0 vdda vdda pd sky130_fd_sc_hd__clkbuf_4
@BIAS@
cwnb  nb    0 20f

vctl  vset  0 0.85
* Time as a voltage for the stops, which on time itself would set breakpoints
* and move the steps
vtime clock 0 pwl(0 0 1 1)
xrctl vset  vctrl 0 sky130_fd_pr__res_high_po w=0.69 l=1.0 mult=1 m=1    $ 1 kOhm source
cwctl vctrl 0 30f

* ------------------------------------------------------------------------------
* Static controls through kit buffers
* ------------------------------------------------------------------------------

ven   enset 0 pwl(0 0 0.2n 0 0.3n @VDD@)
vb3   b3set 0 0
vb2   b2set 0 0
vb1   b1set 0 0
vb0   b0set 0 0
xen   enset 0 0 vdda vdda en    sky130_fd_sc_hd__clkbuf_4
xb3   b3set 0 0 vdda vdda band3 sky130_fd_sc_hd__clkbuf_4
xb2   b2set 0 0 vdda vdda band2 sky130_fd_sc_hd__clkbuf_4
xb1   b1set 0 0 vdda vdda band1 sky130_fd_sc_hd__clkbuf_4
xb0   b0set 0 0 vdda vdda band0 sky130_fd_sc_hd__clkbuf_4

* ------------------------------------------------------------------------------
* Ring and its two output buffers
* ------------------------------------------------------------------------------

@VCO@
cwp   outp  0 20f
cwn   outn  0 20f
@OUTBUF_O@
xload clko 0 0 vdda vdda clkl sky130_fd_sc_hd__clkbuf_16
cwo   clko  0 50f
@OUTBUF_D@
cwd   clkd  0 20f

.control
set num_threads=1
save outp outn clock
let vhigh  = @VDD@
let tlong  = 400e-9
let fnow   = 0
let tper   = 0
let tstop  = 0
let tmax   = 0
let rises  = 0
let last   = 0
let before = 0
let short  = 0
let swing  = 0

* Frequency is the mean of three periods of outp - outn after 3 ns. The
* step limit is a 40th of the period of the band's previous point, and the
* run is bounded at 3.3 ns and 4.6 of those periods. A run with fewer than
* four rising crossings is repeated at twice the length, up to tlong, with
* its step set from the crossings it did see, because the slowest bands at ss
* and -40 C need over 40 ns at the lowest vctrl. A ring still short of four
* crossings at tlong gives no tuning point but a vco_stopped line with its
* crossings and its swing over the last 100 ns.
*
* The frequency moves by up to 0.7% with the step limit, so the limit is
* kept as it was. The first run of each point stops as soon as it has its
* four crossings, checked from 3.3 ns and 3.2 guessed periods on every 0.3
* of one, since the bound runs 1.3 to 2.7 periods too long. The guess is the
* period of the deck's previous band at the same voltage, a little longer
* than this band's, or the bound's period in the first band.
let guess = vector(3)*0
let band = @BANDFIRST@
while band < 16
  let rest = band
  let bit3 = floor(rest/8)
  let rest = rest - 8*bit3
  let bit2 = floor(rest/4)
  let rest = rest - 4*bit2
  let bit1 = floor(rest/2)
  let bit0 = rest - 2*bit1
  let v3 = bit3*vhigh
  let v2 = bit2*vhigh
  let v1 = bit1*vhigh
  let v0 = bit0*vhigh
  alter vb3 dc = $&v3
  alter vb2 dc = $&v2
  alter vb1 dc = $&v1
  alter vb0 dc = $&v0

  let tper = 6e-9
  let point = 0
  foreach vc @VOLTS@
    alter vctl dc = $vc
    let tstop = 3.3e-9 + 4.6*tper
    let tmax  = tper/40
    let tguess = tper
    if guess[point] > 0
      let tguess = guess[point]
    end
    let tcheck = 3.3e-9 + 3.2*tguess
    if tcheck > tstop
      let tcheck = tstop
    end
    let staged = 1
    let short = 1
    while short > 0
      if staged > 0
        * the bounded run in stages
        let staged = 0
        delete all
        stop when v(clock) > $&tcheck
        tran $&tmax $&tstop 0 $&tmax
        let rises = 0
        while rises < 4
          * crossings wholly after 3 ns and short of the last two
          * intervals, so that the measurements below find the fourth
          let vd     = v(outp) - v(outn)
          let last   = length(vd) - 3
          let before = last - 1
          let now    = vd[1,$&last] gt 0
          let was    = vd[0,$&before] gt 0
          let late   = time[0,$&before] gt 3e-9
          let rises  = floor(mean((now gt was)*late)*last + 0.5)
          if rises < 4
            let final = length(time) - 1
            if time[final] >= tstop - tmax/100
              break
            end
            let tcheck = tcheck + 0.3*tguess
            delete all
            if tcheck < tstop
              stop when v(clock) > $&tcheck
            else
              let tcheck = tstop
            end
            resume
          end
        end
        delete all
      else
        tran $&tmax $&tstop 0 $&tmax
      end

      * rising crossings after 3 ns
      let vd     = v(outp) - v(outn)
      let last   = length(vd) - 1
      let before = last - 1
      let now    = vd[1,$&last] gt 0
      let was    = vd[0,$&before] gt 0
      let late   = time[1,$&last] gt 3e-9
      let rises  = floor(mean((now gt was)*late)*last + 0.5)

      if rises >= 4
        let short = 0
      else
        if tstop >= tlong
          let short = 0
        else
          if rises >= 2
            meas tran tfirst when vd=0 rise=1 td=3n
            meas tran tsecond when vd=0 rise=2 td=3n
            let tmax = (tsecond - tfirst)/40
          end
          let tstop = 2*tstop
          if tstop > tlong
            let tstop = tlong
          end
          destroy all
        end
      end
    end

    if rises >= 4
      * a failed meas keeps its old value
      let ta = -1
      let tb = -1
      meas tran ta when vd=0 rise=1 td=3n
      meas tran tb when vd=0 rise=4 td=3n
      if ta < 3e-9 | tb <= ta
        echo "vco_error: band $&band at $vc V lacks the crossings it counted"
        quit 1
      end
      let fnow = 3/(tb - ta)
      let tper = 1.1/fnow
      echo "vco_point $&band $vc $&fnow"
      let guess[point] = 1/fnow
    else
      let from = tstop - 100e-9
      meas tran vdtop max vd from=$&from to=$&tstop
      meas tran vdbottom min vd from=$&from to=$&tstop
      let swing = vdtop - vdbottom
      echo "vco_stopped $&band $vc rises $&rises swing $&swing"
    end
    destroy all
    let point = point + 1
  end
  let band = band + @BANDSTEP@
end
.endc
.end
