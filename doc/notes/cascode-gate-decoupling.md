# Follower margin on a 120 pF bus at fast_hot

## 1. Failure

The sign-off run of 2026-12-25 at commit d777f7c gave the row phase_margin_load 54.19 deg at fast_hot with a 120 pF bus and a 1.0 V input, against 55 deg, and 54.71 deg at fast_hot_low. Before the chopper switches were drawn into the core the same point gave 56.2 deg. On the schematic core it gives 56.9 deg (`signoff sim signoff/arbquad.toml loop --corner fast_hot --at cbus=120e-12 --at vin=1.0 --schematic`), so the drawn core lost 2.7 deg.

## 2. Cause

The extracted core netlist of that point was simulated again with the wire capacitances of chosen nets removed (ngspice on copies of run.sp and cells.spice of the loop run, measure.py loop on each):

| Wire capacitance removed | Phase margin | n1 phase margin |
|---|---|---|
| none | 54.09 deg | 52.18 deg |
| all of n1, n1g and n1f (277 fF) | 56.33 deg | 54.45 deg |
| trima, trimb, ca and cb | 55.25 deg | 52.49 deg |
| n1 to vcb only (24 fF) | 54.92 deg | 52.93 deg |
| n1f, n1g and n1 to vss (75 fF) | 54.69 deg | 53.03 deg |
| x1 and x2 | 53.33 deg | 51.89 deg |

The 24 fF from n1 to vcb cost more than the 75 fF from the n1 nets to vss. vcb, the gate of the current buffers XMcb1 and XMcb2, is fed by one 5 uA unit through the 60 kohm resistor and the diode XMcbd, about 70 kohm, and carries the 640 um2 of the buffer gates. Its pole is therefore below the unity-gain frequency, and above it x1 and n1 move vcb, so the buffers no longer hold x1 and x2 as common-gate stages and the n1 side leaks into the d2 side. The layout only added coupling to a node that was never quiet.

## 3. Fix

Decoupling vcb to vss was tried on the same extracted netlist:

| Added on vcb | Phase margin | UGF | n1 phase margin |
|---|---|---|---|
| 1 pF ideal | 57.76 deg | 3.98 MHz | 57.89 deg |
| 2 pF ideal | 59.22 deg | 3.96 MHz | 59.89 deg |
| 4 pF ideal | 60.48 deg | 3.95 MHz | 61.45 deg |
| MIM, 30 um by 30 um | 58.77 deg | 3.97 MHz | 59.29 deg |
| nfet, 4 fingers of 10 um, L = 4 um | 58.16 deg | 3.98 MHz | 58.46 deg |
| nfet, 4 fingers of 10 um, L = 8 um | 59.59 deg | 3.96 MHz | 60.36 deg |
| pfet to vdd, 4 fingers of 10 um, L = 8 um | 58.96 deg | 3.96 MHz | 59.55 deg |
| MOSCAP 5 % larger, for comparison | 56.81 deg | 3.89 MHz | 54.21 deg |

The core now has XMcbc, an nfet of 4 fingers of 10 um by 8 um (about 2.7 pF) with its gate on vcb and its channel on vss, drawn in the row of the current buffers. It is a decoupling device of a bias node, not a compensation capacitor: the follower's compensation is still the one MOSCAP XMcc. An nfet takes 320 um2 where the MIM needs 900 um2 of metal 3 and 4 that the drops of the core use. A larger MOSCAP was the other way, but it buys less margin and takes unity-gain frequency from slow_cold, where the row has 18 % to spare.

The operating point of the loop deck puts vcb at 0.875 V at slow_cold and 1.0 V at fast_hot, 0.24 V and 0.46 V above the diode XMcbd, which runs near threshold, so the channel of XMcbc stays inverted.

## 4. Check

Runs on the drawn core with XMcbc (`signoff sim signoff/arbquad.toml BENCH --corner C`, 2026-12-25):

| Bench, corner | Figure |
|---|---|
| loop, fast_hot, 120 pF, 1.0 V | phase margin 59.66 deg, n1 phase margin 60.45 deg, UGF 3.95 MHz, chop phase margin 59.59 deg |
| loop, slow_cold | UGF 2.37 MHz (2.42 MHz before), phase margin 63.88 deg, n1 phase margin 58.94 deg, phase_margin_load 62.02 deg |
| step, slow_cold | settling 0.81 us, falling 0.87 us (0.73 us and 0.80 us before) |
| powerup, tt | start-up 1.24 us, supply 453.4 uA |
| wakeup, tt, slow_cold, fast_hot, fast_hot_low | wake settling 2.06, 2.58, 1.95 and 2.34 us |

XMcbc slows the charging of vcb at wake-up, which the bias_wait ramp of arbquad_bias_pd already waits for (doc/notes/wake-dip.md); the wake overshoot stayed at 1.4 mV to 3.6 mV. `signoff run signoff/arbquad_core.toml` passed DRC, LVS and its rows on the new layout; the core stays 253.0 um by 250.0 um.
