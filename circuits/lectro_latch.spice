* LECTRO phase latch, break-before-make drivers and clk output
.subckt lectro_latch vdd vss en set_n reset_n phi_a phi_b clk

* run enable
* en_core follows en, but it cannot fall after a clk rising edge until
* clk_delayed has followed it, and it cannot rise after a clk falling edge
* until clk_delayed has followed that. So en itself never makes a clk pulse
* shorter than clk_delayed takes to follow, which is the hold time when the
* delay node starts from rest. keep is the latch term.
* AOI22: en_core_n = !(clk & clk_delayed_n | en & keep)
xm1 en_core_n clk aoi_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um: two in series hold the rise near the pull-down
xm2 en_core_n clk_delayed_n aoi_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um, as xm1
xm3 aoi_mid en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um, as xm1
xm4 aoi_mid keep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um, as xm1
xm5 en_core_n clk aoi_hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: two in series
xm6 aoi_hold clk_delayed_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um, as xm5
xm7 en_core_n en aoi_run vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um, as xm5
xm8 aoi_run keep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um, as xm5

* en_core buffer
xm9 en_core en_core_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 3 um: fans out to eight gate inputs
xm10 en_core en_core_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5 um, as xm9

* keep = en_core | clk | clk_delayed_n
xm11 keep_p1 en_core vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5 um: three in series, speed is not needed
xm12 keep_p2 clk keep_p1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5 um, as xm11
xm13 keep_n clk_delayed_n keep_p2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5 um, as xm11
xm14 keep_n en_core vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5 um: minimum logic device
xm15 keep_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5 um, as xm14
xm16 keep_n clk_delayed_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5 um, as xm14
xm17 keep keep_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: balances the 0.5 um pull-down
xm18 keep keep_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5 um: minimum logic device

* clk delay for the hold time
* Long stacked devices slew the delay node, so the hold time is set by
* current into the MOS capacitor and not by gate delays.
xm19 delay_p clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/4 um, two in series: 30 to 50 ns hold after a falling edge of clk
xm20 delay_n clk delay_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/4 um, as xm19
xm21 delay_n clk delay_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/8 um, two in series: 40 to 50 ns hold after a rising edge of clk
xm22 delay_s clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/8 um, as xm21
xm23 vss delay_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/4 um MOS capacitor, about 140 fF
xm24 clk_delayed delay_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.5 um: small, to limit crowbar current on the slow ramp
xm25 clk_delayed delay_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.5 um, as xm24
xm26 clk_delayed_n clk_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: balances the 0.5 um pull-down
xm27 clk_delayed_n clk_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5 um: minimum logic device

* reset input
xm28 reset reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: balances the 0.5 um pull-down
xm29 reset reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5 um: small load on the comparator output
xm30 reset_gated_n en_core vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: NAND2 pull-up
xm31 reset_gated_n reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um, as xm30
xm32 reset_gated_n en_core reset_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: two in series
xm33 reset_s reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um, as xm32

* SR latch, phase A preset while en_core is low
* phase_a = !(set_n & phase_b & en_core)
xm34 phase_a set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: NAND3 pull-up
xm35 phase_a phase_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um, as xm34
xm36 phase_a en_core vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um, as xm34
xm37 phase_a set_n set_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5 um: three in series
xm38 set_s1 phase_b set_s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5 um, as xm37
xm39 set_s2 en_core vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5 um, as xm37
* phase_b = !(reset_gated_n & phase_a)
xm40 phase_b reset_gated_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: NAND2 pull-up
xm41 phase_b phase_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um, as xm40
xm42 phase_b reset_gated_n phase_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: two in series
xm43 phase_s phase_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um, as xm42

* phase A driver
* drive_a_n = !(phase_a & en_core & clear_b), clear_b high once phi_b is low
xm44 drive_a_n phase_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: NAND3 pull-up
xm45 drive_a_n en_core vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um, as xm44
xm46 drive_a_n clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um, as xm44
xm47 drive_a_n phase_a drive_a_s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um: three in series drive the 5 um output pull-up quickly
xm48 drive_a_s1 en_core drive_a_s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um, as xm47
xm49 drive_a_s2 clear_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um, as xm47
xm50 phi_a drive_a_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 5 um: sharp turn-on into about 40 fF of switch gates and inverters
xm51 phi_a drive_a_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um: fast turn-off, it starts the dead time
* Dead time: a weak long pull-up slows clear_a so that phi_b rises about
* 1 ns after phi_a has fallen.
xm52 clear_a phi_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/3 um lvt: sets the dead time, 0.7 to 1.5 ns over the corners
xm53 clear_a phi_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: strong pull-down, low switching point

* phase B driver
* drive_b_n = !(phase_b & en_core & clear_a)
xm54 drive_b_n phase_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: NAND3 pull-up
xm55 drive_b_n en_core vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um, as xm54
xm56 drive_b_n clear_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um, as xm54
xm57 drive_b_n phase_b drive_b_s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um, as xm47
xm58 drive_b_s1 en_core drive_b_s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um, as xm47
xm59 drive_b_s2 clear_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um, as xm47
xm60 phi_b drive_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 5 um, as xm50
xm61 phi_b drive_b_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um, as xm51
xm62 clear_b phi_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/3 um, as xm52
xm63 clear_b phi_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um, as xm53

* clk output
* clk_n = !(phase_a & en_core)
xm64 clk_n phase_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: NAND2 pull-up
xm65 clk_n en_core vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um, as xm64
xm66 clk_n phase_a clk_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: two in series
xm67 clk_s en_core vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um, as xm66
xm68 clk_1 clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5 um: first buffer stage, taper about 3
xm69 clk_1 clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
* 0.65 um, as xm68
xm70 clk_2 clk_1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 um: second buffer stage
xm71 clk_2 clk_1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5 um, as xm70
xm72 clk clk_2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 10 um: about 0.15 ns rise into 50 fF at the slow corner
xm73 clk clk_2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 um, as xm72
.ends lectro_latch
