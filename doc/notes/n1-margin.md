# Return ratio at n1

The return ratio at n1 includes the follower loop as well as the Miller loops, so below the follower crossing its phase sits near -180 degrees. Its margin then depends on how far above the follower crossing it crosses unity, and on the pole at x1. Because the bus is an AC ground for the MOSCAP gate, that pole is the current buffer transconductance over the MOSCAP capacitance plus the x1 parasitic. The project row asks for 45 degrees.

Attempts, each from the loop bench:

1. Buffers at 15 uA, S3 at W = 4 um and L = 8 um: 12 degrees at tt.
2. Buffers at 30 uA: 24 degrees at tt.
3. S3 and XMf2 at W = 6 um and L = 12 um, which moves the slow-path doublet lower: 26 degrees at tt.
4. XMf1 at W = 300 um and L = 0.35 um, for less gate load on n1: the crossing rose to 21 MHz, but the margin fell to 19 degrees, because the x1 pole then sat closer to it.
5. Buffers at 50 uA in weak inversion (XMcb at W = 160 um, L = 1 um): 43 degrees at tt and 41 degrees at slow_cold, but the follower margin fell to 57 degrees at fast_hot.
6. MOSCAP raised from 4 pF to 6 pF to lower the follower crossing: 37 degrees at tt and 30.6 degrees at slow_cold with 1.2 V, with the follower margin at 65 degrees or more.

The sixth is kept, because the follower margin is a binding row and this one is the project's own. The step bench settles within 0.45 us at every corner. The row stays on the pending list. Because the MOSCAP itself sits in the x1 pole, a lower x1 parasitic helps only a little. The next step is more buffer transconductance at the same current, from a wider and shorter device deeper in weak inversion, or more buffer current.
