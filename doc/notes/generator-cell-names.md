# Generator cell names

Magic's device generator names each generated cell by a hash of its parameters, and two devices of different size can get the same name. When the n1 floor clamp was first drawn, a 10 um device of two fingers hashed to the name of the park switch XMpk, the second device was placed as a copy of the first, and LVS reported park shorted to vss. The replica of S2 in the clamp is therefore drawn as four separate 5 um devices (XMcld1 to XMcld4).

The layout script now reads back the parameters property of the cell that each generator call returns and stops if its w, l or nf differ from the request, so a repeated name stops `make layout` with the two devices named instead of reaching LVS.
