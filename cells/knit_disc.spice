* knit_disc: the KNIT discriminator (DR-7): a low-gain preamplifier, a decision stage with
* one-sided hysteresis, and a full-swing output.
*
* knit_disc INP INN HIT IDISC VDDA VSSA
*   INP   the CSA output OUT (rests at VREST, falls in a pulse; 0.69-0.89 V at rest over corners)
*   INN   the threshold VTHR from knit_trimdac (VREST - ~11 mV)
*   HIT   high (VDDA) while INP is below INN; drives the counter's input buffer
*   IDISC 5 uA sourced by knit_bias into this pin; XMB0 is its NMOS diode to VSSA
*
* Signal path:
*   stage 1  NMOS pair XM1A (INP) / XM1B (INN) in moderate inversion on a ~16 uA tail, PMOS diode
*            loads XMDA / XMDB: gain ~2, DA and DB swing little, so the kickback onto VTHR and
*            OUT is small.
*   stage 2  XMPA / XMPB copy the load currents; XMNA / XMNB fold I(XMDA) onto O2, so O2 rises
*            when I(XMDB) > I(XMDA), i.e. when INP < INN. At balance O2 sits at Vgs(XMNA).
*   stage 3  XMC, a half-size replica of XMNA, against XMPC, half of I(XMDA): it trips at
*            O2 = Vgs(XMNA), the balance point of stage 2 at every corner, so the finite gain of
*            stage 2 leaves no systematic offset on the threshold; O3 = not HIT.
*   output   INV1 (small, threshold above mid-supply: O3 need not fall far on the leading edge)
*            gives X (= HIT); INV2 gives HITB; INV3 drives HIT into the counter's buffer and
*            ~20 fF of wire.
*   hysteresis  while HIT is high, XMH's current IH (2/44 of the tail, ~0.7 uA) is steered by
*            XMSW1 into DB, where it adds to I(XMDB): HIT falls only when INP > INN + ~IH/gm1
*            (~4 mV). While HIT is low, IH goes to VDDA through XMSW2: the leading edge trips at
*            INP = INN, so the hysteresis adds no offset to the threshold (TRIM_TT stays at mid
*            code, DR-5), and the supply current does not move with HIT.
*
* Sizes from the gm/ID tables (build/gmid/*_{tt,ss_cold,ff_hot}.csv, |Vds| = 0.6 V). Mismatch from
* the kit: sigma(Vt) = 3.9 mV um / sqrt(WL) for NMOS, 2.2 mV um / sqrt(WL) for PMOS.
* Speed against offset: the leading-edge delay is set by how fast gm1 x overdrive charges O2 from
* its idle level to the trip (t ~ sqrt(2 C_O2 dV / (gm1 slope))), so DA/DB carry small loads
* (L = 0.5 um) and gm1 is raised with the tail current; the NMOS mirror and XMC stay at
* L = 2 um for matching. Scratch runs at tt (stand-in bias, no mismatch): delay 12.2 ns at an
* input slope of 0.4 mV/ns, 9.4 ns at 1, 6.9 ns at 3, 4.9 ns at 10 mV/ns; 16 mismatch samples:
* offset sigma ~1.9 mV. An all-L = 0.5 um stage 2 was faster (6.7 to 2.9 ns) at ~5 mV sigma.
.subckt knit_disc INP INN HIT IDISC VDDA VSSA

* --- bias: IDISC diode and its copies, all one finger (0.3 um x 2 um): 5 uA in 14 fingers is
*     1.2 uA/um at L = 2 um, gm/ID ~14 at tt, Vdsat ~0.15 V
XMB0  IDISC IDISC VSSA VSSA sg13_lv_nmos w=4.2u  l=2u ng=14
* tail: 44 fingers, ~15.7 uA. Its drain (TAIL) sits at 0.33 V at ss_cold (INP 0.69 V less Vgs of
* the pair with body effect), 2 x its Vdsat.
XMT   TAIL  IDISC VSSA VSSA sg13_lv_nmos w=13.2u l=2u ng=44
* hysteresis current IH: 2 fingers, ~0.71 uA = IT/22 (~2 (IH/IT)/(gm/ID) ~4 mV of hysteresis)
XMH   HS    IDISC VSSA VSSA sg13_lv_nmos w=0.6u  l=2u ng=2

* --- stage 1: input pair, ~7.9 uA each at gm/ID ~25 (L = 1 um: 0.29 uA/um tt at gm/ID 25 ->
*     W = 27 um; 32 um taken for area): gm1 ~190 uS. WL = 32 um^2 each: sigma(Vt) ~0.7 mV,
*     pair ~1.0 mV. The high gm/ID also divides the loads' and mirrors' current mismatch.
XM1A  DA INP TAIL VSSA sg13_lv_nmos w=32u l=1u ng=8
XM1B  DB INN TAIL VSSA sg13_lv_nmos w=32u l=1u ng=8
* PMOS diode loads, ~7.9 uA at gm/ID ~12 (L = 0.5 um: 1.64 uA/um tt -> W = 5 um): Vsg ~0.49 V
* at tt, ~0.56 V at ss_cold, so DA ~0.52 V at ss_cold leaves the pair ~0.2 V of Vds; at ff_hot
* DA ~0.89 V over TAIL ~0.64 V. Small gate area keeps DA/DB fast (~40 fF, gm ~95 uS).
XMDA  DA DA VDDA VDDA sg13_lv_pmos w=5u l=0.5u
XMDB  DB DB VDDA VDDA sg13_lv_pmos w=5u l=0.5u
XCN   DA INN cap_cmim w=3.7u l=3.7u

* --- stage 2: copies of the loads (same W/L) and an NMOS mirror at gm/ID ~10
*     (L = 2 um: 2.6 uA/um -> W = 3 um). Its current mismatch reaches the input divided by
*     gm1/ID only, so it is sized for area: WL = 6 um^2, sigma(Vt) 1.6 mV, ~1.6% -> ~0.65 mV
*     at the input each. (At L = 0.5 um, W = 1.3 um it gave ~5 mV sigma of offset, 30 mismatch
*     samples at tt.)
XMPA  NA DA VDDA VDDA sg13_lv_pmos w=5u   l=0.5u
XMPB  O2 DB VDDA VDDA sg13_lv_pmos w=5u   l=0.5u
XMNA  NA NA VSSA VSSA sg13_lv_nmos w=3u   l=2u ng=2
XMNB  O2 NA VSSA VSSA sg13_lv_nmos w=3u   l=2u ng=2

* --- stage 3: half-size replica of XMNA against half of I(XMDA): trips at O2 = Vgs(XMNA)
XMC   O3 O2 VSSA VSSA sg13_lv_nmos w=1.5u  l=2u
XMPC  O3 DA VDDA VDDA sg13_lv_pmos w=2.5u  l=0.5u

* --- output chain
* INV1: weak NMOS, threshold ~0.65 V at tt: little load on O3, short fall of O3 on the leading edge
XMN1  X    O3   VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XMP1  X    O3   VDDA VDDA sg13_lv_pmos w=0.6u  l=0.13u
XMN2  HITB X    VSSA VSSA sg13_lv_nmos w=0.3u  l=0.13u
XMP2  HITB X    VDDA VDDA sg13_lv_pmos w=0.6u  l=0.13u
* INV3: drives the kit buffer (~3 fF) and ~20 fF of wire in ~0.1 ns
XMN3  HIT  HITB VSSA VSSA sg13_lv_nmos w=1u    l=0.13u
XMP3  HIT  HITB VDDA VDDA sg13_lv_pmos w=2u    l=0.13u

* --- hysteresis steering: IH into DB while HIT is high, into VDDA while it is low
*     (minimum-size switches; XMH stays saturated in both states, HS >= 0.45 V)
XMSW1 DB   X    HS VSSA sg13_lv_nmos w=0.3u l=0.13u
XMSW2 VDDA HITB HS VSSA sg13_lv_nmos w=0.3u l=0.13u
.ends knit_disc
