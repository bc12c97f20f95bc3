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

Runs `build/crossed/BENCH-CORNER` of commit f34e668. Every block is its
schematic but the timing cell, which is in the sense bench alone, as its
extracted netlist with R2's body capacitance.

| row (limit) | ss_cold_low_rc | ss_hot_high_rc | ff_hot_low_vdd | ff_cold_high_rc | sf_cold_low_vdd | fs_cold_low_vdd |
|---|---|---|---|---|---|---|
| comparator_headroom (at least 100 mV) | 226.1 | 393.5 | 497.4 | 724.0 | 261.8 | 460.9 |
| comparator_idle_out (at least 1.46 V) | 1.62 | 1.62 | 1.62 | 1.98 | 1.62 | 1.62 |
| comparator_delay (at most 12 ns, pending) | 23.2 | 31.8 | 28.8 | 33.4 | 30.8 | 27.0 |
| offset without mismatch, A and B (mV) | -0.05, -0.05 | -0.05, -0.05 | -0.15, -0.15 | -0.05, -0.05 | -0.05, -0.05 | -0.05, -0.05 |
| bias_settle (at most 2 us) | 0.26 | 0.26 | 0.18 | 0.51 | 0.39 | 0.37 |
| charge_switch_ron at -20 and 85 C (at most 260 Ohm) | 152.5, 177.2 | 152.4, 177.1 | 76.4, 135.5 | 48.1, 91.1 | 105.4, 134.4 | 138.7, 169.1 |
| sense_cp (at most 400 fF) | 358.3 | 386.9 | 359.3 | 387.1 | 372.4 | 386.6 |
| latch_dead_time (at least 0.3 ns) | 1.54 | 1.60 | 0.97 | 0.57 | 1.42 | 1.00 |
| startup_bias (at most 10 us) | 0.45 | 0.48 | 0.17 | 0.52 | 0.36 | 0.36 |
| startup_edge, the later range (at most 10 us) | 2.30 | 3.91 | 2.60 | 4.40 | 3.34 | 3.33 |

Every block works at every crossing, and every row that is met at the
locked corners is met here too. The comparator delay misses its review row
here as it does at the locked corners (pending, with its three attempts).
The offset without mismatch is the sweep's own step (0.1 mV): the
comparators balance at the threshold. The charge switch row is judged at -20
and 85 C whatever the corner's own temperature.

The closest margins are the comparator's tail headroom at ss, cold, with low
R and C (226 mV, against 296 mV at the locked slow corner), Cp at the
crossings with high capacitance or the fs process (387 fF against 400 fF),
and the latch's dead time at ff, cold, with high R and C (0.57 ns against
0.3 ns). Nothing failed, so no block was changed for these cases.
