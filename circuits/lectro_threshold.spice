* LECTRO threshold: vref divider, charge and discharge switches

.subckt lectro_threshold vdd vss en vref x xa xb ya yb phi_a phi_b

* enable buffer
* minimum widths, static only. Standard-threshold pfets of 0.35 um length, because shorter
* or lvt pfets leak tens of nA across the supply at the fast corner.
xenbp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenbn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenp en_on en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xenn en_on en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* divider, k = 8/25
* Identical 36 kOhm units, so that k holds over temperature with the unit heads included.
* vref is the node above unit 8 from the bottom. To move k by one unit, rename the tap
* nodes on either side of it. 0.69 um is the narrowest width without the narrow-poly penalty.
xr1 divbottom tap1 vss sky130_fd_pr__res_high_po w=0.69 l=75.3
xr2 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.69 l=75.3
xr3 tap2 tap3 vss sky130_fd_pr__res_high_po w=0.69 l=75.3
xr4 tap3 tap4 vss sky130_fd_pr__res_high_po w=0.69 l=75.3
xr5 tap4 tap5 vss sky130_fd_pr__res_high_po w=0.69 l=75.3
xr6 tap5 tap6 vss sky130_fd_pr__res_high_po w=0.69 l=75.3
xr7 tap6 tap7 vss sky130_fd_pr__res_high_po w=0.69 l=75.3
xr8 tap7 vref vss sky130_fd_pr__res_high_po w=0.69 l=75.3
xr9 vref tap9 vss sky130_fd_pr__res_high_po w=0.69 l=75.3
xr10 tap9 tap10 vss sky130_fd_pr__res_high_po w=0.69 l=75.3
xr11 tap10 tap11 vss sky130_fd_pr__res_high_po w=0.69 l=75.3
xr12 tap11 tap12 vss sky130_fd_pr__res_high_po w=0.69 l=75.3
xr13 tap12 tap13 vss sky130_fd_pr__res_high_po w=0.69 l=75.3
xr14 tap13 tap14 vss sky130_fd_pr__res_high_po w=0.69 l=75.3
xr15 tap14 tap15 vss sky130_fd_pr__res_high_po w=0.69 l=75.3
xr16 tap15 tap16 vss sky130_fd_pr__res_high_po w=0.69 l=75.3
xr17 tap16 tap17 vss sky130_fd_pr__res_high_po w=0.69 l=75.3
xr18 tap17 tap18 vss sky130_fd_pr__res_high_po w=0.69 l=75.3
xr19 tap18 tap19 vss sky130_fd_pr__res_high_po w=0.69 l=75.3
xr20 tap19 tap20 vss sky130_fd_pr__res_high_po w=0.69 l=75.3
xr21 tap20 tap21 vss sky130_fd_pr__res_high_po w=0.69 l=75.3
xr22 tap21 tap22 vss sky130_fd_pr__res_high_po w=0.69 l=75.3
xr23 tap22 tap23 vss sky130_fd_pr__res_high_po w=0.69 l=75.3
xr24 tap23 tap24 vss sky130_fd_pr__res_high_po w=0.69 l=75.3
xr25 tap24 vdd vss sky130_fd_pr__res_high_po w=0.69 l=75.3

* power-down switch
* 20 um keeps its on-resistance near 0.01% of the divider, so its temperature drift moves
* vref by well under 0.1 mV.
xdivoff divbottom en_on vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* vref filter
* 0.4 pF, with about 0.3 pF of comparator inputs, against the 196 kOhm source lets vref
* settle to 0.5 mV within 1.5 us of enable at the slow corner
xcvref vref vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* charge switches
* 14 um for at most 260 Ohm at ss, 1.62 V, -20 C and 85 C, with the node at up to 0.6 V
* (k up to 0.37). Two fingers with x in the shared middle diffusion keep the sense-node
* junction small. A standard nfet leaks about 0.02 nA off at 85 C, the lvt some nA.
xcha x phi_a xa vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xchb x phi_b xb vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16

* phase complements
* standard 0.35 um pfet for low leakage, it only turns the discharge on, where a few ns do not matter
xinvap phi_an phi_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvan phi_an phi_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvbp phi_bn phi_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvbn phi_bn phi_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* discharge switches
* 4 um discharges 35 pF from 0.6 V to under 0.01 mV in 300 ns at the slow corner
xdisa ya phi_an vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdisb yb phi_bn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends lectro_threshold
