LECTRO estimated cycle jitter from .noise, fast range at the reset code
* ngspice has no periodic noise analysis, so this is an estimate. The blocks sit
* as in the top level at the crossing of side A (latch replaced by sources,
* capacitor top held by a DC source), with the capacitor top set so that
* xa sits at vref. Slope at the crossing:
* (vdd - v(xa)) / ((R1 + R2) * C).

vsupply vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ib_a ib_b lectro_bias
xthreshold vdd 0 en vref x xa xb ya yb phi_a phi_b lectro_threshold
xcompa vdd 0 vref xa ib_a phi_a reset_n lectro_comparator
xcompb vdd 0 vref xb ib_b phi_b set_n lectro_comparator
xdrivers vdd 0 rng
+ tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 tf8 tf9 tf10 tf11 tf12 tf13 tf14 tf15
+ tf16 tf17 tf18 tf19 tf20 tf21 tf22 tf23 tf24 tf25 tf26 tf27 tf28 tf29 tf30 ts0
+ ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15 ts16
+ ts17 ts18 ts19 ts20 ts21 ts22 ts23 ts24 ts25 ts26 ts27 ts28 ts29 ts30
+ rng_on tf0_on tf1_on tf2_on tf3_on tf4_on tf5_on tf6_on tf7_on tf8_on tf9_on tf10_on tf11_on tf12_on tf13_on tf14_on
+ tf15_on tf16_on tf17_on tf18_on tf19_on tf20_on tf21_on tf22_on tf23_on tf24_on tf25_on tf26_on tf27_on tf28_on tf29_on tf30_on
+ ts0_on ts1_on ts2_on ts3_on ts4_on ts5_on ts6_on ts7_on ts8_on ts9_on ts10_on ts11_on ts12_on ts13_on ts14_on ts15_on
+ ts16_on ts17_on ts18_on ts19_on ts20_on ts21_on ts22_on ts23_on ts24_on ts25_on ts26_on ts27_on ts28_on ts29_on ts30_on rng_n
+ tf0_n tf1_n tf2_n tf3_n tf4_n tf5_n tf6_n tf7_n tf8_n tf9_n tf10_n tf11_n tf12_n tf13_n tf14_n tf15_n
+ tf16_n tf17_n tf18_n tf19_n tf20_n tf21_n tf22_n tf23_n tf24_n tf25_n tf26_n tf27_n tf28_n tf29_n tf30_n ts0_n
+ ts1_n ts2_n ts3_n ts4_n ts5_n ts6_n ts7_n ts8_n ts9_n ts10_n ts11_n ts12_n ts13_n ts14_n ts15_n ts16_n
+ ts17_n ts18_n ts19_n ts20_n ts21_n ts22_n ts23_n ts24_n ts25_n ts26_n ts27_n ts28_n ts29_n ts30_n
+ lectro_drivers
xtiming vdd 0 x xa xb ya yb
+ rng_on tf0_on tf1_on tf2_on tf3_on tf4_on tf5_on tf6_on tf7_on tf8_on tf9_on tf10_on tf11_on tf12_on tf13_on tf14_on
+ tf15_on tf16_on tf17_on tf18_on tf19_on tf20_on tf21_on tf22_on tf23_on tf24_on tf25_on tf26_on tf27_on tf28_on tf29_on tf30_on
+ ts0_on ts1_on ts2_on ts3_on ts4_on ts5_on ts6_on ts7_on ts8_on ts9_on ts10_on ts11_on ts12_on ts13_on ts14_on ts15_on
+ ts16_on ts17_on ts18_on ts19_on ts20_on ts21_on ts22_on ts23_on ts24_on ts25_on ts26_on ts27_on ts28_on ts29_on ts30_on rng_n
+ tf0_n tf1_n tf2_n tf3_n tf4_n tf5_n tf6_n tf7_n tf8_n tf9_n tf10_n tf11_n tf12_n tf13_n tf14_n tf15_n
+ tf16_n tf17_n tf18_n tf19_n tf20_n tf21_n tf22_n tf23_n tf24_n tf25_n tf26_n tf27_n tf28_n tf29_n tf30_n ts0_n
+ ts1_n ts2_n ts3_n ts4_n ts5_n ts6_n ts7_n ts8_n ts9_n ts10_n ts11_n ts12_n ts13_n ts14_n ts15_n ts16_n
+ ts17_n ts18_n ts19_n ts20_n ts21_n ts22_n ts23_n ts24_n ts25_n ts26_n ts27_n ts28_n ts29_n ts30_n
+ lectro_timing

* phases from sources behind 1 kOhm: A charging
vphia phia_src 0 {vdd}
rphia phia_src phi_a 1k
vphib phib 0 0
rphib phib phi_b 1k

* fast range at the reset code: 14 units
vhigh high 0 {vdd}
vlow low 0 0
rrng low rng 1k
rtf0 high tf0 1k
rtf1 high tf1 1k
rtf2 high tf2 1k
rtf3 high tf3 1k
rtf4 high tf4 1k
rtf5 high tf5 1k
rtf6 high tf6 1k
rtf7 high tf7 1k
rtf8 high tf8 1k
rtf9 high tf9 1k
rtf10 high tf10 1k
rtf11 high tf11 1k
rtf12 high tf12 1k
rtf13 high tf13 1k
rtf14 low tf14 1k
rtf15 low tf15 1k
rtf16 low tf16 1k
rtf17 low tf17 1k
rtf18 low tf18 1k
rtf19 low tf19 1k
rtf20 low tf20 1k
rtf21 low tf21 1k
rtf22 low tf22 1k
rtf23 low tf23 1k
rtf24 low tf24 1k
rtf25 low tf25 1k
rtf26 low tf26 1k
rtf27 low tf27 1k
rtf28 low tf28 1k
rtf29 low tf29 1k
rtf30 low tf30 1k
rts0 low ts0 1k
rts1 low ts1 1k
rts2 low ts2 1k
rts3 low ts3 1k
rts4 low ts4 1k
rts5 low ts5 1k
rts6 low ts6 1k
rts7 low ts7 1k
rts8 low ts8 1k
rts9 low ts9 1k
rts10 low ts10 1k
rts11 low ts11 1k
rts12 low ts12 1k
rts13 low ts13 1k
rts14 low ts14 1k
rts15 low ts15 1k
rts16 low ts16 1k
rts17 low ts17 1k
rts18 low ts18 1k
rts19 low ts19 1k
rts20 low ts20 1k
rts21 low ts21 1k
rts22 low ts22 1k
rts23 low ts23 1k
rts24 low ts24 1k
rts25 low ts25 1k
rts26 low ts26 1k
rts27 low ts27 1k
rts28 low ts28 1k
rts29 low ts29 1k
rts30 low ts30 1k

* wire loads of the top level
* Floorplan: each comparator sits beside the R2 end of its side of the timing cell, with the
* charge switches between the two, so a sense route is about 40 um of metal2 (about 0.1 fF/um
* with the vss shield that runs between xa and xb and leaves no coupling between them), and x
* runs about 150 um from R1's end to both charge switches.
cw_x x 0 20f
cw_xa xa 0 5f
cw_xb xb 0 5f
cw_vref vref 0 30f
cw_reset reset_n 0 10f
cw_set set_n 0 10f

* capacitor top held so that xa sits at vref: a first guess, then two corrections through the
* divider that R1 and R2 form (xa moves by about 0.75 of ya)
vya ya 0 dc {0.105 * vdd} ac 1
vyb yb 0 0

.control
op
let ya_level = v(ya) - (v(xa) - v(vref)) / 0.75
alter vya dc = ya_level
op
let ya_level = v(ya) - (v(xa) - v(vref)) / 0.75
alter vya dc = ya_level
op
let offset_mv = 1000 * (v(xa) - v(vref))
let resistance = (v(vdd) - v(ya)) / abs(i(vya))
let headroom = v(vdd) - v(xa)
echo "crossing_offset_mv = $&offset_mv"
set resistance = "$&resistance"
set headroom = "$&headroom"

* timing capacitance seen from ya at 10 kHz
ac lin 1 10k 10k
let capacitance = abs(imag(i(vya))) / (2 * pi * 10e3)
set capacitance = "$&capacitance"

* The sense node's own noise, from the network, switches and threshold with the comparators'
* input loading, integrated up to 50 MHz, about the bandwidth of the comparator's first stage
* (a time constant near 3 ns on its schematic). It is an estimate: the comparator's own noise
* is not in it, and its operating point here has the first stage's input at rest, not at
* its zero level.
noise v(xa) vya dec 20 1k 50meg
let slope = $headroom / ($resistance * $capacitance)
let noise_v = onoise_total
let sigma_t = noise_v / slope
* two independent crossings a period, nominal period 1 / 1.2 MHz
let cycle_pct = sqrt(2) * sigma_t * 1.2e6 * 100
let noise_uv = noise_v * 1e6
let slope_mv_ns = slope * 1e-6
echo "bandwidth_mhz = 50"
echo "noise_uv = $&noise_uv"
echo "slope_mv_ns = $&slope_mv_ns"
echo "cycle_pct = $&cycle_pct"
.endc
.end
