* sweep_gainarray: the gain array's capacitances at a corner (make gain-spread; not a sign-off bench).
* One cap_bin3 (the kit's MIM, as in the front end's CgP and CgN) with its top plate on an AC source and each bottom
* plate on its own 0 V source; the AC current into each bottom plate at 100 kHz gives that bit's capacitance,
* C = |I| / (2 pi f). Prints c_b0_ff (the unit, nominal 10 fF), c_b1_ff (2 units), c_b2_ff (4 units) and
* unit_ratio = c_b0 / 10 fF. The passive corner (cap high at ss_cold, low at ff_hot) is the MIM spread that
* moves the loop gain G (architecture section 2, review R1).
vtop top 0 dc {vdd/2} ac 1
vb0 b0 0 dc 1.6
vb1 b1 0 dc 1.6
vb2 b2 0 dc 1.6
xg top b0 b1 b2 cap_bin3
.control
set num_threads=1
ac lin 1 100k 100k
let c_b0_ff = 1e15*mag(i(vb0))/(2*pi*100e3)
let c_b1_ff = 1e15*mag(i(vb1))/(2*pi*100e3)
let c_b2_ff = 1e15*mag(i(vb2))/(2*pi*100e3)
let unit_ratio = c_b0_ff/10
print c_b0_ff
print c_b1_ff
print c_b2_ff
print unit_ratio
.endc
.end
