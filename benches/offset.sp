LECTRO comparator offsets at the threshold common mode

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

xbias vdd vss en ib_a ib_b lectro_bias
xthreshold vdd vss en vref x xa_switch xb_switch ya yb phi_a phi_b lectro_threshold

* switches held open, capacitor tops discharged
vphia phi_a 0 0
vphib phi_b 0 0
rx x 0 1meg
rya ya 0 1k
ryb yb 0 1k

* both sense nodes stepped together about vref
vdelta drive vref dc 0
rxa drive xa 10k
rxb drive xb 10k

xcompa vdd vss vref xa ib_a reset_n lectro_comparator
xcompb vdd vss vref xb ib_b set_n lectro_comparator

* latch inputs, outputs left to their own nets
xlatch vdd vss en set_n reset_n phi_a_free phi_b_free clk_free lectro_latch
cw_seta set_n 0 10f
cw_reseta reset_n 0 10f

.control
set num_threads=1
save v(vdd) v(reset_n) v(set_n)
* coarse sweep, then 0.1 mV steps on the same grid around each crossing; the fine points
* are those of a single 0.1 mV sweep over +-15 mV, at a fifth of its cost
dc vdelta -15m 15m 1m
let half = v(vdd)[0]/2
meas dc coarse_a when v(reset_n)=$&half fall=1
meas dc coarse_b when v(set_n)=$&half fall=1
* each dc run makes a new plot, so the levels are kept as variables
set half = "$&half"
let edge = (floor(coarse_a*1e4 + 0.5) - 15)*1e-4
set from_a = "$&edge"
let edge = (floor(coarse_a*1e4 + 0.5) + 15)*1e-4
set to_a = "$&edge"
let edge = (floor(coarse_b*1e4 + 0.5) - 15)*1e-4
set from_b = "$&edge"
let edge = (floor(coarse_b*1e4 + 0.5) + 15)*1e-4
set to_b = "$&edge"
dc vdelta $from_a $to_a 0.1m
meas dc ta when v(reset_n)=$half fall=1
let a_mv = 1000*ta
set a_mv = "$&a_mv"
dc vdelta $from_b $to_b 0.1m
meas dc tb when v(set_n)=$half fall=1
let a_mv = $a_mv
let b_mv = 1000*tb
print a_mv b_mv
.endc
.end
