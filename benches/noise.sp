Arbquad follower noise and poly resistor noise
* ------------------------------------------------------------------------
* noise.sp                 follower input noise, plain mode
* ------------------------------------------------------------------------

.include cells/arbquad.spice

.param cbus_side = {sqrt(100e-12/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}

* ngspice refuses a noise analysis under KLU, so Sparse 1.3 is named here
* whatever solver the corner header asks for.
.options sparse

* ------------------------------------------------------------------------
* Follower at 1.1 V, reset code
* ------------------------------------------------------------------------
* The source resistor is made silent, so every density is the buffer's own.

vdd   vdd  0   {vdd}
vsrc  src  0   dc 1.1 ac 1
rsrc  src  vin 1k noisy=0
vb3   b3   0   0
vb2   b2   0   0
vb1   b1   0   0
vb0   b0   0   0
vtrim trim_en 0 0

xdut  vdd 0 vin vout vdd b3 b2 b1 b0 trim_en 0 cmp vdd 0 0 arbquad
XCbus vout 0 sky130_fd_pr__cap_mim_m3_1 w={cbus_side} l={cbus_side}
Ccmp  cmp  0 5f

* ------------------------------------------------------------------------
* Poly resistors alone
* ------------------------------------------------------------------------
* Each is fed a DC current from a current source, which carries no noise,
* so its node density is its own thermal noise.

ihigh    0 rhigh    dc 1u ac 1
XRhigh   rhigh 0 0 sky130_fd_pr__res_high_po_0p35 l=63.5      $ the cascode-bias resistor
igeneric 0 rgeneric dc 10u ac 1
XRgen    rgeneric 0 sky130_fd_pr__res_generic_po w=0.5 l=50   $ about 5 kohm
Btemp    temp_c 0 v=temper

.control
set num_threads=1

op
let r_high    = v(rhigh) / 1u
let r_generic = v(rgeneric) / 10u
let temp_c    = v(temp_c)
print r_high r_generic temp_c > resistors.txt

* every generator's density, in binary to keep the file small
noise v(vout) vsrc dec 20 0.1 1meg 1
setplot noise1
set filetype=binary
write follower_noise.raw all
set filetype=ascii

noise v(rhigh) ihigh lin 2 1k 10k
setplot noise3
write high_po_noise.raw onoise_spectrum

noise v(rgeneric) igeneric lin 2 1k 10k
setplot noise5
write generic_po_noise.raw onoise_spectrum
.endc
.end
