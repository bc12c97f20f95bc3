LECTRO clk pulses when en drops for 50 ns while running and when range changes while disabled
.include ../circuits/lectro.spice

vsupply vdd 0 {vdd}
xdut vdd 0 en range trim0 trim1 trim2 trim3 trim4 trim_we trim_range rst_n clk lectro
cload clk 0 50f

* en drops for 50 ns twice in the fast range, about a third and two thirds into a period,
* then stays low while range goes high
vrst rst_src 0 pwl(0 {vdd} 20n {vdd} 22n 0 100n 0 102n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 300n 0 302n {vdd} 2.5u {vdd} 2.502u 0 2.552u 0 2.554u {vdd}
+ 4.9u {vdd} 4.902u 0 4.952u 0 4.954u {vdd} 7u {vdd} 7.002u 0 7.5u 0 7.502u {vdd})
ren en_src en 1k
vrange range_src 0 pwl(0 0 7.2u 0 7.202u {vdd})
rrange range_src range 1k
vlow low_src 0 0
rtrim0 low_src trim0 1k
rtrim1 low_src trim1 1k
rtrim2 low_src trim2 1k
rtrim3 low_src trim3 1k
rtrim4 low_src trim4 1k
rwe low_src trim_we 1k
rtrange low_src trim_range 1k

.control
set wr_vecnames
set wr_singlescale
save v(clk)
tran 1n 24u 0 20n
wrdata pulse.txt v(clk)
meas tran clk_top max v(clk) from=0.35u to=24u
.endc
.end
