LECTRO start-up from a discharged state, slow range then fast range
.include ../circuits/lectro.spice

vsupply vdd 0 {vdd}
xdut vdd 0 en range trim0 trim1 trim2 trim3 trim4 trim_we trim_range rst_n clk lectro
cload clk 0 50f

* The bias current has no terminal inside the top level, so a second bias
* block on the same enable feeds a comparator through a 0 V source.
xbias_probe vdd 0 en probe_ib_a probe_ib_b lectro_bias
vprobe probe_ibias probe_ib_a 0
xcomp_probe vdd 0 probe_vref 0 probe_ibias 0 probe_out lectro_comparator
rprobe_ref vdd probe_vref 1meg
cprobe_ref probe_vref 0 1p
cprobe_out probe_out 0 10f
cprobe_b probe_ib_b 0 10f

* control pins behind 1 kOhm with 2 ns edges; range changes only while en is low
vrst rst_src 0 pwl(0 {vdd} 20n {vdd} 22n 0 100n 0 102n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 1u 0 1.002u {vdd} 12u {vdd} 12.002u 0 13u 0 13.002u {vdd})
ren en_src en 1k
vrange range_src 0 pwl(0 0 500n 0 502n {vdd} 12.5u {vdd} 12.502u 0)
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
save v(clk) i(vprobe)
tran 1n 16u 0 20n

* bias: last time outside 10% of the final current
meas tran bias_final avg i(vprobe) from=11u to=11.9u
let outside = abs(i(vprobe) - bias_final) gt 0.1 * abs(bias_final)
let window = time lt 11.9u
let bias_us = (vecmax(time * outside * window) - 1.001u) * 1e6

* first edge that the oscillation makes: clk falling below 0.16 V after enable
meas tran slow_edge when v(clk)=0.16 fall=1 td=1.001u
meas tran fast_edge when v(clk)=0.16 fall=1 td=13.001u
let slow_us = (slow_edge - 1.001u) * 1e6
let fast_us = (fast_edge - 13.001u) * 1e6
let first_edge_us = (slow_us + fast_us + abs(slow_us - fast_us)) / 2
echo "bias_us = $&bias_us"
echo "slow_edge_us = $&slow_us"
echo "fast_edge_us = $&fast_us"
echo "first_edge_us = $&first_edge_us"
.endc
.end
