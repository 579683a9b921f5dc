.subckt knit_trimdac D0 D1 D2 D3 D4 D5 VTOP VTHR IDAC VDDA VSSA

* THRESHOLD RESISTOR
* VTHR = VTOP - R_TH x (code x ILSB - ITHR)
XRTH VTOP VTHR VSSA rppd w=1u l=22.7u b=0          ; ~6 kOhm: LSB ~0.34 mV, 2 fC near mid code
XCTH VTHR VTOP cap_cmim w=38u l=38u                ; holds VTHR against the discriminator's kick

* MIRROR
XMD  IDAC IDAC VSSA VSSA sg13_lv_nmos w=10u l=10u ng=20   ; 20 units = 1 uA

* BINARY-WEIGHTED UNITS
* Each unit is steered to VTHR or straight to VTOP, so VTOP's load and the supply current do not
* depend on the code. Every switch carries one unit a 0.3 um finger, so every unit's drain sits at
* the same voltage and the units' output conductance adds no code-dependent error.

* BIT 0
XMU0  U0 IDAC VSSA VSSA sg13_lv_nmos w=0.5u l=10u ng=1     ; 50 nA a unit, gm/ID ~18
XMST0 VTHR  DP0 U0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSR0 VTOP DN0 U0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XIA0N DN0 D0  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIA0P DN0 D0  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XIB0N DP0 DN0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIB0P DP0 DN0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u

* BIT 1
XMU1  U1 IDAC VSSA VSSA sg13_lv_nmos w=1u l=10u ng=2
XMST1 VTHR  DP1 U1 VSSA sg13_lv_nmos w=0.6u l=0.13u ng=2
XMSR1 VTOP DN1 U1 VSSA sg13_lv_nmos w=0.6u l=0.13u ng=2
XIA1N DN1 D1  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIA1P DN1 D1  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XIB1N DP1 DN1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIB1P DP1 DN1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u

* BIT 2
XMU2  U2 IDAC VSSA VSSA sg13_lv_nmos w=2u l=10u ng=4
XMST2 VTHR  DP2 U2 VSSA sg13_lv_nmos w=1.2u l=0.13u ng=4
XMSR2 VTOP DN2 U2 VSSA sg13_lv_nmos w=1.2u l=0.13u ng=4
XIA2N DN2 D2  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIA2P DN2 D2  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XIB2N DP2 DN2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIB2P DP2 DN2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u

* BIT 3
XMU3  U3 IDAC VSSA VSSA sg13_lv_nmos w=4u l=10u ng=8
XMST3 VTHR  DP3 U3 VSSA sg13_lv_nmos w=2.4u l=0.13u ng=8
XMSR3 VTOP DN3 U3 VSSA sg13_lv_nmos w=2.4u l=0.13u ng=8
XIA3N DN3 D3  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIA3P DN3 D3  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XIB3N DP3 DN3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIB3P DP3 DN3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u

* BIT 4
XMU4  U4 IDAC VSSA VSSA sg13_lv_nmos w=8u l=10u ng=16
XMST4 VTHR  DP4 U4 VSSA sg13_lv_nmos w=4.8u l=0.13u ng=16
XMSR4 VTOP DN4 U4 VSSA sg13_lv_nmos w=4.8u l=0.13u ng=16
XIA4N DN4 D4  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIA4P DN4 D4  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XIB4N DP4 DN4 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIB4P DP4 DN4 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u

* BIT 5
XMU5  U5 IDAC VSSA VSSA sg13_lv_nmos w=16u l=10u ng=32
XMST5 VTHR  DP5 U5 VSSA sg13_lv_nmos w=9.6u l=0.13u ng=32
XMSR5 VTOP DN5 U5 VSSA sg13_lv_nmos w=9.6u l=0.13u ng=32
XIA5N DN5 D5  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIA5P DN5 D5  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XIB5N DP5 DN5 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIB5P DP5 DN5 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u

* ESTIMATED WIRE LOADS, ~0.1 FF/UM
* VTHR and VTOP run along the 63 switch fingers, IDAC along the 63 unit gates.
XWTH VTHR VSSA cparasitic c=8f
XWTP VTOP VSSA cparasitic c=8f
XWD  IDAC VSSA cparasitic c=8f
XWU4 U4   VSSA cparasitic c=2f
XWU5 U5   VSSA cparasitic c=3f
.ends knit_trimdac
