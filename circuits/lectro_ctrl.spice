* LECTRO control logic, run in Icarus through d_cosim
.subckt lectro_ctrl vdd vss rst_n en trim0 trim1 trim2 trim3 trim4 trim_we trim_range range clk rng
+ tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 tf8 tf9 tf10 tf11 tf12 tf13 tf14 tf15 tf16 tf17 tf18 tf19 tf20 tf21 tf22 tf23 tf24 tf25 tf26 tf27 tf28 tf29 tf30
+ ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15 ts16 ts17 ts18 ts19 ts20 ts21 ts22 ts23 ts24 ts25 ts26 ts27 ts28 ts29 ts30

* input bridges
ain [rst_n en trim0 trim1 trim2 trim3 trim4 trim_we trim_range range clk]
+ [d_rst_n d_en d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim_we d_trim_range d_range d_clk] ctrl_in
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)

* logic
* Vector ports map most significant bit first, so trim and the two thermometer
* words are listed from the top bit down. The shim drops every event at time
* zero, so a deck must assert rst_n after the operating point.
acore [d_rst_n d_en d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim_we d_trim_range d_range d_clk]
+ [d_rng
+ d_tf30 d_tf29 d_tf28 d_tf27 d_tf26 d_tf25 d_tf24 d_tf23 d_tf22 d_tf21 d_tf20 d_tf19 d_tf18 d_tf17 d_tf16 d_tf15 d_tf14 d_tf13 d_tf12 d_tf11 d_tf10 d_tf9 d_tf8 d_tf7 d_tf6 d_tf5 d_tf4 d_tf3 d_tf2 d_tf1 d_tf0
+ d_ts30 d_ts29 d_ts28 d_ts27 d_ts26 d_ts25 d_ts24 d_ts23 d_ts22 d_ts21 d_ts20 d_ts19 d_ts18 d_ts17 d_ts16 d_ts15 d_ts14 d_ts13 d_ts12 d_ts11 d_ts10 d_ts9 d_ts8 d_ts7 d_ts6 d_ts5 d_ts4 d_ts3 d_ts2 d_ts1 d_ts0] null ctrl_core
.model ctrl_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/lectro_ctrl.vvp"] delay=0.5n

* output bridges
* Unknown outputs come out at mid-rail so that they show in the analog waveforms.
aout [d_rng
+ d_tf0 d_tf1 d_tf2 d_tf3 d_tf4 d_tf5 d_tf6 d_tf7 d_tf8 d_tf9 d_tf10 d_tf11 d_tf12 d_tf13 d_tf14 d_tf15 d_tf16 d_tf17 d_tf18 d_tf19 d_tf20 d_tf21 d_tf22 d_tf23 d_tf24 d_tf25 d_tf26 d_tf27 d_tf28 d_tf29 d_tf30
+ d_ts0 d_ts1 d_ts2 d_ts3 d_ts4 d_ts5 d_ts6 d_ts7 d_ts8 d_ts9 d_ts10 d_ts11 d_ts12 d_ts13 d_ts14 d_ts15 d_ts16 d_ts17 d_ts18 d_ts19 d_ts20 d_ts21 d_ts22 d_ts23 d_ts24 d_ts25 d_ts26 d_ts27 d_ts28 d_ts29 d_ts30]
+ [rng
+ tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 tf8 tf9 tf10 tf11 tf12 tf13 tf14 tf15 tf16 tf17 tf18 tf19 tf20 tf21 tf22 tf23 tf24 tf25 tf26 tf27 tf28 tf29 tf30
+ ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15 ts16 ts17 ts18 ts19 ts20 ts21 ts22 ts23 ts24 ts25 ts26 ts27 ts28 ts29 ts30] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.3n t_fall=0.3n)
.ends lectro_ctrl
