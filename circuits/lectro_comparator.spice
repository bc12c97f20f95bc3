* LECTRO comparator: lvt PMOS pair on resistor loads, clamped PMOS gain stage, NMOS gain stage,
* two inverters, output forced high while unbiased

.subckt lectro_comparator vdd vss inp inn ibias out

* bias mirror
xmref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/4 um, long for matching, takes the 2 uA reference
xmt1 cs1 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8/4 um, 4 uA tail of the input pair
xmt2 cs2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8/4 um, 4 uA for the second stage
xmt3 p ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/4 um, 1 uA load of the third stage

* input pair
xm11 d1 inp cs1 cs1 sky130_fd_pr__pfet_01v8_lvt w=40 l=1.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 60 um2 per side for 2 mV offset sigma, wide for weak inversion
xm12 d2 inn cs1 cs1 sky130_fd_pr__pfet_01v8_lvt w=40 l=1.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 60 um2 per side for 2 mV offset sigma, wide for weak inversion
* The loads must stay small. With the sense node at 0 V the whole tail flows in one load, and
* that drain must stay below the common source or the device enters triode and its gate-drain
* capacitance lands on the sense node. The first-stage gain is capped at about I*R/(2*n*UT).
* About 68 kohm a side, 0.27 V at idle and 0.13 V at balance at tt. Each load is four series
* segments, interleaved with the other side's in the layout. A segment of 34.915 um keeps the
* total of one 143 um body, the extra contact heads included.
xr11a d1 ra1 vss sky130_fd_pr__res_high_po w=0.69 l=34.915
xr11b ra1 ra2 vss sky130_fd_pr__res_high_po w=0.69 l=34.915
xr11c ra2 ra3 vss sky130_fd_pr__res_high_po w=0.69 l=34.915
xr11d ra3 vss vss sky130_fd_pr__res_high_po w=0.69 l=34.915
xr12a d2 rb1 vss sky130_fd_pr__res_high_po w=0.69 l=34.915
xr12b rb1 rb2 vss sky130_fd_pr__res_high_po w=0.69 l=34.915
xr12c rb2 rb3 vss sky130_fd_pr__res_high_po w=0.69 l=34.915
xr12d rb3 vss vss sky130_fd_pr__res_high_po w=0.69 l=34.915

* second stage
* The pair and the mirror are referred to the input through a first-stage gain of only about 2.2,
* so at 8 and 9 um2 they gave 1.35 and 1.56 mV of the 2.87 mV offset sigma. Their area costs
* delay, the pair's most, because its gate loads the first-stage outputs.
xm21 m d1 cs2 cs2 sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 24 um2, 0.78 mV at the input, standard threshold to stay saturated over the mirror
xm22 o d2 cs2 cs2 sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 24 um2, 0.78 mV at the input, standard threshold to stay saturated over the mirror
xm23 m m vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 6/6 um, 0.56 mV at the input, square for a low gm per area, lvt for a low level
xm24 o m vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 6/6 um, 0.56 mV at the input, square for a low gm per area, lvt for a low level

* third stage and output
xm31 p o vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.5 um, trips about 70 mV above the mirror level at tt
xi1n q p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum inverter
xi1p q p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* standard threshold, the lvt device leaked 0.4 uA at fast with p high
xi2n out q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the latch input and wire
xi2p out q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives the latch input and wire, standard threshold for low leakage
* second-stage clamp
* Without it, o rests near 0 V while the sense node is low and must slew about 0.5 V after
* the crossing. The clamp holds o at a replica level below the third-stage trip point, so
* only the last few tens of millivolts are left. Its current comes out of the second-stage tail.
xct clamp_top ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/8 um, 0.25 uA
xcr clamp_top clamp_top clamp_bottom vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* replica of xcl, body effect included
xcb clamp_bottom clamp_bottom vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
* xm31 at low density, for a clamp level safely below the trip point (16 um let the output
* fall at slow)
xcl cs2 clamp_top o vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* small, little load on o

* power-down detector
* A small tap of the bias mirror feeds bias_tap. With no bias current, bias_tap sits at 0 V, the
* weak pull-up holds bias_off high and the output is forced inactive. Once the bias runs, the
* sink overpowers the pull-up, which bias_tap also turns nearly off.
xdtap bias_tap ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/8 um, an eighth of the reference density, 0.25 uA
xddio bias_tap bias_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/4 um, long for a high gate level
xdsink bias_off bias_tap vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
* twice the diode, 0.5 uA
xdpull bias_off bias_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/16 um, weak, far below the sink once bias_tap rises. At 20 um the ss model fails its
* parameter check at -20 C.
xdinvp bias_on bias_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum inverter, standard threshold for low leakage
xdinvn bias_on bias_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum inverter
xdclamp clamp_top bias_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Holds the clamp off while unbiased. Otherwise it drains the whole second-stage tail into the
* held output, the mirror starves, and at release o overshoots past the trip point.
xdoffo o bias_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum, little load on the second-stage output
xdoffp p bias_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum, little load on the third-stage output
* fast drop detector
* xdfast sees the bias line at once, while xdmem copies the tap current through bias_tap, which
* lags behind it. When the bias stops, bias_steady falls and xdkick sets bias_off within about
* 100 ns, in time for a 50 ns enable drop. The release waits for xdsink, so the output stays
* held until the second-stage mirror has recovered from the restart.
xdfast bias_steady ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* twice the current of xdmem, so bias_steady stays high under mismatch and trips at half
xdmem bias_steady bias_tap vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
* as xdsink, 0.5 uA while the bias runs; half of that let bias_steady fall too late at slow
xdhold vss bias_tap vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MOS capacitor, about 130 fF, so bias_tap remembers the bias current for over 100 ns
xdkick bias_off bias_steady vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* lvt to turn on at slow with bias_steady half down, 1 um long as 0.35 um leaked bias_off high at fast
.ends lectro_comparator
