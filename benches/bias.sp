LECTRO bias start-up from fully off

* supplies, the bias on its own source to read its current
vdd vdd 0 {vdd}
vddbias vddbias 0 {vdd}

* enable with a real edge
ven enraw 0 pwl(0 0 1u 0 1.002u {vdd})
ren enraw en 1k

xbias vddbias 0 en ib_a ib_b lectro_bias

* comparator ibias diodes (4/4 lvt as in the comparator), through current probes
vsensea ia ib_a 0
vsenseb ib ib_b 0
xloada ia ia vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwa ib_a 0 10f
cwb ib_b 0 10f

.control
set num_threads=1
save i(vsensea) i(vsenseb) i(vddbias)
tran 5n 13u 0 5n

* off state, before the enable edge
meas tran ioff avg i(vddbias) from=0.5u to=0.95u

* final values
meas tran ia_end avg i(vsensea) from=12u to=13u
meas tran ib_end avg i(vsenseb) from=12u to=13u
meas tran idd_end avg i(vddbias) from=12u to=13u

* last time outside the 10% band around the final value
let ia = i(vsensea)
let outside = abs(ia - ia_end) gt 0.1*abs(ia_end)
let tlast = vecmax(time * outside)
let settle_us = (tlast - 1.001u) * 1e6
let ib_ua = ia_end * 1e6
let ibb_ua = ib_end * 1e6
let idd_ua = -idd_end * 1e6
let ioff_na = -ioff * 1e9
echo "settle_us = $&settle_us"
echo "ib_ua = $&ib_ua"
echo "ibb_ua = $&ibb_ua"
echo "idd_ua = $&idd_ua"
echo "ioff_na = $&ioff_na"
.endc
.end
