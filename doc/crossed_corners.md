# Crossed corners

The locked corners move transistors, resistors and capacitors together:
slow is ss with high R and C at 1.62 V and -20 C, fast is ff with low R and
C at 1.98 V and 85 C. The specification's ranges also allow them to move
apart, and the supply to sit low while the transistors are fast and hot. We
ran each block's shortest bench once at six such crossings, outside CI, with
`make -j 2 crossed` (corners in `benches/design.toml`, no mismatch samples).
The locked corners stay as they are.

| corner | process | vdd | temp | R and C |
|---|---|---|---|---|
| ss_cold_low_rc | ss | 1.62 V | -20 C | low |
| ss_hot_high_rc | ss | 1.62 V | 85 C | high |
| ff_hot_low_vdd | ff | 1.62 V | 85 C | low |
| ff_cold_high_rc | ff | 1.98 V | -20 C | high |
| sf_cold_low_vdd | sf | 1.62 V | -20 C | typical |
| fs_cold_low_vdd | fs | 1.62 V | -20 C | typical |

## Results

Runs `build/crossed/BENCH-CORNER` of commit fc84dbb, with `make -j 2
crossed`. The timing cell and the comparators are their extracted netlists
(the timing cell with R2's body capacitance), every other block its
schematic. An earlier round on commit f34e668, with the comparators'
schematic and a 500 um range segment, found the same rows met.

| row (limit) | ss_cold_low_rc | ss_hot_high_rc | ff_hot_low_vdd | ff_cold_high_rc | sf_cold_low_vdd | fs_cold_low_vdd |
|---|---|---|---|---|---|---|
| comparator_headroom (at least 100 mV) | 223.3 | 390.7 | 495.6 | 720.3 | 257.3 | 458.7 |
| comparator_idle_out (at least 1.46 V) | 1.62 | 1.62 | 1.62 | 1.98 | 1.62 | 1.62 |
| comparator_delay (at most 12 ns, pending) | 30.9 | 42.0 | 38.4 | 44.5 | 41.3 | 35.8 |
| offset without mismatch, A and B (mV) | -0.15, -0.15 | -0.15, -0.15 | -0.25, -0.25 | -0.15, -0.15 | -0.15, -0.15 | -0.05, -0.05 |
| bias_settle (at most 2 us) | 0.26 | 0.26 | 0.18 | 0.51 | 0.39 | 0.37 |
| charge_switch_ron at -20 and 85 C (at most 260 Ohm) | 152.5, 177.2 | 152.4, 177.1 | 76.4, 135.5 | 48.1, 91.1 | 105.4, 134.4 | 138.7, 169.1 |
| sense_cp (at most 400 fF) | 375.3 | 396.1 | 375.4 | 397.2 | 385.2 | 397.1 |
| latch_dead_time (at least 0.3 ns) | 1.54 | 1.60 | 0.97 | 0.57 | 1.42 | 1.00 |
| startup_bias (at most 10 us) | 0.45 | 0.48 | 0.17 | 0.51 | 0.36 | 0.36 |
| startup_edge, the later range (at most 10 us) | 2.30 | 3.91 | 2.60 | 4.40 | 3.34 | 3.33 |

Every block works at every crossing, and every row that is met at the
locked corners is met here too. The comparator delay misses its review row
here as it does at the locked corners (pending, with its three attempts).
The offset without mismatch is within two steps of the sweep (0.1 mV): the
comparators balance at the threshold. The charge switch row is judged at -20
and 85 C whatever the corner's own temperature.

The closest margins are Cp at the crossings with high capacitance or the fs
process (396 to 397 fF against 400 fF; 397.5 fF at the locked slow corner,
`signoff sim signoff/lectro.toml sense --corner slow`, run
`build/runs/sense11_slow`), which grew by about 10 fF with the drawn
comparator's input wiring, the comparator's tail headroom at ss, cold, with
low R and C (223 mV), and the latch's dead time at ff, cold, with high R and
C (0.57 ns against 0.3 ns). Nothing failed, so no block was changed for
these cases.
