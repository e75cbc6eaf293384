* int1_loop_gain: OTA1's loop gain against frequency for the datasheet plot (make plots; not a sign-off bench).
* It is the int1_ac bench itself (benches/int1_ac.sp: int1 drawn and extracted when run through signoff, int2
* as its load, the loop broken at OTA1's gates, the measurement of benches/int1_ac_loop.inc in AZ, P1 and P2),
* with one more control block that runs after the bench's and writes the loop gain of each phase:
* loop_az.txt, loop_p1.txt, loop_p2.txt (frequency, |T| in dB, phase of T in degrees), which
* doc/plots/plot_loop_gain.py reads. The bench's printed figures (pm_deg, ugf_mhz, a0_db) are printed as in CI.
.include ../../benches/int1_ac.sp
.control
set wr_singlescale
set wr_vecnames
* the bench leaves each phase's T in the plot of its second ac run: AZ ac2, P1 ac4, P2 ac6
setplot ac2
wrdata loop_az.txt tdb tph
setplot ac4
wrdata loop_p1.txt tdb tph
setplot ac6
wrdata loop_p2.txt tdb tph
.endc
.end
