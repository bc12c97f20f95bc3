LECTRO charge-switch resistance, discharge and vref settling

* supplies, the threshold block on its own source
vdd vdd 0 {vdd}
vddth vddth 0 {vdd}

* Enable and phases through about 1 kOhm with ns edges. The dc values hold phi_a high
* and en asserted for the operating point that gives the resistance.
ven enraw 0 dc {vdd} pwl(0 0 0.2u 0 0.202u {vdd})
ren enraw en 1k
vphia phiaraw 0 dc {vdd} pwl(0 0 3u 0 3.001u {vdd})
rphia phiaraw phi_a 1k
vphib phibraw 0 dc 0 pwl(0 0)
rphib phibraw phi_b 1k

xthreshold vddth 0 en vref x xa xb ya yb phi_a phi_b lectro_threshold

* timing network: R1 through a current probe, R2 and the capacitors of the slow range on side B
xr1 vdd r1end 0 sky130_fd_pr__res_high_po w=0.69 l=1103
vprobe r1end x 0
xr2a xa ya sky130_fd_pr__res_generic_po w=1 l=3112
xr2b xb yb sky130_fd_pr__res_generic_po w=1 l=3112
xca ya 0 sky130_fd_pr__cap_mim_m3_1 w=46.8 l=46.8
xcb yb 0 sky130_fd_pr__cap_mim_m3_1 w=132 l=132

* sense node A held at the threshold, standing in for the comparator crossing
exa xa 0 vref 0 1

* comparator inputs and wiring on vref
cwvref vref 0 0.3p
cwx x 0 20f
cwxb xb 0 0.25p

* side B starts charged, to show the discharge
.ic v(yb)=0.6 v(xb)=0.6

.control
set num_threads=1
save v(vref) v(yb) i(vddth) v(x) v(xa) i(vprobe)
tran 2n 8u 0 5n

* discharge of 35 pF from 0.6 V, 300 ns after the start
meas tran yb_end find v(yb) at=300n
let discharge_mv = yb_end * 1000
echo "discharge_mv = $&discharge_mv"

* vref within 0.5 mV, from the enable edge
meas tran vref_end avg v(vref) from=7u to=8u
let vr = v(vref)
let outside = abs(vr - vref_end) gt 0.5m
let tlast = vecmax(time * outside)
let vref_us = (tlast - 0.201u) * 1e6
echo "vref_us = $&vref_us"

* supply current, disabled and running
meas tran ioff avg i(vddth) from=0.05u to=0.15u
meas tran irun avg i(vddth) from=7u to=8u
let ioff_na = -ioff * 1e9
let idiv_ua = -irun * 1e6
echo "ioff_na = $&ioff_na"
echo "idiv_ua = $&idiv_ua"

* on-resistance from the operating point with phi_a high
op
let ron = (v(x) - v(xa)) / i(vprobe)
let vsense = v(xa)
echo "ron_ohm = $&ron"
echo "vsense_v = $&vsense"
.endc
.end
