KNIT trimdac bench: threshold against the trim code, and the DAC's top and supply current against it
.include $ROOT/benches/bench.spice
.include $ROOT/cells/knit_core.spice

* SUPPLY THROUGH ITS OWN AMMETER
VS s 0 dc {vdd}
RS s vm 0.5
VMS vm vdda dc 0
CS vdda 0 100p

* STRIP AND IREF
XS in mid 0 knit_strip
XI iref 0 knit_iref
* LCOMP low: at code 0 the channel fires at rest, and the leakage loop, released ~2.6 us later,
* would move OUT and the supply current that the DAC's rows read.
XM lcomp vdda 0 knit_mode lcomp=0

* FRONT END'S BLOCKS, DISCRIMINATOR ON ITS OWN SUPPLY BRANCH
* At code 0 the threshold sits on OUT's rest and the discriminator draws its balance current,
* which is not the DAC's.
XCORE in in out out vrest idis vtop vtop hold lcomp lhold por vbp vbpc vbn vbnc vdda 0 knit_core
XDAC d0 d1 d2 d3 d4 d5 vtop vthr idac vdda 0 knit_trimdac
XBIAS iref vbp vbpc vbn vbnc vrest idis idisc idac vtop vthr por vdda 0 knit_bias
VMD vm vdisc dc 0
XDISC out vthr hit hold lhold por idisc vdisc 0 knit_disc
XL hit vdisc 0 knit_hitload
XW1 in 0 cparasitic c=20f
XW2 out 0 cparasitic c=15f
XW3 vthr 0 cparasitic c=10f
XW4 vrest 0 cparasitic c=25f
XW5 hit 0 cparasitic c=15f
XW6 idisc 0 cparasitic c=15f
XW7 idac 0 cparasitic c=15f
XW8 idis 0 cparasitic c=15f
XW9 vbp 0 cparasitic c=15f
XW10 vbpc 0 cparasitic c=15f
XW11 vbn 0 cparasitic c=15f
XW12 vbnc 0 cparasitic c=15f
XW13 vtop 0 cparasitic c=15f
XW14 hold 0 cparasitic c=10f
XW15 lhold 0 cparasitic c=10f
XW16 por 0 cparasitic c=20f
XW17 lcomp 0 cparasitic c=20f

* TRIM CODE 63, 0, 32 AND 31, 4 US EACH
* Bench logic drives the pins through 1 kOhm with 1 ns edges. Code 63 comes first, because at code 0
* the threshold sits on OUT's rest, where the operating point is ill-conditioned.
VL0 l04 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 12u 0 12.001u {vdd})
VL5 l5 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 8u 0 8.001u {vdd} 12u {vdd} 12.001u 0)
RD0 l04 d0 1k
RD1 l04 d1 1k
RD2 l04 d2 1k
RD3 l04 d3 1k
RD4 l04 d4 1k
RD5 l5 d5 1k

.control
save vtop vthr vrest i(vms)
* At code 0 the channel fires at rest and the hold switches, which 10 ns steps cannot follow.
tran 1n 16u 0 2n
meas tran vr63 avg v(vtop) from=3u to=4u
meas tran vr0 avg v(vtop) from=7u to=8u
meas tran vt63 avg v(vthr) from=3u to=4u
meas tran vt0 avg v(vthr) from=7u to=8u
meas tran vr32 avg v(vtop) from=11u to=12u
meas tran vt32 avg v(vthr) from=11u to=12u
meas tran vr31 avg v(vtop) from=15u to=16u
meas tran vt31 avg v(vthr) from=15u to=16u
meas tran ve63 avg v(vrest) from=3u to=4u
meas tran ve0 avg v(vrest) from=7u to=8u
meas tran is63 avg i(vms) from=3u to=4u
meas tran is0 avg i(vms) from=7u to=8u
let vts = abs(vr63 - vr0)*1e3
let ves = abs(ve63 - ve0)*1e3
let iss = abs(is63 - is0)/abs(is0)*100
let th0 = (vr0 - vt0)*1e3
let th63 = (vr63 - vt63)*1e3
let th32 = (vr32 - vt32)*1e3
let th31 = (vr31 - vt31)*1e3
let lsb = (th63 - th0)/63
let dnl = (th32 - th31)/lsb - 1
let isu = abs(is0)*1e6
echo "vtop_shift_mv = $&vts"
echo "vrest_shift_mv = $&ves"
echo "supply_shift_pct = $&iss"
echo "vth0_mv = $&th0"
echo "vth31_mv = $&th31"
echo "vth32_mv = $&th32"
echo "vth63_mv = $&th63"
echo "lsb_mv = $&lsb"
echo "dnl_msb_lsb = $&dnl"
echo "supply_ua = $&isu"
.endc
.end
