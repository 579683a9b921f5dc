* KNIT bench parts: the bench's own sources, each with a real source impedance and real edges.
* Bench parts only, never part of the IP.

* knit_supply OUT: a supply rail from {v} through 0.5 Ohm (bench regulator and bond wire);
* it ramps from 0 in {tr} when tr > 0 (power-up bench), else it is on from the start.
.subckt knit_supply OUT VSS v=1.2 tr=0
.if (tr > 0)
Vs s VSS pwl(0 0 {tr} {v})
.else
Vs s VSS dc {v}
.endif
Rs s OUT 0.5
Cs OUT VSS 100p
.ends knit_supply

* knit_iref IREF: the bench reference current, 10 uA sunk from IREF (out of the chip), from a
* current source with 100 MOhm across it (0.01 uA at 1 V: 0.1% of IREF). With tr > 0 it ramps
* with the supplies.
.subckt knit_iref IREF VSS i=10u tr=0
.if (tr > 0)
Ir IREF VSS pwl(0 0 {tr} {i})
.else
Ir IREF VSS dc {i}
.endif
Rr IREF VSS 100Meg
.ends knit_iref

* knit_code D0..D5: a static trim code (D0 the LSB), each pin tied through 1 kOhm to the bench
* logic supply VDD (bit 1) or to VSS (bit 0); the other side is open (1 TOhm). The pins follow VDD
* when it ramps.
.subckt knit_code D0 D1 D2 D3 D4 D5 VDD VSS code=32
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)} b5={floor(code/32) - 2*floor(code/64)}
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
.ends knit_code

* knit_hitload HIT VDD VSS: what the counter puts on HIT, a kit buffer (sg13g2_buf_1 at
* transistor level) and 5 fF of wire after it.
.subckt knit_hitload HIT VDD VSS
XB HB HIT VDD VSS sg13g2_buf_1
CW HB VSS 5f
.ends knit_hitload

* knit_clock CLK: 100 MHz from the bench, 100 ps edges, through 50 Ohm.
.subckt knit_clock CLK VSS v=1.2 period=10n
Vc c VSS pulse(0 {v} 2n 100p 100p {period/2 - 100p} {period})
Rc c CLK 50
.ends knit_clock

* knit_reset RST_N: low until 20 ns, then high with a 100 ps edge, through 50 Ohm.
.subckt knit_reset RST_N VSS v=1.2
Vr r VSS pwl(0 0 20n 0 20.1n {v})
Rr r RST_N 50
.ends knit_reset
