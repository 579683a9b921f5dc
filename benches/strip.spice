* STRIP WITH ITS TWO NEIGHBOURS, 10 PF AT NEAR
* After the doctoral thesis "Time-over-Threshold readout of silicon strip detectors with large
* capacitance: the TOT01 and TOT02 prototype ASICs", appendix A (detector 2, table A.2), scaled to
* 10 pF: 6.3 cm in 20 sections, 21 Ohm/cm of metal, 0.19 pF/cm to the backplane BP and 0.70 pF/cm
* to each neighbour. The charge arrives at MID, the strip's middle; the far end is open.
.subckt knit_strip NEAR MID BP
.param rsec=6.615 cbp=59.85f cnb=220.5f
* SERIES METAL
Rs1  NEAR s1  {rsec}
Rs2  s1  s2  {rsec}
Rs3  s2  s3  {rsec}
Rs4  s3  s4  {rsec}
Rs5  s4  s5  {rsec}
Rs6  s5  s6  {rsec}
Rs7  s6  s7  {rsec}
Rs8  s7  s8  {rsec}
Rs9  s8  s9  {rsec}
Rs10 s9  MID {rsec}
Rs11 MID s11 {rsec}
Rs12 s11 s12 {rsec}
Rs13 s12 s13 {rsec}
Rs14 s13 s14 {rsec}
Rs15 s14 s15 {rsec}
Rs16 s15 s16 {rsec}
Rs17 s16 s17 {rsec}
Rs18 s17 s18 {rsec}
Rs19 s18 s19 {rsec}
Rs20 s19 s20 {rsec}

* NEIGHBOURS
Xl NEAR s1 s2 s3 s4 s5 s6 s7 s8 s9 MID s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 BP knit_strip_nbr
Xr NEAR s1 s2 s3 s4 s5 s6 s7 s8 s9 MID s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 BP knit_strip_nbr

* SECTIONS TO THE BACKPLANE, EACH LUMPED AT ITS FAR NODE
Cb1  s1  BP {cbp}
Cb2  s2  BP {cbp}
Cb3  s3  BP {cbp}
Cb4  s4  BP {cbp}
Cb5  s5  BP {cbp}
Cb6  s6  BP {cbp}
Cb7  s7  BP {cbp}
Cb8  s8  BP {cbp}
Cb9  s9  BP {cbp}
Cb10 MID BP {cbp}
Cb11 s11 BP {cbp}
Cb12 s12 BP {cbp}
Cb13 s13 BP {cbp}
Cb14 s14 BP {cbp}
Cb15 s15 BP {cbp}
Cb16 s16 BP {cbp}
Cb17 s17 BP {cbp}
Cb18 s18 BP {cbp}
Cb19 s19 BP {cbp}
Cb20 s20 BP {cbp}
.ends knit_strip

* NEIGHBOUR
* The same line, its near end at AC ground through 100 Ohm, its outer side coupled to the next
* strip, taken as AC ground.
.subckt knit_strip_nbr a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 BP
.param rsec=6.615 cbp=59.85f cnb=220.5f
Rt n0 BP 100

* SERIES METAL
Rn1  n0  n1  {rsec}
Rn2  n1  n2  {rsec}
Rn3  n2  n3  {rsec}
Rn4  n3  n4  {rsec}
Rn5  n4  n5  {rsec}
Rn6  n5  n6  {rsec}
Rn7  n6  n7  {rsec}
Rn8  n7  n8  {rsec}
Rn9  n8  n9  {rsec}
Rn10 n9  n10 {rsec}
Rn11 n10 n11 {rsec}
Rn12 n11 n12 {rsec}
Rn13 n12 n13 {rsec}
Rn14 n13 n14 {rsec}
Rn15 n14 n15 {rsec}
Rn16 n15 n16 {rsec}
Rn17 n16 n17 {rsec}
Rn18 n17 n18 {rsec}
Rn19 n18 n19 {rsec}
Rn20 n19 n20 {rsec}

* COUPLING TO THE STRIP
Cc1  a1  n1  {cnb}
Cc2  a2  n2  {cnb}
Cc3  a3  n3  {cnb}
Cc4  a4  n4  {cnb}
Cc5  a5  n5  {cnb}
Cc6  a6  n6  {cnb}
Cc7  a7  n7  {cnb}
Cc8  a8  n8  {cnb}
Cc9  a9  n9  {cnb}
Cc10 a10 n10 {cnb}
Cc11 a11 n11 {cnb}
Cc12 a12 n12 {cnb}
Cc13 a13 n13 {cnb}
Cc14 a14 n14 {cnb}
Cc15 a15 n15 {cnb}
Cc16 a16 n16 {cnb}
Cc17 a17 n17 {cnb}
Cc18 a18 n18 {cnb}
Cc19 a19 n19 {cnb}
Cc20 a20 n20 {cnb}

* BACKPLANE AND NEXT STRIP
Cg1  n1  BP {cbp+cnb}
Cg2  n2  BP {cbp+cnb}
Cg3  n3  BP {cbp+cnb}
Cg4  n4  BP {cbp+cnb}
Cg5  n5  BP {cbp+cnb}
Cg6  n6  BP {cbp+cnb}
Cg7  n7  BP {cbp+cnb}
Cg8  n8  BP {cbp+cnb}
Cg9  n9  BP {cbp+cnb}
Cg10 n10 BP {cbp+cnb}
Cg11 n11 BP {cbp+cnb}
Cg12 n12 BP {cbp+cnb}
Cg13 n13 BP {cbp+cnb}
Cg14 n14 BP {cbp+cnb}
Cg15 n15 BP {cbp+cnb}
Cg16 n16 BP {cbp+cnb}
Cg17 n17 BP {cbp+cnb}
Cg18 n18 BP {cbp+cnb}
Cg19 n19 BP {cbp+cnb}
Cg20 n20 BP {cbp+cnb}
.ends knit_strip_nbr

* CHARGE, 60 NS WITH 1 NS EDGES FROM T0
* q is in coulombs, and positive q is holes, so the current flows into MID.
.subckt knit_charge MID BP q=10f t0=100n
Iq BP MID pwl(0 0 {t0} 0 {t0+1n} {q/60n} {t0+60n} {q/60n} {t0+61n} 0)
Rq MID BP 10G     ; under 0.1% of the 50 nA discharge at a 0.4 V input
.ends knit_charge
