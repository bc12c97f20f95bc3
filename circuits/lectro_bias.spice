* LECTRO bias: beta multiplier with start-up, power-down and two current sinks

.subckt lectro_bias vdd vss en ib_a ib_b

* enable inverter
* Every pfet that sits off across the full supply is standard-threshold, because a short lvt
* pfet leaks over 0.1 uA there at the fast corner.
* minimum sizes, static only
xinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* beta multiplier core
* W/L of 1/8 for about 1 uA with the resistor below, L of 8 for low supply sensitivity
xm1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four times the width of xm1 for the multiplier ratio
xm2 pg ng source vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.69 um wide as the divider units, 300 um long for about 1 uA per branch at tt
xr source vss vss sky130_fd_pr__res_high_po w=0.69 l=300
* lvt for headroom at 1.62 V, L of 4 for matching the two branches
xm3 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* current sinks to the comparators
* twice xm1 for 2 uA, separate instances so that each has its own mismatch
xma ib_a ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb ib_b ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down
* small, they only hold the gate lines
xoffp pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffn ng en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* start-up
* The pull-up is a standard-threshold pfet driven from ng, so it is fully on while ng sits at 0 V
* and nearly off once the core runs (vdd - ng stays near its 1.05 V threshold).
* minimum size, a series enable only
xsuen pullup en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* two of the longest binned length in series hold the standing current under 0.06 uA at fast
xsup1 pullmid ng pullup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsup2 sense ng pullmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* twice the current of xm1, far stronger than the pull-up once running
xsun sense ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the sense node low while disabled
xsuoff sense en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* kick into the pmos diode, L of 1 limits its pull while the core comes up
xkick pg sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends lectro_bias
