LECTRO timing cell: capacitance at ya and yb, fast range at the reset code
* Each capacitor top is driven by its own source, with the sense nodes and x held at AC ground,
* so the capacitance includes R2's body. The two sides are measured one after the other.

vsupply vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vsense xa 0 0
vsenseb xb 0 0
vx x 0 {vdd}
vya ya 0 dc 0.4 ac 1
vyb yb 0 dc 0.4 ac 0

* fast range at the reset code: units tf0 to tf13 on, range capacitor open
xdut vdd 0 x xa xb ya yb
+ low high high high high high high high high high high high high high high low
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low high
+ low low low low low low low low low low low low low low high high
+ high high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high high
+ lectro_timing

.control
ac lin 1 10k 10k
let ca_pf = -imag(i(vya)) / (2 * pi * 10e3) * 1e12
echo "ca_pf = $&ca_pf"
set ca_text = "$&ca_pf"
alter vya ac = 0
alter vyb ac = 1
ac lin 1 10k 10k
let cb_pf = -imag(i(vyb)) / (2 * pi * 10e3) * 1e12
echo "cb_pf = $&cb_pf"
let ca_pf = $ca_text
let mismatch_pct = abs(ca_pf - cb_pf) / (ca_pf + cb_pf) * 200
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
