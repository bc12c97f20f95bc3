LECTRO latch testbench: dead time, clk edges, en low state and en glitches

* supply
vsup vdd 0 {vdd}

* en from the pin, 1 ns edges through 1 kOhm
* Events: on at 1.0 us, off 2 ns after a rising clk edge, on at 2.3 us, off
* 2 ns after a falling edge, on at 3.0 us, off for 50 ns mid-charge at 3.2 us,
* off for 5 ns at 4.3 us.
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd} 1.8375u {vdd} 1.8385u 0 2.3u 0 2.301u {vdd}
+ 2.7195u {vdd} 2.7205u 0 3u 0 3.001u {vdd} 3.2u {vdd} 3.201u 0 3.25u 0 3.251u {vdd}
+ 4.3u {vdd} 4.301u 0 4.305u 0 4.306u {vdd})
ren en_src en 1k

* comparator outputs: inverter-like drive, 2 ns edges, 5 kOhm, 30 ns low pulses
* The pulses at 0.3 us and 0.6 us fall while en is low and must be ignored.
vreset reset_src 0 pwl(0 {vdd} 0.3u {vdd} 0.302u 0 0.33u 0 0.332u {vdd}
+ 1.417u {vdd} 1.419u 0 1.447u 0 1.449u {vdd}
+ 2.717u {vdd} 2.719u 0 2.747u 0 2.749u {vdd}
+ 3.667u {vdd} 3.669u 0 3.697u 0 3.699u {vdd}
+ 4.74u {vdd} 4.742u 0 4.77u 0 4.772u {vdd})
rreset reset_src reset_n 5k
vset set_src 0 pwl(0 {vdd} 0.6u {vdd} 0.602u 0 0.63u 0 0.632u {vdd}
+ 1.834u {vdd} 1.836u 0 1.864u 0 1.866u {vdd}
+ 4.084u {vdd} 4.086u 0 4.114u 0 4.116u {vdd}
+ 5.157u {vdd} 5.159u 0 5.187u 0 5.189u {vdd})
rset set_src set_n 5k
* estimated wire loads, as at the top level
cw_set set_n 0 10f
cw_reset reset_n 0 10f

xdut vdd 0 en set_n reset_n phi_a phi_b clk lectro_latch

* next stages: a 5 um charge switch gate and a local inverter on each phase
xsw_a 0 phi_a 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinp_a inv_a phi_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn_a inv_a phi_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_b 0 phi_b 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinp_b inv_b phi_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn_b inv_b phi_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire loads
cw_phi_a phi_a 0 10f
cw_phi_b phi_b 0 10f
* output load
cload clk 0 50f

.save v(en) v(phi_a) v(phi_b) v(clk) v(set_n) v(reset_n) i(vsup)
.tran 0.1n 5.4u 0 0.1n

* dead time at every phase swap, 10% of vdd on both phases
.meas tran a_off1 when v(phi_a)={0.1*vdd} fall=1 td=1.4u
.meas tran b_on1 when v(phi_b)={0.1*vdd} rise=1 td=1.4u
.meas tran b_off1 when v(phi_b)={0.1*vdd} fall=1 td=1.8u
.meas tran a_on1 when v(phi_a)={0.1*vdd} rise=1 td=1.8u
.meas tran a_off2 when v(phi_a)={0.1*vdd} fall=1 td=3.6u
.meas tran b_on2 when v(phi_b)={0.1*vdd} rise=1 td=3.6u
.meas tran b_off2 when v(phi_b)={0.1*vdd} fall=1 td=4.0u
.meas tran a_on2 when v(phi_a)={0.1*vdd} rise=1 td=4.0u
.meas tran dead_ns param='min(min(b_on1-a_off1, a_on1-b_off1), min(b_on2-a_off2, a_on2-b_off2))*1e9'

* clk edge into 50 fF
.meas tran clk_rise trig v(clk) val={0.1*vdd} rise=1 td=1.8u targ v(clk) val={0.9*vdd} rise=1 td=1.8u
.meas tran clk_fall trig v(clk) val={0.9*vdd} fall=1 td=1.4u targ v(clk) val={0.1*vdd} fall=1 td=1.4u
.meas tran clk_rise_ns param='clk_rise*1e9'
.meas tran clk_fall_ns param='clk_fall*1e9'

* en low state
.meas tran idle_max_mv max par('1000*max(max(v(phi_a), v(phi_b)), v(clk))') from=0.1u to=0.99u

* en off 2 ns after a rising edge: the pulse is held for the hold time
.meas tran clk_up_t when v(clk)={0.5*vdd} rise=1 td=1.8u
.meas tran en_off_t when v(en)={0.5*vdd} fall=1 td=1.8u
.meas tran en_after_edge_ns param='(en_off_t-clk_up_t)*1e9'
.meas tran clk_down_t when v(clk)={0.5*vdd} fall=1 td=1.8u
.meas tran clk_held_high_ns param='(clk_down_t-clk_up_t)*1e9'
.meas tran held_phase_max_mv max par('1000*max(v(phi_a), v(phi_b))') from=1.95u to=2.29u

* en off 2 ns after a falling edge: no pulse may follow
.meas tran glitch_max_mv max par('1000*v(clk)') from=2.73u to=2.99u

* en off for 50 ns mid-charge: the pulse ends with en, phase A restarts
.meas tran mid_up_t when v(clk)={0.5*vdd} rise=1 td=2.9u
.meas tran mid_down_t when v(clk)={0.5*vdd} fall=1 td=3.1u
.meas tran mid_again_t when v(clk)={0.5*vdd} rise=1 td=3.1u
.meas tran mid_high_ns param='(mid_down_t-mid_up_t)*1e9'
.meas tran mid_low_ns param='(mid_again_t-mid_down_t)*1e9'

* en off for 5 ns just after the hold time: clk stays low for the hold time
.meas tran short_down_t when v(clk)={0.5*vdd} fall=1 td=4.25u
.meas tran short_up_t when v(clk)={0.5*vdd} rise=1 td=4.25u
.meas tran clk_held_low_ns param='(short_up_t-short_down_t)*1e9'

* supply current while off and over the first period after enable
.meas tran idd_off_ua avg par('-1e6*i(vsup)') from=0.1u to=0.29u
.meas tran idd_run_ua avg par('-1e6*i(vsup)') from=1.0u to=1.834u
.end
