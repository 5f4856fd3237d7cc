* ==============================================================================
* dac_sweep.inc    DAC group sweep, INL and DNL over codes 1 to 67
* ==============================================================================

* Control lines, included inside a deck's .control block. Group currents at
* mid trim, gate held high. Every unit runs all the time and out is held, so
* a code's current is the sum of its groups' currents; codes 64 to 67 take
* group 6 with the group 5 that it borrows.
alter vcode dc = 0
dc vgroup 0 7 1
let igroup = i(vsout)
let gsum = igroup[1,7] - igroup[0]
let icode = vector(67)
let k = 0
while k lt 67
  let c = k + 1
  let b6 = floor(c/64)
  let b5 = floor(c/32) - 2*floor(c/64)
  let b4 = floor(c/16) - 2*floor(c/32)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b0 = c - 2*floor(c/2)
  let icode[k] = igroup[0] + b0*gsum[0] + b1*gsum[1] + b2*gsum[2] + b3*gsum[3] + b4*gsum[4] + b5*gsum[5] + b6*gsum[6]
  let k = k + 1
end
let codes = vector(67) + 1
let lsb = (icode[66] - icode[0])/66
let fit = icode[0] + (codes - 1)*lsb
let inl = (icode - fit)/lsb
let dnl = (icode[1,66] - icode[0,65])/lsb - 1
let iunit_na = lsb*1e9
let inl_max_lsb = vecmax(abs(inl))
let dnl_max_lsb = vecmax(abs(dnl))
echo "iunit_na = $&iunit_na"
echo "inl_max_lsb = $&inl_max_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
alter vcode dc = 34
