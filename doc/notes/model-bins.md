# Missing model bins at the slow corners

The whole-circuit benches failed their operating point at slow_cold and slow_hot with "timestep too small". The log showed a BSIM4 parameter check failing with a negative Pclm for the bin of nfet_01v8 and pfet_01v8 at W = 0.42 um and L = 20 um, which the weak enable drivers and the start-up pull-up of the bias used. Both geometries simulate at tt and fast_hot, and the run setup of the sign-off tool turns the parameter check off, so the broken bin showed up only as a failed operating point.

Fix: every 20 um long device uses W = 0.5 um. Every MOSFET geometry of the cells was then run alone at tt, slow_cold, slow_hot and fast_hot, and all of them simulate.
