LECTRO range changed while running, fast to slow and back
.include ../circuits/lectro.spice

vsupply vdd 0 {vdd}
xdut vdd 0 en range trim0 trim1 trim2 trim3 trim4 trim_we trim_range rst_n clk lectro
cload clk 0 50f

* fast range from enable, range high at 6 us and low again at 40 us
vrst rst_src 0 pwl(0 {vdd} 20n {vdd} 22n 0 100n 0 102n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 300n 0 302n {vdd})
ren en_src en 1k
vrange range_src 0 pwl(0 0 6u 0 6.002u {vdd} 40u {vdd} 40.002u 0)
rrange range_src range 1k
vlow low_src 0 0
rtrim0 low_src trim0 1k
rtrim1 low_src trim1 1k
rtrim2 low_src trim2 1k
rtrim3 low_src trim3 1k
rtrim4 low_src trim4 1k
rwe low_src trim_we 1k
rtrange low_src trim_range 1k

* KLU solves the same matrix as ngspice's own sparse solver in about a third less CPU; the
* simulation settings page (section on KLU) compares the two on this bench, so far at the slow
* corner only
.option klu

.control
set wr_vecnames
set wr_singlescale
save v(clk) v(xdut.rng)
tran 1n 60u 0 20n
wrdata range.txt v(clk) v(xdut.rng)
.endc
.end
