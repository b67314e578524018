# Untrimmed offset spread

The input offset at the reset code was simulated on 200 fixed-seed mismatch samples at tt and at slow_cold with `make offset-mc`, which runs the trim_range bench through `signoff sim --samples 200`. The figure is the follower offset at code 10000 (mid_mv), taken on the committed netlists of the sign-off run that the README quotes.

The results are listed below.

| Corner | Sigma | Least | Greatest | Trim range without mismatch |
|---|---|---|---|---|
| tt | 1.22 mV | -2.62 mV | 3.04 mV | -12.66 mV to 12.61 mV |
| slow_cold | 1.25 mV | -2.80 mV | 3.06 mV | -9.97 mV to 9.94 mV |

The range covers more than seven sigma at both corners. The largest contributions are the folding PMOS sources, whose transconductance is about five times that of the input pair, and then the input pair and the NMOS mirror.
