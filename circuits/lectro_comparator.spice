* LECTRO comparator: auto-zeroed NMOS first stage on a coupling capacitor, auto-zeroed PMOS pair,
* NMOS output stage, gated output

.subckt lectro_comparator vdd vss inp inn ibias phi out

* bias mirror
xmref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/4 um, takes the 2 uA reference
xl1 d1 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4 uA, first stage; its gm over the load on d1 sets most of the delay
xt2 cs2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 3 uA, second-stage tail
xl3 d3s ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 5 uA while armed. d3 must rise before xa3 lets go of it, and at 3 uA that alone
* took most of the delay at the slow corner.
xl3s d3 arm_mid d3s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Off until armed. While zeroing, xdlow holds d3 low and would otherwise sink the output
* stage's current for half of every period.

* input plate
* The plate sits on vref while the comparator zeroes and on the sense node while it compares,
* break before make, so the sense node never loads vref and vref sees no step from it.
xsref pl ref_on inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, the plate has a whole half period to settle
xsrefd inp ref_on_n inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Dummy on vref. With the plate floating, nearly all of xsref's channel charge leaves into vref
* when it opens, so the dummy is the same size.
xsin pl sense_on inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um, in series with 200 fF only, small junction on the sense node
xcc g1 pl sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 200 fF keeps the feedback switch's charge to a few tenths of a millivolt at g1

* first stage
* Its own offset is stored on xcc by the feedback switch. The diode limits the gain to about 15
* and holds d1 about 0.3 V above its zero level before the crossing, so that d1 only has to
* come back that far instead of from vdd.
xa1 d1 g1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.5 um, moderate inversion at 4 uA
xk1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.575 ad=0.12 as=0.12 pd=1.42 ps=1.42
* a 30th of xa1's W/L
xsf d1 zero g1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* feedback switch
xsfd g1 zero_n g1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Dummy, takes back the charge that xsf leaves on g1. Slightly over half size, which was
* found to null the change of the stored offset with the supply.

* second stage
* A PMOS pair, its mirror and a diode for a gain of about 10. While zeroing, the hold switch closes
* the pair around m, so m stores the level that balances the pair at the first stage's zero level,
* the pair's and mirror's offsets included. The diode also holds o2 about 0.1 V above its zero
* level before the crossing.
xp1 o2 m cs2 cs2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.5 um, its offset is stored on m
xp2 md d1 cs2 cs2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as xp1, small gate on d1
xn1 md md vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* mirror
xn2 o2 md vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* as xn1
xk2 o2 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* a tenth of the mirror's W/L
xsm o2 zero m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* hold switch, on the feedback switch's gate
xsmd m zero_n m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* half-size dummy
xcm m vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 200 fF, keeps xsm's charge under 0.05 mV at the input

* output stage
xa3 d3 o2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Against xl3's 5 uA it trips a little above o2's zero level. Before the crossing o2 sits
* about 0.1 V higher still, so after it o2 has only a short way to fall.
xdlow d3 arm_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Holds d3 low ("not crossed") until the output is armed, and while unbiased. While zeroing, o2
* sits near xa3's trip level and d3 can read either way; at -20 C the extracted cell rested with
* d3 high and had not pulled it down when the output was armed.
xbp crossed_n d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* low trip, d3 rises from near 0 V after the crossing
xbn crossed_n d3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* decided = !(crossed_n | !sense_on)
* Reads "not crossed" until the plate has joined the sense node, whatever d3 does while zeroing.
xdp1 decided_p crossed_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdp2 decided sense_on_n decided_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn1 decided crossed_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn2 decided sense_on_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output gate
* out = !(compare & armed & decided), inactive high while zeroing and until armed
xop1 out compare vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the latch input and wire
xop2 out armed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop3 out decided vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon1 out decided out_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* three in series
xon2 out_s1 armed out_s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon3 out_s2 compare vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compare enable
* compare_n = !(phi & bias_on)
xcep1 compare_n phi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcep2 compare_n bias_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcen1 compare_n phi compare_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcen2 compare_s bias_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcip compare compare_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcin compare compare_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* switch gates
* Everything but the arming happens at the compare edge, ordered by logic depth: the feedback
* and hold switches open one gate after compare rises, the plate leaves vref one gate after it
* and joins the sense node two gates later. Each separate edge costs the whole oscillator's
* simulation a burst of small time steps, so the sequence has no delay line of its own.
xzp zero compare vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xzn zero compare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzip zero_n zero vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xzin zero_n zero vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ref_on = !(compare | sense_on): never on together with sense_on
xrp1 ref_on_p compare vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrp2 ref_on sense_on ref_on_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrn1 ref_on compare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrn2 ref_on sense_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrip ref_on_n ref_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrin ref_on_n ref_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sense_on = compare & ref_on_n: off at once when comparing ends
xsop1 sense_on_n compare vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsop2 sense_on_n ref_on_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xson1 sense_on_n compare sense_on_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xson2 sense_on_s ref_on_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsoip sense_on sense_on_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsoin sense_on sense_on_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* arming delay
* armed rises about 8 ns after compare, once the stages have left their zero levels after the
* plate joined the sense node, and falls with compare. The long pull-down slews the MOS
* capacitor, the short pull-up resets it at once.
xarp arm_mid compare vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xarn arm_mid compare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xarc vss arm_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MOS capacitor, about 35 fF
xaop armed arm_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaon armed arm_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down detector
* A small tap of the bias mirror feeds bias_tap. With no bias current, bias_tap sits at 0 V and
* the weak pull-up holds bias_off high, which keeps the comparator zeroing with its output
* inactive. Once the bias runs, the sink overpowers the pull-up.
xdtap bias_tap ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/8 um, an eighth of the reference density, 0.25 uA
xddio bias_tap bias_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/4 um, long for a high gate level
xdsink bias_off bias_tap vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
* twice the diode, 0.5 uA
xdpull bias_off bias_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/16 um, weak. At 20 um the ss model fails its parameter check at -20 C.
xdinvp bias_on bias_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* standard threshold for low leakage
xdinvn bias_on bias_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* fast drop detector
* xdfast sees the bias line at once, while xdmem copies the tap current through bias_tap, which
* lags behind it. When the bias stops, bias_steady falls and xdkick sets bias_off within about
* 100 ns, in time for a 50 ns enable drop. The release waits for xdsink, so the comparator
* zeroes again from the restart.
xdfast bias_steady ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* twice the current of xdmem, so bias_steady stays high under mismatch and trips at half
xdmem bias_steady bias_tap vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
* as xdsink
xdhold vss bias_tap vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MOS capacitor, about 130 fF, so bias_tap remembers the bias current for over 100 ns
xdkick bias_off bias_steady vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* lvt to turn on at slow with bias_steady half down, 1 um long as 0.35 um leaked at fast
.ends lectro_comparator
