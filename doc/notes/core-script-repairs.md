# Core layout script repairs

Three faults of layout/arbquad_core.tcl were found in the drawn core before any device was added for the modes.

1. The terminal offsets were copied from the generators' output of the day: a 0.265 um margin between the cell box and the guard ring, the gate contact row 0.51 um under the ring, and a finger pitch of l + 0.29 um. The script now takes the fixed box from the abutment box that the generator records for each cell, and derives the gate row, the diffusion edge and the finger pitch from the generator's rule set (diff_gate_space, diff_surround, contact_size, poly_surround, gate_to_polycont and gate_to_diffcont).
2. The drain and source bars sat a quarter of the finger width either side of the diffusion centre, so in a finger narrower than about 1 um the two metal2 bars overlapped and shorted drain to source. A finger narrower than two bar pitches (0.96 um) now keeps the bars one pitch apart under the gate bar, and its source columns reach down past the diffusion to their bar. The cell is drawn without bottom gate contacts, so no metal1 lies there. Below a gate length of 0.26 um the generator alternates the gate contacts of a multi-finger device between top and bottom, which the script cannot join, so such a device is drawn as single-finger units side by side, with bars and drops running across all of them.
3. A device with no place in the rows was appended at the end of a row, which put the park switch XMpk and the hold gate XMhn about 155 um from XMs2. Every device must now have a place, either in a row or in the table of small switches that are placed right of the device they serve, and the script stops on one that has neither. XMpk, XMhn and XMhp sat 5 um to 15 um right of XMs2 when this was first drawn.

The repairs were tried on a copy of the core with three extra devices, a 0.42 um nfet of two fingers at l = 0.5 um, a 0.6 um pfet of three fingers at l = 0.15 um and a 2 um nfet of four fingers at l = 0.15 um. `signoff run signoff/arbquad_core.toml --only drc,lvs` found that copy clean in DRC and LVS on 2026-12-25, after a first try had shorted the narrow drain bar to the gate bar (fixed by the pitch under the gate bar) and left the short-gate fingers with open gates (fixed by the units). The core as committed is clean in the same run and measures 48,660 um2, up from 47,463 um2 because the three switches moved into the S2 row.

Once the chopper switches were added, the drops of the narrow devices could not all find room between the drops that cross the band above them, so every narrow device now takes 8 um with its gap, and the chopper's phase tracks lie at the bottom of the band, beside vss, park and sleep, away from n1, d2 and n2. XMpk, XMhn, XMhp and the power-down pull-down XMhs now sit 8 um to 32 um right of XMs2, and the core measures 253.0 um by 250.0 um (63,430 um2, `signoff run signoff/arbquad_core.toml --only drc,lvs`, clean, 2026-12-25).
