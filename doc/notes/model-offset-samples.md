# Offset samples in the model bench

The first fixed-seed offset samples of the model bench gave a sigma of 1.75 mV over 48 samples at tt, against 2.06 mV over 200 samples from `make offset-mc`. The deck switched the kit's mismatch on with `.param MC_MM_SWITCH=1` after the corner header, which had already set it to 0 before the kit's files were read, and gave `.option seed=N` ahead of the header.

Part of the kit's mismatch is fixed when its files are read, so part of it stayed off. The bench now writes each sample's header as signoff writes one for a mismatch sample, with the switch set to 1 and the seed in place before the kit's files, and the same 48 samples gave 2.21 mV at tt and 2.39 mV at slow_cold (`signoff sim signoff/arbquad.toml model --corner X`, 2026-12-25).

The comparator threshold is found on a DC sweep of a probe current out of trimb in trim mode. A second sweep of 0.05 nA steps across the crossing needed gmin stepping at nearly every point and ran for minutes per sample, so the bench takes the crossing from the 2 nA sweep alone, about 20 uV at the input.
