# Bus dip at the end of trim

When trim_en falls the bus drivers return while n1 and n2 still sit at the levels of the last comparator decision. With 20 ns enable edges the bus moved by 91 mV to 123 mV on the six tt samples before the loop recovered, against the 20 mV that the exit row allows.

Attempts, each on the trim bench at tt:

1. Fast enables: 91 mV to 123 mV.
2. Weak enable drivers that return the footers and headers over about 1 us, headers after footers: 75 mV at the nominal sample.
3. Both enables ramped together from trim_en: 103 mV.

The second is kept. The dip comes from the gain nodes sitting at a rail, so the next step is a return state in the trim logic that brings back the fast path (XMf1 and the bus source) before S4 and the n2 branch. The row stays on the pending list.
