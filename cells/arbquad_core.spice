* ------------------------------------------------------------------------
* arbquad_core.spice       four-stage amplifier with MOSCAP compensation
* ------------------------------------------------------------------------

.subckt arbquad_core vdd vss inp inn vout n2 trima trimb vbn vbp en en_b park sleep p1 p1b p2 p2b

* Every device is written as its drawn fingers (w per finger, m fingers),
* because the kit's models depend on finger width. mult = m keeps one
* mismatch draw per device, with its sigma set by the whole area.

* ------------------------------------------------------------------------
* S1: NMOS pair folded into an NMOS cascode mirror
* ------------------------------------------------------------------------
* The pair drains sit near vdd, so the pair keeps its headroom at a 1.2 V
* input on the fast hot corner, where n1 falls to 0.55 V.

XMtail tail vbn  vss   vss sky130_fd_pr__nfet_01v8 w=4    l=2    m=2  mult=2  ad=0.87   as=0.87   pd=6.435 ps=6.435 $ 10 uA, two bias units
XM1    trima g1  tail  vss sky130_fd_pr__nfet_01v8 w=5    l=2    m=4  mult=4  ad=1.087  as=1.087  pd=7.935 ps=7.935 $ 40 um2 for offset
XM2    trimb g2  tail  vss sky130_fd_pr__nfet_01v8 w=5    l=2    m=4  mult=4  ad=1.087  as=1.087  pd=7.935 ps=7.935 $ 40 um2 for offset
XMpf1  trima vbp vdd   vdd sky130_fd_pr__pfet_01v8 w=88   l=8    m=8  mult=8  ad=19.14  as=19.14  pd=132.4 ps=132.4 $ 110 uA fold, L = 8 for gain and 5632 um2 of matching area
XMpf2  trimb vbp vdd   vdd sky130_fd_pr__pfet_01v8 w=88   l=8    m=8  mult=8  ad=19.14  as=19.14  pd=132.4 ps=132.4 $ 110 uA fold, L = 8 for gain and 5632 um2 of matching area

* PMOS cascodes with their gates on vss, because this kit's PMOS threshold
* alone leaves the fold sources 0.3 V at 1.62 V and -40 C.
XMpc1  n1    vss ca    ca    sky130_fd_pr__pfet_01v8 w=8    l=1    m=4  mult=4  ad=1.45   as=1.45   pd=10.36 ps=10.36 $ sets ca near one VSG
XMpc2  d2    vss cb    cb    sky130_fd_pr__pfet_01v8 w=8    l=1    m=4  mult=4  ad=1.45   as=1.45   pd=10.36 ps=10.36 $ sets cb near one VSG

* NMOS cascode mirror. The cascode sources x1 and x2 are the current
* buffers. The x1 pole is their transconductance over the MOSCAP, and the
* n1 margin rests on its ratio to the pair's, so they carry about 105 uA, ten
* times the tail (doc/notes/n1-margin.md).
XMcb1  n1    vcb x1    vss sky130_fd_pr__nfet_01v8 w=20   l=1    m=16 mult=16 ad=3.081  as=3.081  pd=21.56 ps=21.56 $ 105 uA buffer in weak inversion, same density as XMcbd
XMcb2  d2    vcb x2    vss sky130_fd_pr__nfet_01v8 w=20   l=1    m=16 mult=16 ad=3.081  as=3.081  pd=21.56 ps=21.56 $ 105 uA buffer in weak inversion, same density as XMcbd
XMn4   m4    d2  vss   vss sky130_fd_pr__nfet_01v8 w=47   l=7    m=4  mult=4  ad=10.22  as=10.22  pd=70.94 ps=70.94 $ low gm/Id, 1316 um2 for offset
XMn3   m3    d2  vss   vss sky130_fd_pr__nfet_01v8 w=47   l=7    m=4  mult=4  ad=10.22  as=10.22  pd=70.94 ps=70.94 $ low gm/Id, 1316 um2 for offset

* ------------------------------------------------------------------------
* Chopper
* ------------------------------------------------------------------------
* Phase 1 (p1 high) is the plain connection and holds while chop is low.
* In phase 2 the pair gates, the drains of the pair and fold sources
* (trima, trimb) and the mirror drains (m4, m3) change sides, so the
* offset of XM1/XM2, XMpf1/XMpf2 and XMn3/XMn4 reaches the bus with
* alternating sign. The trim DAC and the ripple correction inject at trima
* and trimb, inside the chopper, so their correction is chopped with the
* offset that it cancels.
*
* The gate switches break before make on the non-overlapping phases,
* because both on would tie vin to the bus. The drain switches carry the
* fold and mirror currents and must never leave them without a path, so
* they make before break: each is held off by the opposite phase and is
* therefore on through the gap.

* Pair gates: a gate of 20 um and 10 um measured 17.8 kohm at 1.0 V on the
* slow cold corner, which keeps its pole with the pair gate above 25 MHz.
XMgan  g1    p1   inp  vss sky130_fd_pr__nfet_01v8 w=5    l=0.15 m=2  mult=2  ad=1.087  as=1.087  pd=7.935 ps=7.935 $ inp to XM1, phase 1
XMgap  g1    p1b  inp  vdd sky130_fd_pr__pfet_01v8 w=10   l=0.15 m=2  mult=2  ad=2.175  as=2.175  pd=15.44 ps=15.44 $ twice the NMOS
XMgbn  g2    p1   inn  vss sky130_fd_pr__nfet_01v8 w=5    l=0.15 m=2  mult=2  ad=1.087  as=1.087  pd=7.935 ps=7.935 $ inn to XM2, phase 1
XMgbp  g2    p1b  inn  vdd sky130_fd_pr__pfet_01v8 w=10   l=0.15 m=2  mult=2  ad=2.175  as=2.175  pd=15.44 ps=15.44 $ twice the NMOS
XMgcn  g1    p2   inn  vss sky130_fd_pr__nfet_01v8 w=5    l=0.15 m=2  mult=2  ad=1.087  as=1.087  pd=7.935 ps=7.935 $ inn to XM1, phase 2
XMgcp  g1    p2b  inn  vdd sky130_fd_pr__pfet_01v8 w=10   l=0.15 m=2  mult=2  ad=2.175  as=2.175  pd=15.44 ps=15.44 $ twice the NMOS
XMgdn  g2    p2   inp  vss sky130_fd_pr__nfet_01v8 w=5    l=0.15 m=2  mult=2  ad=1.087  as=1.087  pd=7.935 ps=7.935 $ inp to XM2, phase 2
XMgdp  g2    p2b  inp  vdd sky130_fd_pr__pfet_01v8 w=10   l=0.15 m=2  mult=2  ad=2.175  as=2.175  pd=15.44 ps=15.44 $ twice the NMOS

* Fold side: trima and trimb sit one cascode VSG below vdd, where only a
* PMOS conducts on the slow cold corner. 40 um drops 11 mV there.
XMsa1  trima p2   ca   vdd sky130_fd_pr__pfet_01v8 w=10   l=0.15 m=4  mult=4  ad=2.175  as=2.175  pd=15.44 ps=15.44 $ trima to the n1 cascode, phase 1
XMsb1  trimb p2   cb   vdd sky130_fd_pr__pfet_01v8 w=10   l=0.15 m=4  mult=4  ad=2.175  as=2.175  pd=15.44 ps=15.44 $ trimb to the d2 cascode, phase 1
XMsa2  trima p1   cb   vdd sky130_fd_pr__pfet_01v8 w=10   l=0.15 m=4  mult=4  ad=2.175  as=2.175  pd=15.44 ps=15.44 $ trima to the d2 cascode, phase 2
XMsb2  trimb p1   ca   vdd sky130_fd_pr__pfet_01v8 w=10   l=0.15 m=4  mult=4  ad=2.175  as=2.175  pd=15.44 ps=15.44 $ trimb to the n1 cascode, phase 2

* Dummies on ca and cb, half of a 40 um switch, each held by the
* complement of the phase that drives the switch beside it. Without them
* the channel charge of the fold switches dipped ca and cb by 40 mV in the
* gap and lifted the bus by about 0.2 mV after each edge.
XMdca1 ca    p2b  ca   vdd sky130_fd_pr__pfet_01v8 w=10   l=0.15 m=2  mult=2  ad=2.175  as=2.175  pd=15.44 ps=15.44 $ beside XMsa1
XMdca2 ca    p1b  ca   vdd sky130_fd_pr__pfet_01v8 w=10   l=0.15 m=2  mult=2  ad=2.175  as=2.175  pd=15.44 ps=15.44 $ beside XMsb2
XMdcb1 cb    p2b  cb   vdd sky130_fd_pr__pfet_01v8 w=10   l=0.15 m=2  mult=2  ad=2.175  as=2.175  pd=15.44 ps=15.44 $ beside XMsb1
XMdcb2 cb    p1b  cb   vdd sky130_fd_pr__pfet_01v8 w=10   l=0.15 m=2  mult=2  ad=2.175  as=2.175  pd=15.44 ps=15.44 $ beside XMsa2

* Mirror side: x1 and x2 sit at 0.2 V to 0.3 V, where an NMOS is well on.
* Their channel charge reaches the MOSCAP at x1, so they are kept small:
* at 8 um they moved the bus by 2.5 mV at each edge, at 4 um by 0.9 mV,
* and they drop 14 mV on the slow cold corner.
XMsm1  m4    p2b  x1   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 m=2  mult=2  ad=0.435  as=0.435  pd=3.435 ps=3.435 $ XMn4 to x1, phase 1
XMsm2  m3    p2b  x2   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 m=2  mult=2  ad=0.435  as=0.435  pd=3.435 ps=3.435 $ XMn3 to x2, phase 1
XMsm3  m4    p1b  x2   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 m=2  mult=2  ad=0.435  as=0.435  pd=3.435 ps=3.435 $ XMn4 to x2, phase 2
XMsm4  m3    p1b  x1   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 m=2  mult=2  ad=0.435  as=0.435  pd=3.435 ps=3.435 $ XMn3 to x1, phase 2

* Dummies on x1 and x2, three quarters of a switch each, held by the
* other phase. Each takes up the channel charge of the switch that opens
* beside it as that switch closes. Half a switch cut the bus dip after
* each edge from about 0.45 mV to 0.15 mV at tt, and three quarters
* balanced the dips of the two edges best.
XMdx1a x1    p2   x1   vss sky130_fd_pr__nfet_01v8 w=3    l=0.15               ad=0.87   as=0.87   pd=6.58  ps=6.58  $ beside XMsm1
XMdx1b x1    p1   x1   vss sky130_fd_pr__nfet_01v8 w=3    l=0.15               ad=0.87   as=0.87   pd=6.58  ps=6.58  $ beside XMsm4
XMdx2a x2    p2   x2   vss sky130_fd_pr__nfet_01v8 w=3    l=0.15               ad=0.87   as=0.87   pd=6.58  ps=6.58  $ beside XMsm2
XMdx2b x2    p1   x2   vss sky130_fd_pr__nfet_01v8 w=3    l=0.15               ad=0.87   as=0.87   pd=6.58  ps=6.58  $ beside XMsm3

* Cascode bias: x1 sits at the resistor drop, 0.3 V, which keeps XMn4
* saturated for gain and leaves the MOSCAP 0.1 V above threshold
XMpcb  vcb   vbp vdd   vdd sky130_fd_pr__pfet_01v8 w=8    l=2                 ad=2.32   as=2.32   pd=16.58 ps=16.58 $ 5 uA, one bias unit
XRcb   vcb   cbd vss sky130_fd_pr__res_high_po_0p35 l=63.5                                           $ about 60 kohm
XMcbd  cbd   cbd vss   vss sky130_fd_pr__nfet_01v8 w=8    l=1    m=2  mult=2  ad=1.74   as=1.74   pd=12.43 ps=12.43 $ XMcb density at one bias unit

* vcb decoupling. vcb is fed through about 70 kohm, and the 640 um2 of the
* XMcb1 and XMcb2 gates put its pole below the unity-gain frequency, so x1
* moved vcb and the buffers stopped being common-gate stages there.
* The drawn core also couples 24 fF of n1 onto vcb. Without this device
* the follower margin at fast_hot on a 120 pF bus was 54.1 deg, with it
* 59.7 deg (doc/notes/cascode-gate-decoupling.md). vcb sits 0.24 V
* (slow_cold) to 0.46 V (fast_hot) above the diode XMcbd, which runs near
* threshold, so the channel stays inverted.
XMcbc  vss   vcb vss   vss sky130_fd_pr__nfet_01v8 w=10   l=8    m=4  mult=4  ad=2.175  as=2.175  pd=15.44 ps=15.44 $ about 2.7 pF on vcb

* Probe link on n1: the return-ratio bench injects across it
XRn1   n1    n1g sky130_fd_pr__res_generic_po w=0.5 l=0.5                                         $ one square, about 50 ohm

* XMf1 gate switch. In trim mode it takes the 1.2 pF gate of XMf1 off n1,
* so the comparator moves n1 five times faster, and leaves that gate at its
* last working level for the return to normal mode. At L = 0.15 it leaked
* 0.43 nA onto the held gate at ff and 125 C, and at L = 0.5 it leaks about
* half as much, much of it through its junction. Two 4 um fingers keep
* its resistance near 0.5 kohm.
XMfg   n1f   en  n1g   vss sky130_fd_pr__nfet_01v8 w=4    l=0.5  m=2  mult=2  ad=0.87   as=0.87   pd=6.435 ps=6.435 $ gate pole near 250 MHz

* Park switch. In the last cycle of a trim it diode-connects S2, which
* takes n1 off the comparator rail to the level at which XMs2 carries its
* load, close to its working level, before XMfg closes onto it.
XMpk   n2    park n1g  vss sky130_fd_pr__nfet_01v8 w=1    l=0.5               ad=0.29   as=0.29   pd=2.58  ps=2.58  $ long for low leakage onto n1 when hot

* n1 floor clamp. On a large slew the whole tail current pulls n1 to x1,
* XMcb1 falls into triode, and n1 has to climb back 0.5 V with its 2.7 pF
* gate on it while the bus runs on, which overshot the bus by 0.3 V at
* start-up (doc/notes/startup-overshoot.md). Four copies of XMs2 sink all
* of XMclr, half a bias unit, until n1 sits 40 mV to 60 mV under its
* working level, where each carries a quarter of the S2 load. Below that
* the excess is mirrored eight times into n1. In normal operation fsense
* rests near vss and both mirrors are off, so only the XMcld gates load n1.
XMclr  fsense  vbp    vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=2                 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ half a bias unit, as XMs2l
XMcld1 fsense  n1g    vss vss sky130_fd_pr__nfet_01v8 w=5    l=0.5               ad=1.45   as=1.45   pd=10.58 ps=10.58 $ copy of XMs2
XMcld2 fsense  n1g    vss vss sky130_fd_pr__nfet_01v8 w=5    l=0.5               ad=1.45   as=1.45   pd=10.58 ps=10.58 $ copy of XMs2
XMcld3 fsense  n1g    vss vss sky130_fd_pr__nfet_01v8 w=5    l=0.5               ad=1.45   as=1.45   pd=10.58 ps=10.58 $ copy of XMs2
XMcld4 fsense  n1g    vss vss sky130_fd_pr__nfet_01v8 w=5    l=0.5               ad=1.45   as=1.45   pd=10.58 ps=10.58 $ copy of XMs2
XMclk  fsense  fsense vss vss sky130_fd_pr__nfet_01v8 w=2    l=1                 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ takes the excess
XMclm  fmirror fsense vss vss sky130_fd_pr__nfet_01v8 w=2    l=1    m=4  mult=4  ad=0.3625 as=0.3625 pd=2.862 ps=2.862 $ 4:1 to XMclk
XMclp  fmirror fmirror vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=1                 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ mirror diode
XMclo  n1      fmirror clos vdd sky130_fd_pr__pfet_01v8 w=4   l=1    m=2  mult=2  ad=0.87   as=0.87   pd=6.435 ps=6.435 $ 2:1 to XMclp, 16 uA to 32 uA at most

* In trim mode the clamp is off, because near the comparator threshold its
* current into n1 overshot the threshold and set n1 and n2 oscillating at
* about 3 us, so a decision read whichever half it caught.
XMclh  clos    en_b    vdd vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.5               ad=1.16   as=1.16   pd=8.58  ps=8.58  $ header, as the driver headers

* ------------------------------------------------------------------------
* Compensation MOSCAP
* ------------------------------------------------------------------------
* Gate on the bus and channel on x1 at 0.3 V, so it sees 0.7 V or more and
* stays at least 88 mV above its threshold at every corner (powerup bench).

XMcc   x1    vout x1   vss sky130_fd_pr__nfet_01v8 w=22.5 l=2    m=16 mult=16 ad=3.466  as=3.466  pd=24.21 ps=24.21 $ 6 pF sets the unity-gain frequency

* ------------------------------------------------------------------------
* S2 and S3
* ------------------------------------------------------------------------
* n2 is the only slow node of the four-stage path. XMs3 runs at low gm/Id
* into a diode, so the path through S4 falls below the XMf1 path near
* 1.5 MHz and leaves one pole-zero doublet there. Its gate drive also holds
* n2 near 1.0 V, close to the bus, so XMs2 copies XMf1 at a similar drain
* voltage and the bus current ratio holds.

XMs2   n2    n1g s2s   vss sky130_fd_pr__nfet_01v8 w=5    l=0.5               ad=1.45   as=1.45   pd=10.58 ps=10.58 $ 1/80 of XMf1, drain near the bus level
XMs2f  s2s   vdd vss   vss sky130_fd_pr__nfet_01v8 w=2.5  l=0.5               ad=0.725  as=0.725  pd=5.58  ps=5.58  $ copies the drop of the XMf1 footer
XMs2l  n2    vbp vdd   vdd sky130_fd_pr__pfet_01v8 w=4    l=2                 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 2.5 uA, half a bias unit

* Hold gate. It opens in trim mode and keeps the XMs3 and XMf2 gates (n2h)
* at their last working level while n2 swings as the comparator output, so
* S4 and the n2 branch return at their working currents. At 0.15 um its
* leakage at 125 C drove n2h to the rail during a trim.
XMhn   n2h   en   n2   vss sky130_fd_pr__nfet_01v8 w=1    l=0.5               ad=0.29   as=0.29   pd=2.58  ps=2.58  $ on in normal mode
XMhp   n2h   en_b n2   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.5               ad=0.58   as=0.58   pd=4.58  ps=4.58  $ twice the NMOS

* n2h pull-down. With the hold gate open and the bias off in power-down,
* n2h would float up and turn on XMs3 into XMd3 and XMf2 into XMm1. It is
* narrower and longer than XMhn, to leak less onto the held n2h in trim
* mode at 125 C.
XMhs   n2h   sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1                 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ off unless powered down

XMs3   n3    n2h vss   vss sky130_fd_pr__nfet_01v8 w=6    l=12                ad=1.74   as=1.74   pd=12.58 ps=12.58 $ low gm/Id, gate area slows n2
XMd3   n3    n3  vdd   vdd sky130_fd_pr__pfet_01v8 w=10   l=1                 ad=2.9    as=2.9    pd=20.58 ps=20.58 $ diode load, gain near one

* ------------------------------------------------------------------------
* Bus drivers
* ------------------------------------------------------------------------
* The drivers are disabled at their sources in trim mode. Gating the bus
* source at its gate would dump 5 pF onto vbp at the exit from trim. The
* switches are 0.5 um long because at 0.15 um their leakage at 125 C moved
* the undriven bus by 0.7 V during a trim.

* DCB n1 branch: fast path
XMf1   vout  n1f f1s   vss sky130_fd_pr__nfet_01v8 w=5    l=0.5  m=80 mult=80 ad=0.7341 as=0.7341 pd=5.356 ps=5.356 $ 80 times XMs2, about 240 uA
XMf1f  f1s   en  vss   vss sky130_fd_pr__nfet_01v8 w=5    l=0.5  m=40 mult=40 ad=0.7431 as=0.7431 pd=5.422 ps=5.422 $ footer, 12 mV drop

* DCB n2 branch: NMOS into a PMOS mirror that sources into the bus
XMf2   m2d   n2h vss   vss sky130_fd_pr__nfet_01v8 w=6    l=12                ad=1.74   as=1.74   pd=12.58 ps=12.58 $ same as XMs3
XMm1   m2d   m2d vdd   vdd sky130_fd_pr__pfet_01v8 w=5    l=1    m=2  mult=2  ad=1.087  as=1.087  pd=7.935 ps=7.935 $ mirror diode
XMm2   vout  m2d m2s   vdd sky130_fd_pr__pfet_01v8 w=5    l=1    m=2  mult=2  ad=1.087  as=1.087  pd=7.935 ps=7.935 $ 1:1 into the bus
XMm2h  m2s   en_b vdd  vdd sky130_fd_pr__pfet_01v8 w=5    l=0.5  m=4  mult=4  ad=0.9062 as=0.9062 pd=6.612 ps=6.612 $ header

* S4: PMOS output stage, eight times the S3 current. At 4:1, S3 carried
* 22 uA at 1.62 V and 125 C, which drove XMs3 into triode and lifted n2 to
* 0.35 V under vdd, and the gain fell to 102 dB (doc/notes/fast-hot-low-gain.md).
XMs4   vout  n3  s4s   vdd sky130_fd_pr__pfet_01v8 w=10   l=1    m=8  mult=8  ad=1.812  as=1.812  pd=12.86 ps=12.86 $ 8:1 to XMd3
XMs4h  s4s   en_b vdd  vdd sky130_fd_pr__pfet_01v8 w=10   l=0.5  m=8  mult=8  ad=1.631  as=1.631  pd=11.58 ps=11.58 $ header

* Bus current source
XMbs   vout  vbp bss   vdd sky130_fd_pr__pfet_01v8 w=18   l=2    m=16 mult=16 ad=2.773  as=2.773  pd=19.43 ps=19.43 $ 36 bias units, about 150 uA at the bus level
XMbsh  bss   en_b vdd  vdd sky130_fd_pr__pfet_01v8 w=10   l=0.5  m=20 mult=20 ad=1.522  as=1.522  pd=10.8  ps=10.8  $ header, 15 mV drop

.ends arbquad_core
