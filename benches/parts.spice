* SUPPLY RAIL
* 0.5 Ohm stands for the bench regulator and the bond wire. With tr > 0 the rail ramps from 0.
.subckt knit_supply OUT VSS v=1.2 tr=0
.if (tr > 0)
Vs s VSS pwl(0 0 {tr} {v})
.else
Vs s VSS dc {v}
.endif
Rs s OUT 0.5
Cs OUT VSS 100p
.ends knit_supply

* REFERENCE CURRENT, 10 UA SUNK FROM IREF
* With tr > 0 it ramps with the supplies.
.subckt knit_iref IREF VSS i=10u tr=0
.if (tr > 0)
Ir IREF VSS pwl(0 0 {tr} {i})
.else
Ir IREF VSS dc {i}
.endif
Rr IREF VSS 100Meg     ; 0.1% of IREF at 1 V
.ends knit_iref

* LEAKAGE MODE PIN
* Tied through 1 kOhm like a trim pin. With lwas >= 0 it starts at LWAS and steps to LCOMP at time TL.
.subckt knit_mode LCOMP VDD VSS lcomp=1 lwas=-1 tl=1u
.if (lwas >= 0)
VL P VSS pwl(0 {lwas*vdd} {tl} {lwas*vdd} {tl+1n} {lcomp*vdd})
RL P LCOMP 1k
.else
RH LCOMP VDD {lcomp > 0.5 ? 1k : 1T}
RL LCOMP VSS {lcomp > 0.5 ? 1T : 1k}
.endif
.ends knit_mode

* TRIM CODE, D0 THE LSB
* Each pin is tied through 1 kOhm to VDD (bit 1) or VSS (bit 0), and 1 TOhm stands for the open side.
* With was >= 0 the pins start at code WAS and step to CODE at time TCODE, as a chip loads a new trim.
.subckt knit_code D0 D1 D2 D3 D4 D5 VDD VSS code=32 was=-1 tcode=20n
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)} b5={floor(code/32) - 2*floor(code/64)}
.if (was >= 0)
.param w0={was - 2*floor(was/2)} w1={floor(was/2) - 2*floor(was/4)}
.param w2={floor(was/4) - 2*floor(was/8)} w3={floor(was/8) - 2*floor(was/16)}
.param w4={floor(was/16) - 2*floor(was/32)} w5={floor(was/32) - 2*floor(was/64)}
V0 P0 VSS pwl(0 {w0*vdd} {tcode} {w0*vdd} {tcode+1n} {b0*vdd})
V1 P1 VSS pwl(0 {w1*vdd} {tcode} {w1*vdd} {tcode+1n} {b1*vdd})
V2 P2 VSS pwl(0 {w2*vdd} {tcode} {w2*vdd} {tcode+1n} {b2*vdd})
V3 P3 VSS pwl(0 {w3*vdd} {tcode} {w3*vdd} {tcode+1n} {b3*vdd})
V4 P4 VSS pwl(0 {w4*vdd} {tcode} {w4*vdd} {tcode+1n} {b4*vdd})
V5 P5 VSS pwl(0 {w5*vdd} {tcode} {w5*vdd} {tcode+1n} {b5*vdd})
R0 P0 D0 1k
R1 P1 D1 1k
R2 P2 D2 1k
R3 P3 D3 1k
R4 P4 D4 1k
R5 P5 D5 1k
.else
RH0 D0 VDD {b0 > 0.5 ? 1k : 1T}
RL0 D0 VSS {b0 > 0.5 ? 1T : 1k}
RH1 D1 VDD {b1 > 0.5 ? 1k : 1T}
RL1 D1 VSS {b1 > 0.5 ? 1T : 1k}
RH2 D2 VDD {b2 > 0.5 ? 1k : 1T}
RL2 D2 VSS {b2 > 0.5 ? 1T : 1k}
RH3 D3 VDD {b3 > 0.5 ? 1k : 1T}
RL3 D3 VSS {b3 > 0.5 ? 1T : 1k}
RH4 D4 VDD {b4 > 0.5 ? 1k : 1T}
RL4 D4 VSS {b4 > 0.5 ? 1T : 1k}
RH5 D5 VDD {b5 > 0.5 ? 1k : 1T}
RL5 D5 VSS {b5 > 0.5 ? 1T : 1k}
.endif
.ends knit_code

* HIT LOAD, THE COUNTER'S KIT BUFFER AND ITS WIRE
.subckt knit_hitload HIT VDD VSS
XB HB HIT VDD VSS sg13g2_buf_1
CW HB VSS 5f
.ends knit_hitload

* CLOCK, 100 MHZ THROUGH 50 OHM
.subckt knit_clock CLK VSS v=1.2 period=10n
Vc c VSS pulse(0 {v} 2n 100p 100p {period/2 - 100p} {period})
Rc c CLK 50
.ends knit_clock

* RESET, RELEASED AT 20 NS THROUGH 50 OHM
.subckt knit_reset RST_N VSS v=1.2
Vr r VSS pwl(0 0 20n 0 20.1n {v})
Rr r RST_N 50
.ends knit_reset
