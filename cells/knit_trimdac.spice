.subckt knit_trimdac D0 D1 D2 D3 D4 D5 VTOP VTHR IDAC VDDA VSSA

* --- R_TH: rppd 1 um x 22 um (260 Ohm/sq x 22 sq + 2 heads of ~35 Ohm) ~5.8 kOhm, bulk at
*     VSSA. The units run ~13% above IDAC/20 (57 nA at tt: their drains sit ~0.35 V above the
*     diode's, and gm/ID x dVds x gds/gm ~8-10% at L = 10 um), so R_TH is 5.8 kOhm, not the plan's
*     6.2 kOhm, for an LSB of ~0.33 mV: the 2 fC threshold (~10 mV at tt) then falls near mid code
*     (TRIM_TT within 32 +/- 4, DR-5).
XRTH VTOP VTHR VSSA rppd w=1u l=22u b=0
* --- C_TH: cap_cmim 38 um x 38 um ~2.2 pF from VTHR to VTOP: the discriminator's kickback
*     (a few fC at most) moves VTHR by < 0.5 mV (DR-7); it also filters R_TH's and the DAC's
*     noise (kT/C ~45 uV rms). Bottom plate (MINUS) on VTOP, the driven node.
XCTH VTHR VTOP cap_cmim w=38u l=38u

* --- mirror: reference diode, 20 units = 1 uA (its gate area also filters the gate line)
XMD  IDAC IDAC VSSA VSSA sg13_lv_nmos w=10u l=10u ng=20

* --- binary-weighted units, each steered by its bit. Switches: minimum length, one 0.3 um finger
*     a unit (~0.19 uA/um, weak inversion): every switch runs at the same current density, so every
*     unit's drain sits at the same voltage (VDDA less one switch Vgs, or VTHR/VTOP when that is
*     lower) and the units' output conductance adds no code-dependent error (with one 0.5 um
*     switch a bit, the MSB's units sat lower than the LSB's: DNL at 31 -> 32 was -0.36 LSB).
*     Inverters: minimum size; they load the D pin with ~1 fF.
* bit 0: 1 unit, 50 nA
XMU0  U0 IDAC VSSA VSSA sg13_lv_nmos w=0.5u l=10u ng=1
XMST0 VTHR  DP0 U0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSR0 VTOP DN0 U0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XIA0N DN0 D0  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIA0P DN0 D0  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XIB0N DP0 DN0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIB0P DP0 DN0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
* bit 1: 2 units, 100 nA
XMU1  U1 IDAC VSSA VSSA sg13_lv_nmos w=1u l=10u ng=2
XMST1 VTHR  DP1 U1 VSSA sg13_lv_nmos w=0.6u l=0.13u ng=2
XMSR1 VTOP DN1 U1 VSSA sg13_lv_nmos w=0.6u l=0.13u ng=2
XIA1N DN1 D1  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIA1P DN1 D1  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XIB1N DP1 DN1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIB1P DP1 DN1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
* bit 2: 4 units, 200 nA
XMU2  U2 IDAC VSSA VSSA sg13_lv_nmos w=2u l=10u ng=4
XMST2 VTHR  DP2 U2 VSSA sg13_lv_nmos w=1.2u l=0.13u ng=4
XMSR2 VTOP DN2 U2 VSSA sg13_lv_nmos w=1.2u l=0.13u ng=4
XIA2N DN2 D2  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIA2P DN2 D2  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XIB2N DP2 DN2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIB2P DP2 DN2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
* bit 3: 8 units, 400 nA
XMU3  U3 IDAC VSSA VSSA sg13_lv_nmos w=4u l=10u ng=8
XMST3 VTHR  DP3 U3 VSSA sg13_lv_nmos w=2.4u l=0.13u ng=8
XMSR3 VTOP DN3 U3 VSSA sg13_lv_nmos w=2.4u l=0.13u ng=8
XIA3N DN3 D3  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIA3P DN3 D3  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XIB3N DP3 DN3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIB3P DP3 DN3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
* bit 4: 16 units, 800 nA
XMU4  U4 IDAC VSSA VSSA sg13_lv_nmos w=8u l=10u ng=16
XMST4 VTHR  DP4 U4 VSSA sg13_lv_nmos w=4.8u l=0.13u ng=16
XMSR4 VTOP DN4 U4 VSSA sg13_lv_nmos w=4.8u l=0.13u ng=16
XIA4N DN4 D4  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIA4P DN4 D4  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XIB4N DP4 DN4 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIB4P DP4 DN4 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
* bit 5: 32 units, 1600 nA
XMU5  U5 IDAC VSSA VSSA sg13_lv_nmos w=16u l=10u ng=32
XMST5 VTHR  DP5 U5 VSSA sg13_lv_nmos w=9.6u l=0.13u ng=32
XMSR5 VTOP DN5 U5 VSSA sg13_lv_nmos w=9.6u l=0.13u ng=32
XIA5N DN5 D5  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIA5P DN5 D5  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XIB5N DP5 DN5 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XIB5P DP5 DN5 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
.ends knit_trimdac
