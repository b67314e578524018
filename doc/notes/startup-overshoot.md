# Bus overshoot at start-up

## 1. What was seen

On a 2 us supply ramp the bus rose to 1.29 V against a 1.0 V input at fs, -40 C, 1.62 V, about 1 us after the ramp ended, and to 1.11 V on the 10 us ramp of the powerup bench (`signoff sim runs/crossings.toml powerup --corner fs_cold_low --schematic --at ramp=2,10`, schematic core as committed before this note, 2026-12-25). The powerup bench now takes the ramp time as its parameter ramp, in microseconds, and prints overshoot_mv, the highest bus level up to the input step less the settled level just before it. Row startup_overshoot holds it to 50 mV with ramps of 2 us and 10 us at every corner, and runs/crossings.toml carries the same row so that the crossings judge it too.

The table below gives the overshoot before the fix, with S4 already at 8:1 (commit 50c57c2), on the extracted core. The corners of the specification come from `signoff sim signoff/arbquad.toml powerup -j 2` (06:45 UTC to 06:47 UTC) and the crossings from `signoff sim runs/crossings.toml powerup --corner ss_cold_low,ff_hot_low,sf_cold_low,fs_cold_low,ss_cold_passives_low,ff_hot_passives_high --at ramp=2,10 -j 2` (to 06:48 UTC), both on 2026-12-25.

| Corner | 2 us ramp | 10 us ramp |
|---|---|---|
| tt | 234.0 mV | 0.7 mV |
| slow_cold | 279.0 mV | 92.4 mV |
| slow_hot | 140.6 mV | 1.6 mV |
| fast_hot | 125.6 mV | 1.2 mV |
| fast_hot_low | 86.1 mV | 1.3 mV |
| ss_cold_low | 247.0 mV | 73.1 mV |
| ff_hot_low | 115.9 mV | 1.6 mV |
| sf_cold_low | 202.0 mV | 22.1 mV |
| fs_cold_low | 301.2 mV | 95.9 mV |
| ss_cold_passives_low | 211.1 mV | 51.3 mV |
| ff_hot_passives_high | 190.9 mV | 1.4 mV |

On the schematic core at fs_cold_low the design before the S4 change gave 286.8 mV and 107.1 mV, and the one with S4 at 8:1 304.3 mV and 99.9 mV, so the S4 change did not cause the overshoot.

## 2. Cause

The bias starts only near the end of a fast ramp (at 1.6 V to 1.7 V on a 2 us ramp, at 1.3 V at -40 C on a 10 us ramp), when the input is already close to 1.0 V and the bus is still at 0 V. The node voltages and branch currents below were read from the schematic core at fs_cold_low on a 2 us ramp, which ends at 3.0 us.

| Time | Bus | n1 | x1 | vcb | n2 | XMf1 | Bus source | S4 |
|---|---|---|---|---|---|---|---|---|
| 3.20 us | 0.003 V | 1.609 V | 0.058 V | 0.417 V | 0.002 V | 93 uA | 94 uA | 0 |
| 3.45 us | 0.003 V | 0.719 V | 0.017 V | 0.678 V | 0.012 V | 130 uA | 133 uA | 0 |
| 3.60 us | 0.183 V | 0.050 V | 0.042 V | 0.793 V | 1.195 V | 0 | 132 uA | 0 |
| 3.80 us | 0.622 V | 0.116 V | 0.111 V | 0.912 V | 1.319 V | 0 | 130 uA | 166 uA |
| 3.92 us | 1.022 V | 0.212 V | 0.203 V | 0.980 V | 1.535 V | 0 | 129 uA | 210 uA |
| 4.00 us | 1.304 V | 0.781 V | 0.372 V | 1.094 V | 1.499 V | 293 uA | 127 uA | 221 uA |

The PMOS fold sources come up with vbp and lift n1 to the supply, because the cascode bias vcb charges the 5.5 pF of the buffer gates from 5 uA and lags by about 0.3 us. XMf1 then holds the bus at 0 V against the bus source. Once vcb is up, the NMOS mirror takes n1 down, and with the bus 1 V below the input the whole tail current pulls n1 onto x1, where XMcb1 is in triode. The bus source is the first branch to drive the bus, and S4 joins it within 0.2 us at up to 2.4 times its working current as n2 rises to the rail, so the bus climbs at 1.6 V/us, rising to 3.5 V/us. XMf1, the only sink, stays off, and the MOSCAP gives no Miller feedback while the bus is below x1 plus its threshold. When the bus passes the input, n1 must climb 0.5 V to 0.6 V before XMf1 sinks again, with the triode XMcb1 adding its 2.7 pF gate to the 1.2 pF of XMf1, which takes 80 ns to 100 ns. The bus runs 0.3 V past the input in that time. On a 10 us ramp at 125 C the bias starts early enough for the bus to follow the input, and no overshoot is left.

## 3. Attempts

The first attempts tested the cause with ideal elements added to the bench deck (not to the product), on the schematic core at fs_cold_low with a 2 us ramp. Each figure is the overshoot.

| Attempt | Overshoot |
|---|---|
| None | 305 mV |
| n2 held at or below 1.15 V, then 1.25 V | 289 mV, 303 mV |
| n3 held at or above 0.33 V, which caps S4 near 1.5 times its working current | 285 mV |
| vcb held at its level from the start of the ramp | 180 mV (138 mV on the 10 us ramp, worse than 100 mV) |
| x1 held at or above 0.15 V, then 0.2 V | 245 mV, 227 mV |
| n1 held at or above 0.3 V, 0.4 V, 0.45 V, 0.5 V | 74 mV, 31 mV, 16 mV, 4 mV |
| n1 held at or above 0.45 V by a source of at most 5 uA, 10 uA, 20 uA, 50 uA | 186 mV, 50 mV, 11 mV, 14 mV |

A limit on S4 or on n2 leaves the overshoot in place, and an earlier cascode bias only shortens the time that the bus is held low. Only a floor on n1 removes it, and the floor must source about the tail current. A fixed floor cannot be used, because n1 works at 0.55 V when hot and 0.69 V when cold, and a clamp strong enough at 0.45 V would leak too much at 0.55 V for the 100 dB gain. The floor is therefore taken relative to the working level of n1, from a replica of XMs2. A current into n1 equal to k times the shortfall of a replica of XMs2 against a fraction of the S2 load gave 0 mV (k = 32, a quarter), 118 mV (k = 32, a tenth) and 21 mV (k = 8, a half).

The circuit then built is a replica of XMs2 against half a bias unit (XMclr). Its excess is taken by an NMOS diode and mirrored eight times into n1 through an NMOS and a PMOS mirror. In normal operation the replica sinks all of XMclr, fsense rests near vss, and both mirrors are off, so n1 sees only the replica gates.

1. Replica of two XMs2 devices (floor where each carries half the S2 load), added to the bench deck on the schematic core: at most 1.2 mV at the five corners and the six crossings on both ramps. Drawn in the core, the rising step of the step bench slowed from 0.70 us to 0.89 us at slow_cold, since XMf1 keeps half its current while n1 sits on the floor.
2. Replica of four XMs2 devices (floor where each carries a quarter of the S2 load, 40 mV to 60 mV under the working level), drawn in the core. Kept.

When the replica was first drawn as one 10 um device in two fingers, LVS shorted park to vss. The Magic device generator names each cell by a hash of its parameters, and that device and XMpk (1 um, one finger) hashed to the same name, so one cell was drawn over the other. The replica is now four separate 5 um devices, each the same cell as XMs2, and no two devices of different size in the drawn core share a cell.

## 4. Result

The figures below come from `signoff sim signoff/arbquad.toml powerup step -j 2` on the extracted core, with the worst over the corners of the specification. The run before the floor was made on 2026-12-25 from 06:35 UTC to 06:36 UTC (overshoot from the run of 06:45 UTC above) and the run with the floor from 07:15 UTC to 07:17 UTC.

| Row | Limit | Before the floor | With the floor |
|---|---|---|---|
| startup_overshoot | at most 50 mV | 279.0 mV (slow_cold, 2 us) | 1.47 mV (slow_hot, 10 us) |
| startup | at most 20 us | 4.09 us | 3.99 us (slow_hot) |
| function | at most 2 mV | 0.56 mV | 0.55 mV (slow_hot) |
| supply_current | at most 600 uA | 445 uA | 448 uA (tt) |
| settling | at most 1.5 us | 0.71 us | 0.72 us (slow_cold) |
| settling_fall | at most 1.5 us | 0.72 us | 0.74 us (slow_cold) |

The overshoot with the floor is given below for every corner of the specification (same run) and every crossing. fs_cold_low comes from `make crossings-fs_cold_low`, which runs every block bench there, the powerup bench with this row among them (2026-12-25, 07:39 UTC to 07:42 UTC), and the other crossings from `signoff sim runs/crossings.toml powerup --corner ss_cold_low,ff_hot_low,sf_cold_low,ss_cold_passives_low,ff_hot_passives_high -j 2` (07:42 UTC to 07:44 UTC), all on the extracted core.

| Corner | 2 us ramp | 10 us ramp |
|---|---|---|
| tt | 0.07 mV | 0.59 mV |
| slow_cold | 0.00 mV | 0.30 mV |
| slow_hot | 0.52 mV | 1.47 mV |
| fast_hot | 0.57 mV | 1.11 mV |
| fast_hot_low | 0.66 mV | 1.28 mV |
| ss_cold_low | 0.00 mV | 0.36 mV |
| ff_hot_low | 0.62 mV | 1.52 mV |
| sf_cold_low | 0.00 mV | 0.42 mV |
| fs_cold_low | 0.00 mV | 0.33 mV |
| ss_cold_passives_low | 0.14 mV | 0.44 mV |
| ff_hot_passives_high | 0.41 mV | 1.32 mV |

A figure of 0.00 mV means that the bus approached its level from below. Ramps of 1 us, 3 us, 5 us and 20 us at fs_cold_low and slow_cold gave 0.46 mV at most (`signoff sim runs/crossings.toml powerup --corner fs_cold_low,slow_cold --at ramp=1,3,5,20 -j 2`, 07:45 UTC). The bench holds its input step at 45 us, so it cannot take ramps much longer than 40 us, and the 1 ms ramp was not run.


Every block bench was also run at the other five crossings with the floor in place (`make -j2 crossings-ss_cold_low crossings-ff_hot_low crossings-sf_cold_low crossings-ss_cold_passives_low crossings-ff_hot_passives_high`, 2026-12-25, 07:51 UTC to 07:59 UTC), and every row that runs/crossings.toml judges there was met. Read from the same logs, the least n1 phase margin over the six crossings is 54.4 deg (fs_cold_low, 1.2 V input) and the slowest step settling 0.67 us (ff_hot_passives_high).

In trim mode the clamp set the comparator oscillating near its threshold, so its output device now has a header on en_b (XMclh) and the clamp acts in normal mode only (doc/notes/trim-comparator-speed.md). The start-up ramp runs in normal mode, so the figures above are not affected by the header; the sign-off run quoted in the README repeats them at the five corners.
