.subckt knit_disc INP INN HIT IDISC VDDA VSSA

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
.ends knit_disc
