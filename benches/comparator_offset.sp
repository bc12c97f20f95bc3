LECTRO comparator alone: offset as the oscillator uses it, stored and then crossed slowly

vdd vdd 0 {vdd}
vss vss 0 0

* bias block stand-in: it sinks 2 uA from ibias at tt
iref ibias 0 2u

* vref from the divider's level behind its Thevenin resistance
vcm cm 0 {0.32*vdd}
rref cm vref 200k
cref vref 0 0.4p

* zeroing until 1 us, then comparing: the sense node steps from 0 V to 15 mV below the threshold
* and ramps across it at 0.02 mV/ns
vphi phi 0 pwl(0 0 1u 0 1.002u {vdd})
vsense ramp 0 pwl(0 0 1u 0 1.016u {0.32*vdd - 15m} 2.516u {0.32*vdd + 15m})
rsense ramp sense 10k

xdut vdd vss vref sense ibias phi out lectro_comparator

* latch input and its wire
xln latch out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp latch out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw out 0 10f

.control
set num_threads=1
save v(vdd) v(out) v(sense)
tran 0.5n 2.6u 0 5n
let half = v(vdd)[0]/2
meas tran trip when v(out)=$&half fall=1 td=1.1u
meas tran sense_at_trip find v(sense) at=trip
let offset_mv = 1000*(sense_at_trip - 0.32*v(vdd)[0])
print offset_mv
.endc
.end
