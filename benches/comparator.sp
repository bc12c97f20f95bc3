LECTRO comparator: delay on the timing network's own ramp, its change with supply, output before the crossing, tail headroom
* Side A of the timing network charges from its discharged state through the real charge switch,
* so the ramp at the crossing follows the corner, the temperature and the supply. Comparator B
* zeroes throughout. Every source that sets a level follows the supply node, so that .control
* can run the same half period at other supplies and temperatures.

vsupply vdd 0 {vdd}
ren vdd en 1k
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

* side A charges from 2.5 us, when the bias and vref have settled at every corner. x is held at
* 0 V until then by a switch, because with both charge switches open it would rise to vdd and kick
* xa above vref as side A's switch closes, which the oscillator never does.
bphia phia_src 0 v = v(vdd) * min(max((time - 2.5u) / 2n, 0), 1)
rphia phia_src phi_a 1k
bxhold xhold 0 v = v(vdd) * (1 - min(max((time - 2.499u) / 1n, 0), 1))
xxhold x xhold 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vphib phib 0 0
rphib phib phi_b 1k

* fast range at the reset code: 14 units
ehigh high 0 vdd 0 1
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

* wire loads of the top level, and the latch inputs on the comparator outputs
cw_x x 0 20f
cw_xa xa 0 5f
cw_xb xb 0 5f
cw_vref vref 0 30f
cw_reset reset_n 0 10f
cw_set set_n 0 10f
xlna latch_a reset_n 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlpa latch_a reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnb latch_b set_n 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlpb latch_b set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica of the second-stage tail, gate and drain set to comparator A's levels in .control
* The extracted comparator renumbers its own devices, so their saturation voltage can't be read.
vrepg repg 0 0
vrepd repd 0 0
xreplica repd repg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
set num_threads=1
save v(vdd) v(xa) v(vref) v(reset_n) v(ib_a) v(xcompa.cs2)

* tail headroom while zeroing, with the stages at their trip levels
op
let tail_gate = v(ib_a)
let tail_drain = v(xcompa.cs2)
alter vrepg dc=$&tail_gate
alter vrepd dc=$&tail_drain
op
let headroom_mv = 1000*(@m.xreplica.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xreplica.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print headroom_mv

* the corner's own condition first, then both supply ends at -20 and 85 C
tran 0.5n 3.2u 0 2n
let half = v(vdd)[0]/2
meas tran tcross when v(xa)=v(vref) rise=1 td=2.5u
meas tran tout when v(reset_n)=$&half fall=1 td=2.5u
let delay = 1e9*(tout-tcross)
meas tran early_low min v(reset_n) from=2.5u to=$&tcross
meas tran idle_low min v(reset_n) from=0 to=2.5u
set early_low = "$&early_low"
set idle_low = "$&idle_low"
set delay_nominal = "$&delay"

option temp=-20
alter vsupply dc=1.62
tran 0.5n 3.2u 0 2n
let half = v(vdd)[0]/2
meas tran tcross when v(xa)=v(vref) rise=1 td=2.5u
meas tran tout when v(reset_n)=$&half fall=1 td=2.5u
let delay = 1e9*(tout-tcross)
set delay_cold_low = "$&delay"

option temp=-20
alter vsupply dc=1.98
tran 0.5n 3.2u 0 2n
let half = v(vdd)[0]/2
meas tran tcross when v(xa)=v(vref) rise=1 td=2.5u
meas tran tout when v(reset_n)=$&half fall=1 td=2.5u
let delay = 1e9*(tout-tcross)
set delay_cold_high = "$&delay"

option temp=85
alter vsupply dc=1.62
tran 0.5n 3.2u 0 2n
let half = v(vdd)[0]/2
meas tran tcross when v(xa)=v(vref) rise=1 td=2.5u
meas tran tout when v(reset_n)=$&half fall=1 td=2.5u
let delay = 1e9*(tout-tcross)
set delay_hot_low = "$&delay"

option temp=85
alter vsupply dc=1.98
tran 0.5n 3.2u 0 2n
let half = v(vdd)[0]/2
meas tran tcross when v(xa)=v(vref) rise=1 td=2.5u
meas tran tout when v(reset_n)=$&half fall=1 td=2.5u
let delay = 1e9*(tout-tcross)
set delay_hot_high = "$&delay"

let delay_ns = $delay_nominal
let delay_change_ns = max(abs($delay_cold_low - $delay_cold_high), abs($delay_hot_low - $delay_hot_high))
let early_out_v = $early_low
let idle_out_v = $idle_low
print delay_ns delay_change_ns early_out_v idle_out_v
echo "delays at -20 C: $delay_cold_low $delay_cold_high, at 85 C: $delay_hot_low $delay_hot_high"
.endc
.end
