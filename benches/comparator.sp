LECTRO comparator: power-down state, tail headroom, delay on the sense-node ramp, input capacitance

.param kref=0.32
.param vth={kref*vdd}
.param slope=0.45e6
.param ten=200n
.param trise=2.6u
.param tknee={trise+200n}
.param vknee={vth-60m}

vdd vdd 0 {vdd}
vss vss 0 0

* comparator on its own supply, to read its current
vddcomp vddcomp 0 {vdd}

* enable, low at the start of the transient
ven en_src 0 dc {vdd} pwl(0 0 {ten} 0 {ten+2n} {vdd})
ren en_src en 1k

* bias and threshold
xbias vdd vss en ib_a ib_b lectro_bias
xthreshold vdd vss en vref x xa xb ya yb phi_a phi_b lectro_threshold

* charge switches held open, capacitor tops discharged
vphia phi_a 0 0
vphib phi_b 0 0
rx x 0 1meg
rya ya 0 1k
ryb yb 0 1k

* sense node A: at 0 V through enable and vref settling, then a fast rise and the real ramp
* through the crossing
vsense src 0 dc {vth} ac 1 pwl(0 0 {trise} 0 {tknee} {vknee} {tknee+600n} {vknee+slope*600n})
rsense src xa 100k
csense xa 0 0.25p
vmeter xa xin 0

* sense node B stays discharged
rxb xb 0 100k

xcompa vddcomp vss vref xin ib_a reset_n lectro_comparator
xcompb vdd vss vref xb ib_b set_n lectro_comparator

* replica of comparator A's tail, gate and drain set to its levels in .control
* The extracted comparator renumbers its own devices, so their saturation voltage can't be read.
vrepg repg 0 0
vrepd repd 0 0
xreplica repd repg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* latch inputs and their wires
xlna latch_a reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlpa latch_a reset_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnb latch_b set_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlpb latch_b set_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwa reset_n 0 10f
cwb set_n 0 10f

.control
set num_threads=1
save v(vdd) v(en) v(xin) v(xa) v(vref) v(reset_n) v(set_n) i(vmeter) i(vddcomp) v(ib_a) v(xcompa.cs1)

* balanced at the threshold, bias running
op
let idd_balanced_ua = -1e6*i(vddcomp)
print idd_balanced_ua
let tail_gate = v(ib_a)
let tail_drain = v(xcompa.cs1)
alter vrepg dc=$&tail_gate
alter vrepd dc=$&tail_drain
op
let headroom_mv = 1000*(@m.xreplica.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xreplica.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print headroom_mv

* input capacitance at the crossing and with the sense node discharged
ac lin 1 1meg 1meg
let cin_ff = 1e15*imag(i(vmeter)/v(xin))/(2*pi*1e6)
print cin_ff
alter vsense dc=0
ac lin 1 1meg 1meg
let cin_idle_ff = 1e15*imag(i(vmeter)/v(xin))/(2*pi*1e6)
print cin_idle_ff

* times as in the parameters above, which .control cannot read
tran 0.2n 3.2u 0 0.5n

* disabled, then enable and bias start-up with both sense nodes at 0 V
meas tran ioff avg i(vddcomp) from=20n to=200n
let idd_off_na = -1e9*ioff
meas tran idle_out_v min v(reset_n) from=0 to=1.2u
meas tran idle_out_b_v min v(set_n) from=0 to=1.2u
print idd_off_na

* delay from the crossing of vref to out at vdd/2
meas tran tcross when v(xa)=v(vref) rise=1 td=2.6u
let half = v(vdd)[0]/2
meas tran tout when v(reset_n)=$&half fall=1 td=2.6u
let delay_ns = 1e9*(tout-tcross)
print delay_ns
.endc
.end
