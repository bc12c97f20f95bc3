LECTRO comparator offsets without mismatch at both supply ends, -20 and 85 C
* As the offset bench, run at the corner's process at the four corners of supply and temperature.
* The sources follow the supply node, so that .control can alter it between the runs.

vsupply vdd 0 {vdd}
ren vdd en 1k

xbias vdd 0 en ib_a ib_b lectro_bias
xthreshold vdd 0 en vref x xa_switch xb_switch ya yb 0 0 lectro_threshold
rx x 0 1meg
rya ya 0 1k
ryb yb 0 1k

* zeroing until 2.5 us, then comparing: both sense nodes step from 0 V to 15 mV below the
* divider's level and ramp across it at 0.02 mV/ns
bphi compare 0 v = v(vdd) * min(max((time - 2.5u) / 2n, 0), 1)
bsense ramp 0 v = min(max((time - 2.5u) / 16n, 0), 1) * (0.32 * v(vdd) - 15m) + 0.02e6 * max(time - 2.516u, 0)
rxa ramp xa 10k
rxb ramp xb 10k

xcompa vdd 0 vref xa ib_a compare reset_n lectro_comparator
xcompb vdd 0 vref xb ib_b compare set_n lectro_comparator

* latch inputs, outputs left to their own nets
xlatch vdd 0 en set_n reset_n phi_a_free phi_b_free clk_free lectro_latch
cw_seta set_n 0 10f
cw_reseta reset_n 0 10f

.control
set num_threads=1
save v(vdd) v(vref) v(xa) v(reset_n) v(set_n)
option temp=-20
alter vsupply dc=1.62
tran 0.5n 4.1u 0 5n
meas tran vref_level avg v(vref) from=2.3u to=2.49u
meas tran trip_a when v(reset_n)=0.81 fall=1 td=2.6u
meas tran trip_b when v(set_n)=0.81 fall=1 td=2.6u
meas tran sense_a find v(xa) at=trip_a
meas tran sense_b find v(xa) at=trip_b
let a = 1000*(sense_a - vref_level)
let b = 1000*(sense_b - vref_level)
set a_cold_low = "$&a"
set b_cold_low = "$&b"

option temp=-20
alter vsupply dc=1.98
tran 0.5n 4.1u 0 5n
meas tran vref_level avg v(vref) from=2.3u to=2.49u
meas tran trip_a when v(reset_n)=0.99 fall=1 td=2.6u
meas tran trip_b when v(set_n)=0.99 fall=1 td=2.6u
meas tran sense_a find v(xa) at=trip_a
meas tran sense_b find v(xa) at=trip_b
let a = 1000*(sense_a - vref_level)
let b = 1000*(sense_b - vref_level)
set a_cold_high = "$&a"
set b_cold_high = "$&b"

option temp=85
alter vsupply dc=1.62
tran 0.5n 4.1u 0 5n
meas tran vref_level avg v(vref) from=2.3u to=2.49u
meas tran trip_a when v(reset_n)=0.81 fall=1 td=2.6u
meas tran trip_b when v(set_n)=0.81 fall=1 td=2.6u
meas tran sense_a find v(xa) at=trip_a
meas tran sense_b find v(xa) at=trip_b
let a = 1000*(sense_a - vref_level)
let b = 1000*(sense_b - vref_level)
set a_hot_low = "$&a"
set b_hot_low = "$&b"

option temp=85
alter vsupply dc=1.98
tran 0.5n 4.1u 0 5n
meas tran vref_level avg v(vref) from=2.3u to=2.49u
meas tran trip_a when v(reset_n)=0.99 fall=1 td=2.6u
meas tran trip_b when v(set_n)=0.99 fall=1 td=2.6u
meas tran sense_a find v(xa) at=trip_a
meas tran sense_b find v(xa) at=trip_b
let a = 1000*(sense_a - vref_level)
let b = 1000*(sense_b - vref_level)
set a_hot_high = "$&a"
set b_hot_high = "$&b"

let a_spread_mv = max(max($a_cold_low, $a_cold_high), max($a_hot_low, $a_hot_high)) - min(min($a_cold_low, $a_cold_high), min($a_hot_low, $a_hot_high))
let b_spread_mv = max(max($b_cold_low, $b_cold_high), max($b_hot_low, $b_hot_high)) - min(min($b_cold_low, $b_cold_high), min($b_hot_low, $b_hot_high))
let spread_mv = max(a_spread_mv, b_spread_mv)
print a_spread_mv b_spread_mv spread_mv
echo "offsets of A at -20 C: $a_cold_low $a_cold_high, at 85 C: $a_hot_low $a_hot_high mV"
echo "offsets of B at -20 C: $b_cold_low $b_cold_high, at 85 C: $b_hot_low $b_hot_high mV"
.endc
.end
