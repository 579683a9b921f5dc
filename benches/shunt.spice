KNIT shunt bench: the threshold top's shunt loop at rest (Tian's method) and a 20 nA step into VTOP
.include $ROOT/benches/bench.spice
.include $ROOT/cells/knit_core.spice

* BENCH AT REST
XB in mid 0 vdda iref d0 d1 d2 d3 d4 d5 lcomp knit_bench code={trim_tt}

* FRONT END'S BLOCKS, VSH APART FROM VTOP
XCORE in in out out vrest idis vtop vsh hold lcomp lhold por vbp vbpc vbn vbnc vdda 0 knit_core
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

* TIAN'S PROBE IN THE VSH-VTOP JOINT
* VT is the voltage probe (+ on VTOP, which feeds MT's source) and IT the current probe. XMSH's
* drain is a current source, so VT alone would read a gain far above the loop's.
VT vtop vsh dc 0 ac 0
IT 0 vtop dc 0 ac 0

* 20 NA INTO VTOP FROM 2 US TO 12 US, 1 NS EDGES
ISTEP 0 vtop pwl(0 0 2u 0 2.001u 20n 12u 20n 12.001u 0)

.control
set wr_singlescale
set wr_vecnames
shell rm -f manifest.txt

* REST
op
let ish = i(vt)*1e9
echo "shunt_rest_na = $&ish"

* LOOP GAIN, TWO AC RUNS
alter VT acmag=1
alter IT acmag=0
ac dec 40 1 1G
let re_x = real(v(vsh))
let im_x = imag(v(vsh))
let re_y = real(v(vtop))
let im_y = imag(v(vtop))
wrdata shunt_ac1.dat re_x im_x re_y im_y
alter VT acmag=0
alter IT acmag=1
ac dec 40 1 1G
let il = 1 - i(vt)
let re_il = real(il)
let im_il = imag(il)
wrdata shunt_ac2.dat re_il im_il
echo "ac shunt_ac1.dat shunt_ac2.dat" > manifest.txt

* STEP, LOOP CLOSED THROUGH VT
* The step is judged on the shunt's current, VT's, because VTOP comes back to within a few uV
* of its rest and has no final move to measure against.
save vtop i(vt)
tran 2n 22u 0 5n
let ish = i(vt)
wrdata shunt_step.dat v(vtop) ish
echo "step shunt_step.dat 2e-6 12e-6" >> manifest.txt
echo "step shunt_step.dat 12e-6 22e-6" >> manifest.txt
.endc
.end
