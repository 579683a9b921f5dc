* knit_disc: the KNIT discriminator (DR-7): a low-gain preamplifier, a high-gain decision stage
* with one-sided hysteresis, and a full-swing output.
*
* knit_disc INP INN HIT IDISC VDDA VSSA
*   INP   the CSA output OUT (rests at VREST, falls in a pulse; 0.69-0.89 V at rest over corners)
*   INN   the threshold VTHR from knit_trimdac (VREST - ~11 mV)
*   HIT   high (VDDA) while INP is below INN; drives the counter's input buffer
*   IDISC 5 uA sourced by knit_bias into this pin; MB0 is its NMOS diode to VSSA
*
* Signal path:
*   stage 1  NMOS pair M1A (INP) / M1B (INN) in moderate inversion, 10 uA tail MT, PMOS diode
*            loads MDA / MDB: gain ~gm1/gmd ~2, low swing on DA/DB, so low kickback on VTHR/OUT.
*   stage 2  MPA / MPB copy the load currents; MNA / MNB fold I(MDA) onto O2: O2 rises when
*            I(MDB) > I(MDA), i.e. when INP < INN. At balance O2 sits at Vgs(MNA).
*   stage 3  MC (same current density as MNA) against MPC (half of I(MDA)): it trips at
*            O2 = Vgs(MNA), the balance point of stage 2 at every corner, so the finite gain of
*            stage 2 leaves no systematic offset; O3 = not HIT.
*   output   INV1 (O3 -> HIT) drives the counter's buffer and ~20 fF of wire; INV2 gives HITB.
*   hysteresis  while HIT is high, MH's current IH (1/24 of the tail, ~0.42 uA) is steered by
*            MSW1 into DB (it adds to I(MDB)), so HIT falls only when INP > INN + IH/gm1
*            (~2*(IH/IT)/(gm/ID) ~3.8 mV at tt). While HIT is low IH goes to VDDA through MSW2:
*            the leading edge trips at INP = INN (no hysteresis offset on the threshold, which
*            keeps TRIM_TT at mid code, DR-5), and the supply current does not move with HIT.
*
* Sizes (gm/ID tables build/gmid/*_{tt,ss_cold,ff_hot}.csv, |Vds| = 0.6 V):
*   NMOS mismatch sigma(Vt) = 3.9 mV um / sqrt(WL), PMOS 2.2 mV um / sqrt(WL) (kit mismatch lib).
.subckt knit_disc INP INN HIT IDISC VDDA VSSA

* --- bias: IDISC diode and its copies (L = 2 um, 0.25 um fingers, gm/ID ~12 at tt:
*     1.77 uA/um at L = 2 -> 12 fingers x 0.25 um carry 5 uA; Vdsat ~0.16 V)
XMB0  IDISC IDISC VSSA VSSA sg13_lv_nmos w=3u    l=2u ng=12
* tail 10 uA = 2 x IDISC (24 fingers); sits at >= 0.3 V even at ss_cold (INP 0.69 V - Vgs 0.35 V)
XMT   TAIL  IDISC VSSA VSSA sg13_lv_nmos w=6u    l=2u ng=24
* hysteresis current IH = IDISC/12 = IT/24, one finger of the same unit
XMH   HS    IDISC VSSA VSSA sg13_lv_nmos w=0.25u l=2u ng=1

* --- stage 1: input pair, 5 uA each at gm/ID ~22 (L = 2 um: 0.27 uA/um tt -> W = 20 um);
*     WL = 40 um^2 each: sigma(Vt) 0.62 mV, pair offset ~0.9 mV; gm1 ~110 uS at tt
XM1A  DA INP TAIL VSSA sg13_lv_nmos w=20u l=2u ng=4
XM1B  DB INN TAIL VSSA sg13_lv_nmos w=20u l=2u ng=4
* PMOS diode loads, 5 uA at gm/ID ~12 (L = 1 um: 0.85 uA/um tt -> W = 6 um). Vsg ~0.48 V tt,
* 0.55 V ss_cold: DA ~0.53 V at ss_cold leaves M1 ~0.2 V of Vds. Current mismatch
* 12 x 2.2 mV/sqrt(6) ~1.1%, 0.5 mV at the input.
XMDA  DA DA VDDA VDDA sg13_lv_pmos w=6u l=1u ng=2
XMDB  DB DB VDDA VDDA sg13_lv_pmos w=6u l=1u ng=2

* --- stage 2: copies of the loads (same W/L) and an NMOS mirror, 5 uA at gm/ID ~12, L = 2 um
*     (1.77 uA/um -> W = 3 um; gm/gds ~41): O2 gain ~gm1/(gds_n + gds_p) ~50
XMPA  NA DA VDDA VDDA sg13_lv_pmos w=6u l=1u ng=2
XMPB  O2 DB VDDA VDDA sg13_lv_pmos w=6u l=1u ng=2
XMNA  NA NA VSSA VSSA sg13_lv_nmos w=3u l=2u ng=2
XMNB  O2 NA VSSA VSSA sg13_lv_nmos w=3u l=2u ng=2

* --- stage 3: half-size replica of MNA against half of I(MDA): trips at O2 = Vgs(MNA)
XMC   O3 O2 VSSA VSSA sg13_lv_nmos w=1.5u l=2u ng=1
XMPC  O3 DA VDDA VDDA sg13_lv_pmos w=3u l=1u ng=1

* --- output: INV1 drives HIT (kit buffer input ~3 fF + 20 fF wire: ~0.1 ns); INV2 makes HITB
XMN1  HIT  O3  VSSA VSSA sg13_lv_nmos w=1u    l=0.13u
XMP1  HIT  O3  VDDA VDDA sg13_lv_pmos w=2u    l=0.13u
XMN2  HITB HIT VSSA VSSA sg13_lv_nmos w=0.3u  l=0.13u
XMP2  HITB HIT VDDA VDDA sg13_lv_pmos w=0.6u  l=0.13u

* --- hysteresis steering: IH into DB while HIT is high, into VDDA while it is low
*     (minimum-length switches; MH stays saturated in both states, HS >= 0.3 V)
XMSW1 DB   HIT  HS VSSA sg13_lv_nmos w=0.3u l=0.13u
XMSW2 VDDA HITB HS VSSA sg13_lv_nmos w=0.3u l=0.13u
.ends knit_disc
