LECTRO comparator alone: input offset at the threshold common mode

vdd vdd 0 {vdd}
vss vss 0 0

* bias block stand-in: it sinks 2 uA from ibias at tt
iref ibias 0 2u

* vref from the divider and the sense node, stepped together about vref
vcm cm 0 {0.32*vdd}
rref cm vref 10k
vdelta drive cm dc 0
rsense drive sense 10k

xdut vdd vss vref sense ibias out lectro_comparator

* latch input and its wire
xln latch out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlp latch out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw out 0 10f

.control
set num_threads=1
save v(vdd) v(out)
* coarse sweep, then 0.1 mV steps on the same grid around the crossing; the fine points
* are those of a single 0.1 mV sweep over +-10 mV, at a quarter of its cost
dc vdelta -10m 10m 1m
let half = v(vdd)[0]/2
meas dc coarse when v(out)=$&half fall=1
* the fine run makes a new plot, so the levels are kept as variables
set half = "$&half"
let edge = (floor(coarse*1e4 + 0.5) - 15)*1e-4
set from = "$&edge"
let edge = (floor(coarse*1e4 + 0.5) + 15)*1e-4
set to = "$&edge"
dc vdelta $from $to 0.1m
meas dc trip when v(out)=$half fall=1
let offset_mv = 1000*trip
print offset_mv
.endc
.end
