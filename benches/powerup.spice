KNIT powerup bench: start-up from supplies at 0, at the supply ramp TR, with ILEAK of strip leakage
.include $ROOT/benches/bench.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice

.param tr=1u ileak=0

* BENCH, SUPPLY, IREF AND LEAKAGE RAMPED OVER TR, NO CHARGE
XB in mid 0 vdda iref d0 d1 d2 d3 d4 d5 lcomp knit_bench code={trim_tt} tr={tr}
IL 0 mid pwl(0 0 {tr} {ileak})

* FRONT END
XFE in in iref d0 d1 d2 d3 d4 d5 lcomp out hit vdda 0 knit_frontend
XL hit vdda 0 knit_hitload

* The step cap keeps ngspice through the power-on assist's edges.
.control
set wr_singlescale
set wr_vecnames
shell rm -f manifest.txt
save hit out vdda
tran 5n 25u 0 2n
let vsup = v(vdda)[length(v(vdda)) - 1]
let v90 = 0.9 * vsup
meas tran t90 when v(vdda)=$&v90 rise=1
echo "vdd $&vsup" > manifest.txt
wrdata powerup.dat v(out) v(hit)
echo "settle powerup.dat $&t90" >> manifest.txt
.endc
.end
