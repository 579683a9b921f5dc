KNIT trimdac bench: threshold DAC codes, VREST and supply current against the code (DR-5, DR-6)
* knit_trimdac with knit_bias (VREST, IDAC, IDISC from the bench's IREF), VTHR loaded by the
* discriminator (knit_disc, its input at rest: INP at VREST), as in the channel. The D pins are
* driven from a bench logic supply through 1 kOhm with 1 ns edges; the code steps through four
* windows of 4 us, each measured over its last 1 us (averages):
*   0-4 us code 63, 4-8 us code 0, 8-12 us code 32, 12-16 us code 31
* (code 63 first: at code 0 VTHR sits at VREST, the discriminator's inputs are equal, and the
* operating point would not converge without ngspice's transient fallback)
* The supply current is that of knit_bias and knit_trimdac together (VMS); the discriminator has
* its own branch (at code 0 its inputs sit ~1 mV apart, so its state, and current, depend on its
* offset); IREF and the D-pin drivers are bench sources outside it.
* Prints
*   vrest_shift_mv    |VREST(63) - VREST(0)|
*   supply_shift_pct  |I(63) - I(0)| / I(0) x 100
*   vth0_mv, vth31_mv, vth32_mv, vth63_mv   VREST - VTHR at codes 0, 31, 32, 63
*   lsb_mv            (vth63 - vth0)/63;  dnl_msb_lsb  (vth32 - vth31)/lsb - 1
*   vrest_v, supply_ua  at code 0
.include $ROOT/benches/parts.spice
.include $ROOT/benches/stdcells.spice
XSA vdda 0 knit_supply v={vdd}
VMS vdda vsup dc 0
XI iref 0 knit_iref
XB iref vbp vbpc vbn vbnc vrest idis idisc idac vsup 0 knit_bias
* the core's bias inputs, as small loads (their RC filters are in knit_csa); IDIS into ~1 MOhm
CBP vbp 0 1p
CBPC vbpc 0 1p
CBN vbn 0 1p
CBNC vbnc 0 1p
RIDIS idis 0 1Meg
* D pins: bench logic at {vdd}, 1 kOhm, 1 ns edges. D0..D4 = 1,0,0,1; D5 = 1,0,1,0 by window
VL0 l04 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 12u 0 12.001u {vdd})
VL5 l5 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 8u 0 8.001u {vdd} 12u {vdd} 12.001u 0)
RD0 l04 d0 1k
RD1 l04 d1 1k
RD2 l04 d2 1k
RD3 l04 d3 1k
RD4 l04 d4 1k
RD5 l5 d5 1k
XT d0 d1 d2 d3 d4 d5 vrest vthr idac vsup 0 knit_trimdac
XD vrest vthr hit idisc vdda 0 knit_disc
XL hit vdda 0 knit_hitload
XWT vthr 0 cparasitic c=10f
XWR vrest 0 cparasitic c=25f
.control
save vrest vthr i(vms)
tran 5n 16u 0 10n
meas tran vr63 avg v(vrest) from=3u to=4u
meas tran vr0 avg v(vrest) from=7u to=8u
meas tran vt63 avg v(vthr) from=3u to=4u
meas tran vt0 avg v(vthr) from=7u to=8u
meas tran vr32 avg v(vrest) from=11u to=12u
meas tran vt32 avg v(vthr) from=11u to=12u
meas tran vr31 avg v(vrest) from=15u to=16u
meas tran vt31 avg v(vthr) from=15u to=16u
meas tran is63 avg i(vms) from=3u to=4u
meas tran is0 avg i(vms) from=7u to=8u
let vrs = abs(vr63 - vr0)*1e3
let iss = abs(is63 - is0)/abs(is0)*100
let th0 = (vr0 - vt0)*1e3
let th63 = (vr63 - vt63)*1e3
let th32 = (vr32 - vt32)*1e3
let th31 = (vr31 - vt31)*1e3
let lsb = (th63 - th0)/63
let dnl = (th32 - th31)/lsb - 1
let vrv = vr0
let isu = abs(is0)*1e6
echo "vrest_shift_mv = $&vrs"
echo "supply_shift_pct = $&iss"
echo "vth0_mv = $&th0"
echo "vth31_mv = $&th31"
echo "vth32_mv = $&th32"
echo "vth63_mv = $&th63"
echo "lsb_mv = $&lsb"
echo "dnl_msb_lsb = $&dnl"
echo "vrest_v = $&vrv"
echo "supply_ua = $&isu"
.endc
.end
