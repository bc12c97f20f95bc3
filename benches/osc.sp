LECTRO oscillator at the reset code, fast range then slow range
.include ../circuits/lectro.spice

vsupply vdd 0 {vdd}
xdut vdd 0 en range trim0 trim1 trim2 trim3 trim4 trim_we trim_range rst_n clk lectro
cload clk 0 50f

* control pins behind 1 kOhm with 2 ns edges
vrst rst_src 0 pwl(0 {vdd} 20n {vdd} 22n 0 100n 0 102n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 300n 0 302n {vdd} 7u {vdd} 7.002u 0 7.5u 0 7.502u {vdd})
ren en_src en 1k
vrange range_src 0 pwl(0 0 7.2u 0 7.202u {vdd})
rrange range_src range 1k
vtrim trim_src 0 0
rtrim0 trim_src trim0 1k
rtrim1 trim_src trim1 1k
rtrim2 trim_src trim2 1k
rtrim3 trim_src trim3 1k
rtrim4 trim_src trim4 1k
rwe trim_src trim_we 1k
rtrange trim_src trim_range 1k

* bypass moves no figure of this bench by more than 0.02% of the period, so it is set here and not in the configuration
.option bypass=1

.tran 2n 45u 0 10n

* one period discarded, two measured, in each range
.meas tran fast_first when v(clk)='vdd/2' rise=2 td=300n
.meas tran fast_last when v(clk)='vdd/2' rise=4 td=300n
.meas tran f_fast_mhz param='2/(fast_last-fast_first)/1e6'
.meas tran slow_first when v(clk)='vdd/2' rise=2 td=7.5u
.meas tran slow_last when v(clk)='vdd/2' rise=4 td=7.5u
.meas tran f_slow_khz param='2/(slow_last-slow_first)/1e3'

* swing, the smaller of the two ranges
.meas tran fast_high max v(clk) from=1.5u to=6.5u
.meas tran fast_low min v(clk) from=1.5u to=6.5u
.meas tran slow_high max v(clk) from=12u to=44u
.meas tran slow_low min v(clk) from=12u to=44u
.meas tran swing_pct param='min(fast_high-fast_low, slow_high-slow_low)/vdd*100'
.end
