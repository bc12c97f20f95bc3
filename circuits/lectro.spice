* LECTRO top level: five analog blocks and the control logic
.include lectro_ctrl.spice

.subckt lectro vdd vss en range trim0 trim1 trim2 trim3 trim4 trim_we trim_range rst_n clk

* control logic, through d_cosim
xctrl vdd vss rst_n en trim0 trim1 trim2 trim3 trim4 trim_we trim_range range clk rng
+ tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 tf8 tf9 tf10 tf11 tf12 tf13 tf14 tf15 tf16 tf17 tf18 tf19 tf20 tf21 tf22 tf23 tf24 tf25 tf26 tf27 tf28 tf29 tf30 
+ ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15 ts16 ts17 ts18 ts19 ts20 ts21 ts22 ts23 ts24 ts25 ts26 ts27 ts28 ts29 ts30 
+ lectro_ctrl

* bias and threshold
xbias vdd vss en ib_a ib_b lectro_bias
xthreshold vdd vss en vref x xa xb ya yb phi_a phi_b lectro_threshold

* word drivers and timing network
xdrivers vdd vss rng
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
xtiming vdd vss x xa xb ya yb
+ rng_on tf0_on tf1_on tf2_on tf3_on tf4_on tf5_on tf6_on tf7_on tf8_on tf9_on tf10_on tf11_on tf12_on tf13_on tf14_on
+ tf15_on tf16_on tf17_on tf18_on tf19_on tf20_on tf21_on tf22_on tf23_on tf24_on tf25_on tf26_on tf27_on tf28_on tf29_on tf30_on
+ ts0_on ts1_on ts2_on ts3_on ts4_on ts5_on ts6_on ts7_on ts8_on ts9_on ts10_on ts11_on ts12_on ts13_on ts14_on ts15_on
+ ts16_on ts17_on ts18_on ts19_on ts20_on ts21_on ts22_on ts23_on ts24_on ts25_on ts26_on ts27_on ts28_on ts29_on ts30_on rng_n
+ tf0_n tf1_n tf2_n tf3_n tf4_n tf5_n tf6_n tf7_n tf8_n tf9_n tf10_n tf11_n tf12_n tf13_n tf14_n tf15_n
+ tf16_n tf17_n tf18_n tf19_n tf20_n tf21_n tf22_n tf23_n tf24_n tf25_n tf26_n tf27_n tf28_n tf29_n tf30_n ts0_n
+ ts1_n ts2_n ts3_n ts4_n ts5_n ts6_n ts7_n ts8_n ts9_n ts10_n ts11_n ts12_n ts13_n ts14_n ts15_n ts16_n
+ ts17_n ts18_n ts19_n ts20_n ts21_n ts22_n ts23_n ts24_n ts25_n ts26_n ts27_n ts28_n ts29_n ts30_n
+ lectro_timing

* comparators: each zeroes while its side is held discharged, and its out falls when the sense
* node rises above the vref it stored
xcompa vdd vss vref xa ib_a phi_a reset_n lectro_comparator
xcompb vdd vss vref xb ib_b phi_b set_n lectro_comparator

* latch and output
xlatch vdd vss en set_n reset_n phi_a phi_b clk lectro_latch

* estimated wire loads
* Floorplan: each comparator sits beside the R2 end of its side of the timing cell, with the
* charge switches between the two, so a sense route is about 40 um of metal2 (about 0.1 fF/um
* with the vss shield that runs between xa and xb and leaves no coupling between them), and x
* runs about 150 um from R1's end to both charge switches.
cw_x x vss 20f
cw_xa xa vss 5f
cw_xb xb vss 5f
cw_vref vref vss 30f
cw_seta set_n vss 10f
cw_reseta reset_n vss 10f
.ends lectro
