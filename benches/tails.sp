* VASLO tails: tail currents of the 15 preamps with the core's vss drops
* ----------------------------------------------------------------------------
* tails.sp : tail spread from the drawn vss straps, operating point
* ----------------------------------------------------------------------------
* The extraction keeps capacitance only, so every vss wire of the core is one
* node there. This testbench puts each preamp's vss at the drop that
* layout/vaslo_core.py computes from the drawn straps and bus, above the bias
* diode's, and compares the 15 tail currents.

.include $ROOT/cells/vaslo_preamp.spice
.include $ROOT/cells/vaslo_bias.spice
.include $ROOT/build/layout/vaslo_core_vss.spice

vdd     vdd      0        {vdd}
ibias   vdd      ibias    dc 10u
xbias   ibias vbn 0 0 vdd 0 vaslo_bias
vin     vin      0        {(vrefl+vrefh)/2}

* preamps, inputs together
xp1  vin vin p1  n1  vbn vdd s1  vaslo_preamp
xp2  vin vin p2  n2  vbn vdd s2  vaslo_preamp
xp3  vin vin p3  n3  vbn vdd s3  vaslo_preamp
xp4  vin vin p4  n4  vbn vdd s4  vaslo_preamp
xp5  vin vin p5  n5  vbn vdd s5  vaslo_preamp
xp6  vin vin p6  n6  vbn vdd s6  vaslo_preamp
xp7  vin vin p7  n7  vbn vdd s7  vaslo_preamp
xp8  vin vin p8  n8  vbn vdd s8  vaslo_preamp
xp9  vin vin p9  n9  vbn vdd s9  vaslo_preamp
xp10 vin vin p10 n10 vbn vdd s10 vaslo_preamp
xp11 vin vin p11 n11 vbn vdd s11 vaslo_preamp
xp12 vin vin p12 n12 vbn vdd s12 vaslo_preamp
xp13 vin vin p13 n13 vbn vdd s13 vaslo_preamp
xp14 vin vin p14 n14 vbn vdd s14 vaslo_preamp
xp15 vin vin p15 n15 vbn vdd s15 vaslo_preamp

vs1  s1  0 {drop1}
vs2  s2  0 {drop2}
vs3  s3  0 {drop3}
vs4  s4  0 {drop4}
vs5  s5  0 {drop5}
vs6  s6  0 {drop6}
vs7  s7  0 {drop7}
vs8  s8  0 {drop8}
vs9  s9  0 {drop9}
vs10 s10 0 {drop10}
vs11 s11 0 {drop11}
vs12 s12 0 {drop12}
vs13 s13 0 {drop13}
vs14 s14 0 {drop14}
vs15 s15 0 {drop15}

.control
set num_threads = 1
op
let tail = vector(15)
let tail[0] = abs(i(vs1))
let tail[1] = abs(i(vs2))
let tail[2] = abs(i(vs3))
let tail[3] = abs(i(vs4))
let tail[4] = abs(i(vs5))
let tail[5] = abs(i(vs6))
let tail[6] = abs(i(vs7))
let tail[7] = abs(i(vs8))
let tail[8] = abs(i(vs9))
let tail[9] = abs(i(vs10))
let tail[10] = abs(i(vs11))
let tail[11] = abs(i(vs12))
let tail[12] = abs(i(vs13))
let tail[13] = abs(i(vs14))
let tail[14] = abs(i(vs15))
let middle = mean(tail)
let spread = 100*(vecmax(tail) - vecmin(tail))/middle
let first = 1e6*tail[0]
let centre = 1e6*tail[7]
let last = 1e6*tail[14]
echo "tail_ua_1 = $&first"
echo "tail_ua_8 = $&centre"
echo "tail_ua_15 = $&last"
echo "spread_pct = $&spread"
.endc
.end
