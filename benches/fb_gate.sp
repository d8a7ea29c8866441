fb_gate block bench: on-resistance at three input levels, capacitance at the IN- side
* The gate closed (ON at VDD, ONB at VSS from ideal sources, as the top drives it),
* at three common-mode levels in one deck: A = B = 0.15 V, VDD/2 and VDD-0.15 V.
* A (the OUT side) is held by a voltage source, an AC ground as the output stage is in
* the loop; B (the IN- side) is driven by a 1 A AC current source with no DC, so B sits
* at A's level and v(b) reads the impedance at B in ohms.
*
* Figures:
*   ron_lo_kohm   Re Z(B) at 1 kHz, A at 0.15 V (the resistance A to B there)
*   ron_mid_kohm  the same, A at VDD/2
*   ron_hi_kohm   the same, A at VDD-0.15 V
*   ron_max_kohm  largest DC resistance over A = B from 0.15 V to VDD-0.15 V in 10 mV
*                 steps (a fourth copy, 1 uA forced through it): the peak lies between
*                 the three levels, where the nfet fades and the pfet is not yet strong
*   cin_ff        Im(1/Z(B)) / (2 pi f) at 1 MHz, largest of the three levels: the
*                 capacitance the gate adds at IN- (its B-side junctions, its share of
*                 the channel and gate overlap, the wire load), A side excluded

.param vdd=1.8

vdd vdd 0 {vdd}
von on 0 {vdd}
vonb onb 0 0

xlo alo blo on onb vdd 0 fb_gate
valo alo 0 dc 0.15
iblo 0 blo dc 0 ac 1

xmid amid bmid on onb vdd 0 fb_gate
vamid amid 0 dc {vdd/2}
ibmid 0 bmid dc 0 ac 1

xhi ahi bhi on onb vdd 0 fb_gate
vahi ahi 0 dc {vdd-0.15}
ibhi 0 bhi dc 0 ac 1

xsw asw bsw on onb vdd 0 fb_gate
vasw asw 0 dc {vdd/2}
ibsw 0 bsw dc 1u

.control
* 1 kHz: resistance (the capacitance's share of Z is under 1e-6 there)
ac lin 1 1k 1k
let ron_lo_kohm = real(v(blo))/1k
let ron_mid_kohm = real(v(bmid))/1k
let ron_hi_kohm = real(v(bhi))/1k
echo "ron_lo_kohm = $&ron_lo_kohm"
echo "ron_mid_kohm = $&ron_mid_kohm"
echo "ron_hi_kohm = $&ron_hi_kohm"
* 1 MHz: capacitance from the admittance, Y = 1/Z = G + j 2 pi f C
ac lin 1 1meg 1meg
let c_lo = imag(1/v(blo))/(2*pi*1e6)
let c_mid = imag(1/v(bmid))/(2*pi*1e6)
let c_hi = imag(1/v(bhi))/(2*pi*1e6)
let cin_ff = vecmax(c_lo)*1e15
if c_mid > c_lo
  let cin_ff = vecmax(c_mid)*1e15
end
if c_hi*1e15 > cin_ff
  let cin_ff = vecmax(c_hi)*1e15
end
echo "cin_ff = $&cin_ff"
let c_lo_ff = c_lo*1e15
let c_mid_ff = c_mid*1e15
let c_hi_ff = c_hi*1e15
echo "c_levels_ff: $&c_lo_ff $&c_mid_ff $&c_hi_ff"
* DC sweep of the fourth copy; its top end from the supply's operating point
op
let vtop = v(vdd) - 0.15
dc vasw 0.15 $&vtop 0.01
let r = (v(bsw) - v(asw))/1u/1k
let ron_max_kohm = vecmax(r)
echo "ron_max_kohm = $&ron_max_kohm"
.endc

.end
