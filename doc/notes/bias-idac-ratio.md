# Trim DAC current ratio of the bias block

## 1. Failure

The first idac output of arbquad_bias was a pfet_01v8 of W = 2 um and L = 2 um on vbp, a quarter of the 8 um vbp reference diode. It was meant to source IREF/4 into the trim DAC, but it sourced between 0.32 and 0.39 of IREF across the corners. At tt it gave 1.69 uA where 1.25 uA was expected.

## 2. Cause

The 2 um device has a lower threshold than the 8 um diode because of the narrow-width effect of the PDK model (|VTH| of 1.009 V against 1.045 V at tt). The diode carries 5 uA in 8 um, so it runs near threshold, and a 36 mV shift then raises the current by about a third. The shift also varies with corner, so the error cannot be removed by a fixed width correction at L = 2.

## 3. Fix

The output device was made wider and longer, so that it shares the threshold of the diode more closely. The final device is W = 3.75 um, L = 4 um, with the width set in simulation for IDAC = 1.25 uA at tt. The options compared are listed below, as the ratio IDAC/IREF over the six corners (tt, slow_cold, slow_hot, fast_hot, and sf and fs at -40 C and 1.62 V).

| Output device                 | IDAC/IREF, min | IDAC/IREF, max | Remark                       |
|-------------------------------|----------------|----------------|------------------------------|
| W = 2, L = 2                  | 0.317          | 0.388          | first cut                    |
| W = 1.5, L = 2                | 0.258          | 0.334          | width trim alone             |
| W = 9.2, L = 8                | 0.240          | 0.258          |                              |
| four W = 8.6, L = 2 in series | 0.247          | 0.252          | three devices left in triode |
| W = 3.75, L = 4               | 0.245          | 0.262          | chosen                       |

The series stack matches best, but its upper devices work in triode, and every device of the block must stay in saturation at 1.62 V. The single L = 4 device holds the ratio within 5 % of IREF/4 and keeps more than 400 mV of saturation margin with the idac pin at 1.0 V.

## 4. Later change

The trim range bench then gave a step of 0.568 mV at slow_cold, below the 0.62 mV that a 9.5 mV range needs. The output device was widened to W = 4.5 um at the same L, about 0.3 IREF, which gave 0.643 mV at slow_cold and 1.10 mV at fast_hot.

## 5. Temperature

A fixed share of IREF gives a trim step that grows with absolute temperature, which breaks a trim made once on the tester. idac is now the XMPDAC copy less a third of a diode current that XRCT sets, and XMPDAC is W = 6.8 um at L = 4 (doc/notes/trim-temperature.md).
