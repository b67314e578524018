# Generator cell names

Magic's device generator names each generated cell by a hash of its parameters, and two devices of different size can get the same name. When the n1 floor clamp was first drawn, a 10 um device of two fingers hashed to the name of the park switch XMpk, the second device was placed as a copy of the first, and LVS reported park shorted to vss. The replica of S2 in the clamp is therefore drawn as four separate 5 um devices (XMcld1 to XMcld4), and LVS of the core as merged is clean (`signoff run signoff/arbquad_core.toml`, 2026-12-25).

The layout script has no check of its own for a repeated name. LVS catches the case, as it did here, so the script is left as it is until the script repairs that go with the next devices added to the core.
