DAC DC transfer at IX held at 0.39 V

.include ../cells/fdsm_dac.spice

* Supplies and reference
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Iref iref 0 1u

* Code bits through kit buffers, decoded from one code source so that a DC sweep steps every code
* The sweep starts each point from the last one.
Vcode code 0 0
Bb0 b0 0 V = {vdd}*(floor(V(code)+0.5) - 2*floor((V(code)+0.5)/2))
Bb1 b1 0 V = {vdd}*(floor((V(code)+0.5)/2) - 2*floor((V(code)+0.5)/4))
Bb2 b2 0 V = {vdd}*(floor((V(code)+0.5)/4) - 2*floor((V(code)+0.5)/8))
Bb3 b3 0 V = {vdd}*(floor((V(code)+0.5)/8) - 2*floor((V(code)+0.5)/16))
Bb4 b4 0 V = {vdd}*(floor((V(code)+0.5)/16) - 2*floor((V(code)+0.5)/32))
Bb5 b5 0 V = {vdd}*(floor((V(code)+0.5)/32) - 2*floor((V(code)+0.5)/64))
Xbuf0 d0 b0 vlogic 0 sg13g2_buf_1
Xbuf1 d1 b1 vlogic 0 sg13g2_buf_1
Xbuf2 d2 b2 vlogic 0 sg13g2_buf_1
Xbuf3 d3 b3 vlogic 0 sg13g2_buf_1
Xbuf4 d4 b4 vlogic 0 sg13g2_buf_1
Xbuf5 d5 b5 vlogic 0 sg13g2_buf_1

Xdac iref vbp ix d0 d1 d2 d3 d4 d5 vdd 0 fdsm_dac

* IX held where the transconductor puts it at mid-scale
Vix ix 0 0.39

* Leak 1 pA/V from every node to ground, because without it Newton on the extracted array creeps
* at a few hundred iterations a point and every code falls back to gmin stepping.
.option rshunt=1e12

* KLU and 5 mV IX steps took this deck on the extracted array from 620 s to 253 s of CPU at tt
.option klu

* Start Newton near the diode's level, because from zero the 1 uA sink drives IREF
* to a spurious solution more than a hundred volts below ground.
.nodeset v(iref)=0.6 v(vbp)=0.6

.control
set num_threads=1
save i(Vix) v(vlogic)

* Keep results in the constants plot, because each analysis gets its own plot
let idac = vector(64)
let base = 0
let sat_margin_mv = 0

* Step through every code
dc Vcode 0 63 1
let const.idac = i(Vix)
destroy all

* Full scale, steps and carry
let i0_ua = idac[0]*1e6
let lsb_na = (idac[63] - idac[0])/63*1e9
let lsb = (idac[63] - idac[0])/63
let steps = (idac[1,63] - idac[0,62])/lsb
let dnl_worst_lsb = vecmax(abs(steps - 1))
let step_min_lsb = vecmin(steps)
let carry_31_32_lsb = steps[31]
let bit5_lsb = (idac[32] - idac[0])/lsb
print i0_ua lsb_na dnl_worst_lsb step_min_lsb carry_31_32_lsb bit5_lsb

* Saturation of I0 and of each bit over IX
* Each source is swept from IX = 0.3 V upwards, and its edge is the highest IX at which it
* still gives 99% of its current at 0.3 V. The margin is the edge's distance above 0.5 V, and
* it counts the steering switch's drop as well. A source's current only falls as IX rises,
* so the number of points above 99% gives the edge in 5 mV steps.
alter Vcode dc = 0
dc Vix 0.3 1 5m
let const.base = i(Vix)
let inside = i(Vix) ge 0.99*const.base[0]
let edge = 0.3 + (mean(inside)*length(inside) - 1)*5m
let const.sat_margin_mv = (edge - 0.5)*1000
echo "I0 edge at $&edge V"
destroy all
let bit = 0
while bit < 6
  let weight = 2^bit
  alter Vcode dc = $&weight
  dc Vix 0.3 1 5m
  let source = i(Vix) - const.base
  let inside = source ge 0.99*source[0]
  let edge = 0.3 + (mean(inside)*length(inside) - 1)*5m
  if (edge - 0.5)*1000 < const.sat_margin_mv
    let const.sat_margin_mv = (edge - 0.5)*1000
  end
  echo "bit $&bit edge at $&edge V"
  destroy all
  let bit = bit + 1
end
print sat_margin_mv
.endc
.end
