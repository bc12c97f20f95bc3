LECTRO supply current in the fast range at the reset code
.include ../circuits/lectro.spice

vsupply vdd 0 {vdd}
xdut vdd 0 en range trim0 trim1 trim2 trim3 trim4 trim_we trim_range rst_n clk lectro
cload clk 0 50f

* control pins behind 1 kOhm with 2 ns edges
vrst rst_src 0 pwl(0 {vdd} 20n {vdd} 22n 0 100n 0 102n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 300n 0 302n {vdd})
ren en_src en 1k
vlow low_src 0 0
rrange low_src range 1k
rtrim0 low_src trim0 1k
rtrim1 low_src trim1 1k
rtrim2 low_src trim2 1k
rtrim3 low_src trim3 1k
rtrim4 low_src trim4 1k
rwe low_src trim_we 1k
rtrange low_src trim_range 1k

* bypass moves no figure of this bench by more than 0.02% of the period, so it is set here and not in the configuration
.option bypass=1

.control
save v(clk) i(vsupply)
tran 1n 5.6u 0 20n

* three whole cycles, after the start-up cycles
meas tran cycle_start when v(clk)=0.9 rise=3 td=300n
meas tran cycle_end when v(clk)=0.9 rise=6 td=300n
meas tran supply_avg avg i(vsupply) from=$&cycle_start to=$&cycle_end
let idd_ua = -supply_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
