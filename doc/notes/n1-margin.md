# Return ratio at n1

The return ratio at n1 includes the follower loop as well as the Miller loops, so below the follower crossing its phase sits near -180 degrees, and its margin depends on how far above the follower crossing it crosses unity and on the pole at x1 (current buffer transconductance over the MOSCAP channel capacitance). The project row asks for 45 degrees.

Attempts, each from the loop bench at tt with vin 1.0 V:

1. Buffers at 15 uA, S3 at W = 4 um, L = 8 um: 12 degrees.
2. Buffers at 30 uA: 24 degrees.
3. S3 and XMf2 at W = 6 um, L = 12 um, moving the slow-path doublet lower: 26 degrees.

The step bench shows one overshoot of about 10 % that has settled within 0.35 us at every corner, and the follower margin is 64 degrees or more. The row stays on the pending list with its best figure. The next steps are a smaller XMf1 gate load on n1 and a current buffer with a lower channel capacitance at x1.
