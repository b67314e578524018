* ------------------------------------------------------------------------
* replica.spice            bench copies of single core devices
* ------------------------------------------------------------------------

* The extracted core keeps its labelled net names but not its device names,
* so a bench reads a device current or threshold from a copy whose
* terminals follow those nets. Each copy draws its own mismatch, and its
* finger width and finger count must follow the device in
* cells/arbquad_core.spice.

.subckt replica_nfet d g s w=1 l=1 fingers=1
Ed  rd  0  d  0  1
Eg  rg  0  g  0  1
Es  rs  0  s  0  1
XM  rd  rg rs 0  sky130_fd_pr__nfet_01v8 w={w} l={l} m={fingers} mult={fingers} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends replica_nfet

.subckt replica_pfet d g s b w=1 l=1 fingers=1
Ed  rd  0  d  0  1
Eg  rg  0  g  0  1
Es  rs  0  s  0  1
XM  rd  rg rs b  sky130_fd_pr__pfet_01v8 w={w} l={l} m={fingers} mult={fingers} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends replica_pfet
