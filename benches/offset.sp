LECTRO comparator offsets as the oscillator uses them, stored and then crossed slowly

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

xbias vdd vss en ib_a ib_b lectro_bias
xthreshold vdd vss en vref x xa_switch xb_switch ya yb phi_a phi_b lectro_threshold

* charge switches held open, capacitor tops discharged
vphia phi_a 0 0
vphib phi_b 0 0
rx x 0 1meg
rya ya 0 1k
ryb yb 0 1k

* Both comparators zero until 2.5 us, when the bias and vref have settled at every corner, then
* compare. Both sense nodes step from 0 V to 15 mV below the divider's level and ramp across
* it at 0.02 mV/ns, which reads the comparators' delay as about 0.2 mV, the same for every sample.
vphi compare 0 pwl(0 0 2.5u 0 2.502u {vdd})
vsense ramp 0 pwl(0 0 2.5u 0 2.516u {0.32*vdd - 15m} 4.016u {0.32*vdd + 15m})
rxa ramp xa 10k
rxb ramp xb 10k

xcompa vdd vss vref xa ib_a compare reset_n lectro_comparator
xcompb vdd vss vref xb ib_b compare set_n lectro_comparator

* latch inputs, outputs left to their own nets
xlatch vdd vss en set_n reset_n phi_a_free phi_b_free clk_free lectro_latch
cw_seta set_n 0 10f
cw_reseta reset_n 0 10f

.control
set num_threads=1
save v(vdd) v(vref) v(xa) v(reset_n) v(set_n)
tran 0.5n 4.1u 0 5n
let half = v(vdd)[0]/2
* vref settled and undisturbed, just before the comparators freeze it
meas tran vref_level avg v(vref) from=2.3u to=2.49u
meas tran trip_a when v(reset_n)=$&half fall=1 td=2.6u
meas tran trip_b when v(set_n)=$&half fall=1 td=2.6u
meas tran sense_a find v(xa) at=trip_a
meas tran sense_b find v(xa) at=trip_b
let a_mv = 1000*(sense_a - vref_level)
let b_mv = 1000*(sense_b - vref_level)
print a_mv b_mv
.endc
.end
