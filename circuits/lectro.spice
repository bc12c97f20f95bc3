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

* timing network
xtiming vdd vss x xa xb ya yb rng
+ tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 tf8 tf9 tf10 tf11 tf12 tf13 tf14 tf15 tf16 tf17 tf18 tf19 tf20 tf21 tf22 tf23 tf24 tf25 tf26 tf27 tf28 tf29 tf30 
+ ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15 ts16 ts17 ts18 ts19 ts20 ts21 ts22 ts23 ts24 ts25 ts26 ts27 ts28 ts29 ts30 
+ lectro_timing

* comparators: out falls when the sense node rises above vref
xcompa vdd vss vref xa ib_a reset_n lectro_comparator
xcompb vdd vss vref xb ib_b set_n lectro_comparator

* latch and output
xlatch vdd vss en set_n reset_n phi_a phi_b clk lectro_latch

* estimated wire loads
cw_x x vss 20f
cw_xa xa vss 15f
cw_xb xb vss 15f
cw_vref vref vss 30f
cw_seta set_n vss 10f
cw_reseta reset_n vss 10f
.ends lectro
