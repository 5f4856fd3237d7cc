* ==============================================================================
* dac_words.inc    DAC code and trim words through kit buffers
* ==============================================================================

* The code word is a number split into bits here. A group index above zero
* adds code 2^(index - 1), so one sweep visits each group alone.
vcode  cnum 0 34
vgroup gnum 0 0
vtrim  tnum 0 32
bcode  cval 0 v = v(cnum) + (v(gnum) > 0.5 ? pow(2, floor(v(gnum) + 0.25) - 1) : 0)
bc6    c6_s 0 v = {vdd}*(floor((v(cval)+0.25)/64) - 2*floor((v(cval)+0.25)/128))
bc5    c5_s 0 v = {vdd}*(floor((v(cval)+0.25)/32) - 2*floor((v(cval)+0.25)/64))
bc4    c4_s 0 v = {vdd}*(floor((v(cval)+0.25)/16) - 2*floor((v(cval)+0.25)/32))
bc3    c3_s 0 v = {vdd}*(floor((v(cval)+0.25)/8)  - 2*floor((v(cval)+0.25)/16))
bc2    c2_s 0 v = {vdd}*(floor((v(cval)+0.25)/4)  - 2*floor((v(cval)+0.25)/8))
bc1    c1_s 0 v = {vdd}*(floor((v(cval)+0.25)/2)  - 2*floor((v(cval)+0.25)/4))
bc0    c0_s 0 v = {vdd}*(floor(v(cval)+0.25)      - 2*floor((v(cval)+0.25)/2))
xbc6   c6_s 0 0 vdd vdd code6 sky130_fd_sc_hd__clkbuf_4
xbc5   c5_s 0 0 vdd vdd code5 sky130_fd_sc_hd__clkbuf_4
xbc4   c4_s 0 0 vdd vdd code4 sky130_fd_sc_hd__clkbuf_4
xbc3   c3_s 0 0 vdd vdd code3 sky130_fd_sc_hd__clkbuf_4
xbc2   c2_s 0 0 vdd vdd code2 sky130_fd_sc_hd__clkbuf_4
xbc1   c1_s 0 0 vdd vdd code1 sky130_fd_sc_hd__clkbuf_4
xbc0   c0_s 0 0 vdd vdd code0 sky130_fd_sc_hd__clkbuf_4
cw_c6  code6 0 20f
cw_c5  code5 0 20f
cw_c4  code4 0 20f
cw_c3  code3 0 20f
cw_c2  code2 0 20f
cw_c1  code1 0 20f
cw_c0  code0 0 20f

btrim  tval 0 v = min(v(tnum), 63)
bt5    t5_s 0 v = {vdd}*(floor((v(tval)+0.25)/32) - 2*floor((v(tval)+0.25)/64))
bt4    t4_s 0 v = {vdd}*(floor((v(tval)+0.25)/16) - 2*floor((v(tval)+0.25)/32))
bt3    t3_s 0 v = {vdd}*(floor((v(tval)+0.25)/8)  - 2*floor((v(tval)+0.25)/16))
bt2    t2_s 0 v = {vdd}*(floor((v(tval)+0.25)/4)  - 2*floor((v(tval)+0.25)/8))
bt1    t1_s 0 v = {vdd}*(floor((v(tval)+0.25)/2)  - 2*floor((v(tval)+0.25)/4))
bt0    t0_s 0 v = {vdd}*(floor(v(tval)+0.25)      - 2*floor((v(tval)+0.25)/2))
xbt5   t5_s 0 0 vdd vdd trim5 sky130_fd_sc_hd__clkbuf_4
xbt4   t4_s 0 0 vdd vdd trim4 sky130_fd_sc_hd__clkbuf_4
xbt3   t3_s 0 0 vdd vdd trim3 sky130_fd_sc_hd__clkbuf_4
xbt2   t2_s 0 0 vdd vdd trim2 sky130_fd_sc_hd__clkbuf_4
xbt1   t1_s 0 0 vdd vdd trim1 sky130_fd_sc_hd__clkbuf_4
xbt0   t0_s 0 0 vdd vdd trim0 sky130_fd_sc_hd__clkbuf_4
cw_t5  trim5 0 20f
cw_t4  trim4 0 20f
cw_t3  trim3 0 20f
cw_t2  trim2 0 20f
cw_t1  trim1 0 20f
cw_t0  trim0 0 20f
