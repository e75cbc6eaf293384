* digital_check: sequencer (synthesised, kit cells on transistors: nyacap_seq_kit) + clkgen + quantizer
* from reset, 6 samples
* CLK 8 MHz through 100 ohm, 0.5 ns edges; RST_N low for 0.5 us. Quantizer inputs from the bench,
* sign alternating from sample to sample, magnitudes from 2 mV to 1 V about 0.9 V, changed in slot 2.
* Each clkgen output carries 50 fF (a switch gate bank and its wire).
* Prints (min or max over the samples after reset):
*   nonoverlap_ns  min gap between AZD and IN, both edges, each taken at 10 % of VDD (switch off)
*   aza_lead_ns    AZ end: AZA down to 10 % before AZD leaves 90 %
*   ine_lead_ns    AZ start: INE down to 10 % before IN leaves 90 %
*   (INE and IN are both held high in reset and fall once when RUN rises, R19: the k-th AZ start after reset
*   is their fall k + 1)
*   s1e_lead_ns    P1 end: S1E down to 10 % before S1 leaves 90 %
*   elec_gap_ns    AZ end: AZD down to 10 % before SPRPB leaves 90 %; AZDB up to 90 % before SNRN leaves 10 %
*   decide_ns      max time from CKC up (50 %) to DONE up (50 %)
*   bbm_ns         P2 feedback edge, break before make (50 % points): SPRPB up before SPFPB down, F1 up
*                  before F1B down (y > 0); SNRN down before SNFN up, F0B down before F0 up (y < 0)
*   f_wrong        samples whose feedback latch (F1 for y > 0, F0 for y < 0) or BS is wrong at the end of P2
VDD VDD 0 {vdd}
VSS VSS 0 0
VCK CKS VSS PULSE(0 {vdd} 62.5n 0.5n 0.5n 62n 125n)
RCK CKS CLK 100
VRS RSS VSS PWL(0 0 0.5u 0 0.5005u {vdd})
RRS RSS RST_N 100
* differential input: INP - INN = -0.5 before sample 1, then +0.5 -0.002 +1.0 -1.0 +0.002 -0.5
VIP IPS VSS PWL(0 0.65 0.9375u 0.65 0.9385u 1.15 1.9375u 1.15 1.9385u 0.899 2.9375u 0.899 2.9385u 1.4
+ 3.9375u 1.4 3.9385u 0.4 4.9375u 0.4 4.9385u 0.901 5.9375u 0.901 5.9385u 0.65)
VIN INS VSS PWL(0 1.15 0.9375u 1.15 0.9385u 0.65 1.9375u 0.65 1.9385u 0.901 2.9375u 0.901 2.9385u 0.4
+ 3.9375u 0.4 3.9385u 1.4 4.9375u 1.4 4.9385u 0.899 5.9375u 0.899 5.9385u 1.15)
RIP IPS INP 100
RIN INS INN 100
Xseq CLK RST_N AZ_N P1 STB P2 RUN VDD VSS nyacap_seq_kit
Xclk VDD VSS AZ_N P1 STB P2 RUN Q QB DONE AZA AZAB INE INEB AZD AZDB IN INB SPRPB SPFPB SNRN SNFN
+ F1 F1B F0 F0B S1 S1B S1E S1EB S2 S2B RS RSB CKC BS clkgen
Xq VDD VSS INP INN CKC Q QB DONE quantizer
* 50 fF loads: the switch gates each output drives
CL1 AZA VSS 50f
CL2 AZAB VSS 50f
CL3 INE VSS 50f
CL4 INEB VSS 50f
CL5 AZD VSS 50f
CL6 AZDB VSS 50f
CL7 IN VSS 50f
CL8 INB VSS 50f
CL9 SPRPB VSS 50f
CL10 SPFPB VSS 50f
CL11 SNRN VSS 50f
CL12 SNFN VSS 50f
CL13 F1 VSS 50f
CL14 F1B VSS 50f
CL15 F0 VSS 50f
CL16 F0B VSS 50f
CL17 S1 VSS 50f
CL18 S1B VSS 50f
CL19 S1E VSS 50f
CL20 S1EB VSS 50f
CL21 S2 VSS 50f
CL22 S2B VSS 50f
CL23 RS VSS 50f
CL24 RSB VSS 50f
CL25 BS VSS 50f
.control
set num_threads=1
save v(CLK) v(RST_N) v(AZ_N) v(P1) v(STB) v(P2) v(RUN) v(AZA) v(INE) v(AZD) v(AZDB) v(IN) v(SPRPB) v(SPFPB)
+ v(SNRN) v(SNFN) v(F1) v(F1B) v(F0) v(F0B) v(S1) v(S1E) v(S2) v(CKC) v(BS) v(Q) v(QB) v(DONE) v(INP) v(INN) v(VDD)
* Largest step 20 ps: the StrongARM regenerates within ~0.5 ns of CKC rising, and a 0.25 ns step stepped over it
* (a +2 mV decision after a -1 V sample came out wrong at ss_cold; doc/design_notes.md, event-driven sequencer, item 6).
tran 0.1n 6.75u 0 0.02n
meas tran vdd_v find v(VDD) at=10n
let lo = 0.1*vdd_v
let hi = 0.9*vdd_v
let mid = 0.5*vdd_v
let m_nov = 1
let m_aza = 1
let m_ine = 1
let m_s1e = 1
let m_egap = 1
let m_dec = 0
let m_bbm = 1
let k = 1
while k <= 5
  let kk = k + 1
  meas tran t_azdf when v(AZD)=$&lo fall=$&k
  meas tran t_inr when v(IN)=$&lo rise=$&k
  meas tran t_inf when v(IN)=$&lo fall=$&kk
  meas tran t_azdr when v(AZD)=$&lo rise=$&k
  let m_nov = min(m_nov, min(t_inr - t_azdf, t_azdr - t_inf))
  meas tran t_azaf when v(AZA)=$&lo fall=$&k
  meas tran t_azdf9 when v(AZD)=$&hi fall=$&k
  let m_aza = min(m_aza, t_azdf9 - t_azaf)
  meas tran t_inef when v(INE)=$&lo fall=$&kk
  meas tran t_inf9 when v(IN)=$&hi fall=$&kk
  let m_ine = min(m_ine, t_inf9 - t_inef)
  meas tran t_s1ef when v(S1E)=$&lo fall=$&k
  meas tran t_s1f9 when v(S1)=$&hi fall=$&k
  let m_s1e = min(m_s1e, t_s1f9 - t_s1ef)
  meas tran t_sprf when v(SPRPB)=$&hi fall=$&k
  meas tran t_azdbr when v(AZDB)=$&hi rise=$&k
  meas tran t_snrr when v(SNRN)=$&lo rise=$&k
  let m_egap = min(m_egap, min(t_sprf - t_azdf, t_snrr - t_azdbr))
  let k = k + 1
end
* decisions: six strobes, at 1.1875 us + (k-1) us; latches read at 1.65 us + (k-1) us (late P2)
let sgn = vector(6)
let sgn[0] = 1
let sgn[1] = -1
let sgn[2] = 1
let sgn[3] = -1
let sgn[4] = 1
let sgn[5] = -1
let m_wrong = 0
let k = 1
while k <= 6
  meas tran t_ck when v(CKC)=$&mid rise=$&k
  meas tran t_dn when v(DONE)=$&mid rise=$&k
  let m_dec = max(m_dec, t_dn - t_ck)
  let tp2 = 1.3e-6 + (k - 1)*1e-6
  if sgn[k-1] gt 0
    meas tran t_brk when v(SPRPB)=$&mid rise=1 td=$&tp2
    meas tran t_mak when v(SPFPB)=$&mid fall=1 td=$&tp2
    meas tran t_brka when v(F1)=$&mid rise=1 td=$&tp2
    meas tran t_maka when v(F1B)=$&mid fall=1 td=$&tp2
  else
    meas tran t_brk when v(SNRN)=$&mid fall=1 td=$&tp2
    meas tran t_mak when v(SNFN)=$&mid rise=1 td=$&tp2
    meas tran t_brka when v(F0B)=$&mid fall=1 td=$&tp2
    meas tran t_maka when v(F0)=$&mid rise=1 td=$&tp2
  end
  let m_bbm = min(m_bbm, min(t_mak - t_brk, t_maka - t_brka))
  let tr = 1.65e-6 + (k - 1)*1e-6
  meas tran f1v find v(F1) at=$&tr
  meas tran f0v find v(F0) at=$&tr
  meas tran bsv find v(BS) at=$&tr
  let pos = sgn[k-1] gt 0
  let ok = (pos and f1v gt mid and f0v lt mid and bsv gt mid) or (not pos and f0v gt mid and f1v lt mid and bsv lt mid)
  let m_wrong = m_wrong + (1 - ok)
  let k = k + 1
end
let nonoverlap_ns = m_nov*1e9
let aza_lead_ns = m_aza*1e9
let ine_lead_ns = m_ine*1e9
let s1e_lead_ns = m_s1e*1e9
let elec_gap_ns = m_egap*1e9
let decide_ns = m_dec*1e9
let bbm_ns = m_bbm*1e9
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "aza_lead_ns = $&aza_lead_ns"
echo "ine_lead_ns = $&ine_lead_ns"
echo "s1e_lead_ns = $&s1e_lead_ns"
echo "elec_gap_ns = $&elec_gap_ns"
echo "decide_ns = $&decide_ns"
echo "bbm_ns = $&bbm_ns"
echo "f_wrong = $&m_wrong"
wrdata dc_wave.txt v(AZA) v(INE) v(AZD) v(IN) v(S1E) v(S1) v(CKC) v(DONE) v(F1) v(F0) v(BS) v(SPRPB) v(SPFPB) v(SNRN) v(SNFN) v(AZ_N) v(RUN)
.endc
.end
