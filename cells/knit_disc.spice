.subckt knit_disc INP INN HIT HOLD LHOLD POR IDISC VDDA VSSA

* BIAS, ONE 0.3 UM X 2 UM FINGER A UNIT
XMB0  IDISC IDISC VSSA VSSA sg13_lv_nmos w=4.2u  l=2u ng=14   ; 5 uA, gm/ID ~14
XMT   TAIL  IDISC VSSA VSSA sg13_lv_nmos w=13.2u l=2u ng=44   ; ~16 uA
XMH   HS    IDISC VSSA VSSA sg13_lv_nmos w=0.6u  l=2u ng=2    ; IH = IT/22: ~4 mV of hysteresis

* STAGE 1
* Low gain, so little kicks back onto VTHR and OUT.
XM1A  DA INP TAIL VSSA sg13_lv_nmos w=32u l=1u ng=8      ; gm/ID ~25, 32 um2: ~1 mV pair sigma
XM1B  DB INN TAIL VSSA sg13_lv_nmos w=32u l=1u ng=8
XMDA  DA DA VDDA VDDA sg13_lv_pmos w=5u l=0.5u           ; small loads keep DA and DB fast
XMDB  DB DB VDDA VDDA sg13_lv_pmos w=5u l=0.5u
* When OUT falls, XM1B takes the whole tail and pulls charge from VTHR through its gate; DA rises
* at the same time, and XCN returns about that charge.
XCN   DA INN cap_cmim w=3.7u l=3.7u

* STAGE 2
* O2 rises when INP is below INN.
XMPA  NA DA VDDA VDDA sg13_lv_pmos w=5u   l=0.5u
XMPB  O2 DB VDDA VDDA sg13_lv_pmos w=5u   l=0.5u
XMNA  NA NA VSSA VSSA sg13_lv_nmos w=3u   l=2u ng=2      ; L = 2 um: ~0.65 mV at the input each
XMNB  O2 NA VSSA VSSA sg13_lv_nmos w=3u   l=2u ng=2

* STAGE 3
* It trips where stage 2 balances, so stage 2's finite gain leaves no offset.
XMC   O3 O2 VSSA VSSA sg13_lv_nmos w=1.5u  l=2u          ; half of XMNA
XMPC  O3 DA VDDA VDDA sg13_lv_pmos w=2.5u  l=0.5u        ; half of I(XMDA)

* OUTPUT
XMN1  X    O3   VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u   ; weak NMOS: trips high, O3 need not fall far
XMP1  X    O3   VDDA VDDA sg13_lv_pmos w=0.6u  l=0.13u
XMN2  HITB X    VSSA VSSA sg13_lv_nmos w=0.3u  l=0.13u
XMP2  HITB X    VDDA VDDA sg13_lv_pmos w=0.6u  l=0.13u
XMN3  HIT  HITB VSSA VSSA sg13_lv_nmos w=1u    l=0.13u   ; the counter's buffer and ~20 fF in ~0.1 ns
XMP3  HIT  HITB VDDA VDDA sg13_lv_pmos w=2u    l=0.13u

* HYSTERESIS
* IH goes into DB while HIT is high and into VDDA while it is low. The leading edge trips at INP = INN, so the hysteresis adds no offset to the threshold, and the
* supply current does not move with HIT.
XMSW1 DB   X    HS VSSA sg13_lv_nmos w=0.3u l=0.13u
XMSW2 VDDA HITB HS VSSA sg13_lv_nmos w=0.3u l=0.13u

* REST DETECT
* NEARB falls once I(DA) exceeds I(DB) by ~14%, OUT ~5 mV over VTHR (~3 mV under its rest at
* TRIM_TT), with IH out of DB. It shares stage 1 with HIT, so the trimmed offset is common to
* both and only XMQB and XMQN differ. Set nearer the rest than the release, so OUT's overshoot
* after a release under a steady current passes it in less than the rest timer's ~250 ns.
XMQB  NEARB DB VDDA VDDA sg13_lv_pmos w=5u   l=0.5u
XMQN  NEARB NA VSSA VSSA sg13_lv_nmos w=2.64u l=2u ng=2  ; 0.88 of XMNB

* REST TIMER
* WAIT falls ~250 ns after OUT comes near its rest, as ~0.36 uA discharges XCD, and rises at once
* when OUT leaves it. A steady input current that pulls OUT back past VTHR after a release does so
* within ~100 ns, so it never re-arms the hold.
XMIN  NEAR NEARB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMIP  NEAR NEARB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMDP  DLY  NEAR  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMDN  DLY  NEAR  DS   VSSA sg13_lv_nmos w=0.3u l=0.13u
XMDS  DS   IDISC VSSA VSSA sg13_lv_nmos w=0.3u l=2u       ; one finger of XMB0
XCD   DLY  VSSA cap_cmim w=10u l=10u                     ; ~150 fF
XMRN1 RB   DLY  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMRP1 RB   DLY  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMRN2 WAIT RB   VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMRP2 WAIT RB   VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u

* LEAKAGE LOOP HOLD
* LHOLD holds the leakage loop while WAIT is high, through a pulse and OUT's overshoot after it.
* Once WAIT has been high ~2.6 us, past the counter's full scale, LHOLD falls, so a held HIT
* never freezes the loop. POR keeps the timer at its start, so the loop waits out the power-up.
XMTP  TMR  WAIT  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMTR  TMR  PORB  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMPN  PORB POR   VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMPP  PORB POR   VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMTN  TMR  WAIT  TMS  VSSA sg13_lv_nmos w=0.3u l=0.13u
XMTS  TMS  IDISC VSSA VSSA sg13_lv_nmos w=0.3u l=10u       ; ~70 nA, like XMAL
XCTM  TMR  VSSA cap_cmim w=17u l=17u                     ; ~430 fF: past the counter's 2.55 us
XMTK  TMR  TOUT  VSSA VSSA sg13_lv_nmos w=0.3u l=1u         ; once timed out, TMR falls at once; weak, so XMTP still resets it
XMON  TOUT TMR   VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u      ; long, for the slow edge on TMR
XMOP  TOUT TMR   VDDA VDDA sg13_lv_pmos w=0.6u l=0.5u
XN7 LHOLD RB  TOUT  VDDA VSSA knit_nor2

* HOLD LOGIC
* ARM is charged once OUT has stayed near its rest with HIT low, and cleared by HOLD. It is a node
* on a cap, not a latch, so it holds through a leading edge and leaks away under a held HIT: with
* the channel fired at rest (a trim code under the rest) the only state is HIT high and no hold.
* HOLD is set when HIT rises with ARM set, and cleared when HIT falls. A current that M1 cannot
* carry then gives one held pulse, and HIT stays high after it, as it would with no hold.
XN1 SETA  WAIT  HIT   VDDA VSSA knit_nor2
XMSN  SETAB SETA  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMSP  SETAB SETA  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMAP  ARM   SETAB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMAN  ARM   HOLDD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMAL  ARM   IDISC VSSA VSSA sg13_lv_nmos w=0.3u l=10u       ; ~70 nA: ARM lasts ~400 ns once its set ends
XCAR  ARM   VSSA cap_cmim w=6u l=6u                       ; ~50 fF
XMBN  ARMB  ARM   VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMBP  ARMB  ARM   VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XN4 SETH  HITB  ARMB  VDDA VSSA knit_nor2
XN5 HOLDB SETH  HOLDI VDDA VSSA knit_nor2
XN6 HOLDI HITB  HOLDB VDDA VSSA knit_nor2
* ARM is cleared ~10 ns after HOLD is set, so HOLD's latch has closed before its set input goes.
XRA   HOLDI HOLDD VSSA rppd w=0.5u l=48u b=11           ; ~300 kOhm
XCA   HOLDD VSSA cap_cmim w=5u l=5u                      ; ~37 fF

* HOLD DRIVER
* Long devices give the switch ~1.5 ns edges, so it closes without a step onto OUT.
XMHN1 HN   HOLDI VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XMHP1 HN   HOLDI VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMHN2 HOLD HN    VSSA VSSA sg13_lv_nmos w=0.3u l=1u
XMHP2 HOLD HN    VDDA VDDA sg13_lv_pmos w=0.6u l=1u

* ESTIMATED WIRE LOADS, ~0.1 FF/UM
XWT  TAIL  VSSA cparasitic c=5f     ; across the pair's 16 fingers, ~50 um
XWA  DA    VSSA cparasitic c=4f     ; stage 1 to stages 2 and 3, ~40 um
XWB  DB    VSSA cparasitic c=4f
XWN  NA    VSSA cparasitic c=2f
XWO  O2    VSSA cparasitic c=2f
XWQ  NEARB VSSA cparasitic c=2f
XWI  IDISC VSSA cparasitic c=3f     ; bias rail along the tail sources
XWL1 SETA  VSSA cparasitic c=2f     ; logic nets, ~20 um each
XWL3 ARMB  VSSA cparasitic c=2f
XWL11 SETAB VSSA cparasitic c=1f
XWL4 SETH  VSSA cparasitic c=2f
XWL5 HOLDB VSSA cparasitic c=2f
XWL6 HOLDI VSSA cparasitic c=2f
XWL7 HN    VSSA cparasitic c=1f
XWL8 NEAR  VSSA cparasitic c=1f
XWL9 RB    VSSA cparasitic c=1f
XWL10 WAIT VSSA cparasitic c=2f
XWL12 TOUT VSSA cparasitic c=1f
XWS1 O3    VSSA cparasitic c=1f     ; output stage, ~10 um each
XWS2 X     VSSA cparasitic c=2f
XWS3 HITB  VSSA cparasitic c=2f
.ends knit_disc

.subckt knit_nor2 Y A B VDD VSS
XPA  P  A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPB  Y  B P   VDD sg13_lv_pmos w=0.6u l=0.13u
XNA  Y  A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNB  Y  B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XWP  P  VSS cparasitic c=0.5f
.ends knit_nor2
