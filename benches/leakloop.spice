KNIT leakloop bench: the leakage loop at rest with LCOMP high (Tian's method in the OUT-OUTS joint)
.include $ROOT/benches/bench.spice
.include $ROOT/cells/knit_core.spice

* BENCH AT REST
XB in mid 0 vdda iref d0 d1 d2 d3 d4 d5 lcomp knit_bench code={trim_tt}

* FRONT END'S BLOCKS, OUTS APART FROM OUT
XCORE in in out outs vrest idis vtop vtop hold lcomp lhold por vbp vbpc vbn vbnc vdda 0 knit_core
XDISC out vthr hit hold lhold por idisc vdda 0 knit_disc
XDAC d0 d1 d2 d3 d4 d5 vtop vthr idac vdda 0 knit_trimdac
XBIAS iref vbp vbpc vbn vbnc vrest idis idisc idac vtop vthr por vdda 0 knit_bias
XL hit vdda 0 knit_hitload

* KNIT_FRONTEND'S WIRE LOADS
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

* TIAN'S PROBE IN THE OUT-OUTS JOINT
* VT is the voltage probe (+ on OUTS, the amplifier's sense gate) and IT the current probe.
VT outs out dc 0 ac 0
IT 0 outs dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
shell rm -f manifest.txt
op
alter VT acmag=1
alter IT acmag=0
ac dec 40 10 100Meg
let re_x = real(v(out))
let im_x = imag(v(out))
let re_y = real(v(outs))
let im_y = imag(v(outs))
wrdata leak_ac1.dat re_x im_x re_y im_y
alter VT acmag=0
alter IT acmag=1
ac dec 40 10 100Meg
let il = 1 - i(vt)
let re_il = real(il)
let im_il = imag(il)
wrdata leak_ac2.dat re_il im_il
echo "ac leak_ac1.dat leak_ac2.dat" > manifest.txt
.endc
.end
