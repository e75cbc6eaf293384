* model_caps: capacitances at the corner for the real-number model (nyameas.model_params), each from the current
* of a 1 V, 1 MHz AC source across it (C = |I| / (2 pi f)):
*   cf1_ff       one half of Cf1 (cf_array XP to FP, 4 units)
*   cg_unit_ff   the gain array's LSB (cap_bin3 B0 to TOP, one unit)
*   cg_all_ff    the whole array (B0, B1, B2 to TOP, 7 units)
*   creplica_ff  the replica on XN (replica)
.option rshunt=1e12
VA1 A1 0 dc 0 ac 1
XCF A1 0 NX1 0 0 cf_array
VA2 A2 0 dc 0 ac 1
XG2 A2 0 NB1 NB2 cap_bin3
VA3 A3 0 dc 0 ac 1
XG3 A3 0 0 0 cap_bin3
VA4 A4 0 dc 0 ac 1
XR A4 0 replica
.control
set num_threads=1
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let cf1_ff = 1e15*mag(i(va1))/w
let cg_unit_ff = 1e15*mag(i(va2))/w
let cg_all_ff = 1e15*mag(i(va3))/w
let creplica_ff = 1e15*mag(i(va4))/w
print cf1_ff cg_unit_ff cg_all_ff creplica_ff
.endc
.end
