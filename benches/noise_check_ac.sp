* noise_check_ac: the circuit of benches/noise_check_fixture.sp at fixed switch states, for nyameas.noise_check.
* Two states, as benches/model_noise.sp: AZ (slot 0: AZA, AZD on; INE, IN off; int2 reset by AZD) and P2 (INE, IN
* and S2 on; AZA, AZD off). Phase gates are bench levels V(VDD) x a control (1 on, 0 off) switched by alter.
* Operating point as benches/model_noise.sp: the SC CMFBs' DC law on each CMC node through a bench conductance, and
* a noiseless 10 nS (100 Mohm) from each summing node to the output that its feedback joins (O1N to XP, O2N to SP2),
* which sets the summing nodes where P2 leaves them no DC path (corner with Cf1 ~3.8 kHz, below the 10 kHz start).
* Each run is a .noise run on 10 kHz - 10 GHz at 20 points a decade with one injected source as its input, written
* to nc_STATE_SOURCE.txt (frequency, the onoise and inoise spectra, and the output contributions of the devices that
* nyameas.noise_check lists in nc_vecs):
*   az_ota  V(XP) - V(XN) in AZ, input VROTA       OTA1's input-referred density (its devices), |H| (AZ)
*   az_azp  the same output, input VRAZP            the autozero switch's (XP side) current density, |H|
*   az_azn  input VRAZN                             the same, XN side
*   p2_ota  V(O1P) - V(O1N) in P2, input VROTA      |H| (P2); OTA1's input-referred density in P2 (a figure)
*   p2_cfp  the same output, input VRCFP            the Cf1 switch's (FP side) current density, |H|
*   p2_cfn  input VRCFN                             the same, FN side
* Then c_xp_ff, c_xn_ff: the summing nodes' loads (nc_load alone) from a 1 V, 1 MHz AC source.
.include noise_check_fixture.sp

VCAZ CAZ 0 1
VCP2 CP2 0 0
BAZA AZA 0 V = v(VDD)*v(CAZ)
BAZAB AZAB 0 V = v(VDD)*(1 - v(CAZ))
BAZD AZD 0 V = v(VDD)*v(CAZ)
BAZDB AZDB 0 V = v(VDD)*(1 - v(CAZ))
BINE INE 0 V = v(VDD)*v(CP2)
BINEB INEB 0 V = v(VDD)*(1 - v(CP2))
BIN IN 0 V = v(VDD)*v(CP2)
BINB INB 0 V = v(VDD)*(1 - v(CP2))
BS2 S2 0 V = v(VDD)*v(CP2)
BS2B S2B 0 V = v(VDD)*(1 - v(CP2))
VRS RS 0 0
VS1 S1 0 0
BS1B S1B 0 V = v(VDD)
VS1E S1E 0 0
BS1EB S1EB 0 V = v(VDD)
VCKC CKC 0 0

GKP XP O1N XP O1N 10n
GKN XN O1P XN O1P 10n
GK2P SP2 O2N SP2 O2N 10n
GK2N SN2 O2P SN2 O2P 10n
BH1 0 CMC1 I = 1m*(v(VBC1) + (v(O1P)+v(O1N))/2 - v(VCM) - v(CMC1))
BH2 0 CMC2 I = 1m*(v(VBC2) + (v(O2P)+v(O2N))/2 - v(VCM) - v(CMC2))

* The summing nodes' loads alone.
XLM VDD 0 LXP LXN VCM nc_load
VLXP LXP 0 dc 0.9 ac 0
VLXN LXN 0 dc 0.9 ac 0

.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The vectors written (nyameas.noise_check sets the list: both spectra and the injected groups' devices).
set nc_vecs = ( inoise_spectrum onoise_spectrum )
op
print v(xp) v(xn) v(o1p) v(o1n) v(gp) v(cmc1) v(sp2) v(o2p) v(o2n)
alter @vrota[acmag] = 1
noise v(xp,xn) vrota dec 20 10k 10g 1
setplot noise1
wrdata nc_az_ota.txt $nc_vecs
alter @vrota[acmag] = 0
alter @vrazp[acmag] = 1
noise v(xp,xn) vrazp dec 20 10k 10g 1
setplot noise3
wrdata nc_az_azp.txt $nc_vecs
alter @vrazp[acmag] = 0
alter @vrazn[acmag] = 1
noise v(xp,xn) vrazn dec 20 10k 10g 1
setplot noise5
wrdata nc_az_azn.txt $nc_vecs
alter @vrazn[acmag] = 0
* P2
alter vcaz dc = 0
alter vcp2 dc = 1
op
print v(xp) v(xn) v(o1p) v(o1n) v(gp) v(cmc1) v(sp2) v(o2p) v(o2n)
alter @vrota[acmag] = 1
noise v(o1p,o1n) vrota dec 20 10k 10g 1
setplot noise7
wrdata nc_p2_ota.txt $nc_vecs
alter @vrota[acmag] = 0
alter @vrcfp[acmag] = 1
noise v(o1p,o1n) vrcfp dec 20 10k 10g 1
setplot noise9
wrdata nc_p2_cfp.txt $nc_vecs
alter @vrcfp[acmag] = 0
alter @vrcfn[acmag] = 1
noise v(o1p,o1n) vrcfn dec 20 10k 10g 1
setplot noise11
wrdata nc_p2_cfn.txt $nc_vecs
alter @vrcfn[acmag] = 0
alter @vlxp[acmag] = 1
alter @vlxn[acmag] = 1
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let c_xp_ff = 1e15*mag(i(vlxp))/w
let c_xn_ff = 1e15*mag(i(vlxn))/w
print c_xp_ff c_xn_ff
.endc
.end
