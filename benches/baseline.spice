KNIT baseline bench: CSA recovery 2 us after a 50 fC charge
.include $ROOT/benches/bench.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice

.param t0=200n

* BENCH AND CHARGE
XB in mid 0 vdda iref d0 d1 d2 d3 d4 d5 lcomp knit_bench code={trim_tt}
XQ mid 0 knit_charge q=50f t0={t0}

* FRONT END, LOOP CLOSED
XFE in in iref d0 d1 d2 d3 d4 d5 lcomp out hit vdda 0 knit_frontend
XL hit vdda 0 knit_hitload

.control
set wr_singlescale
set wr_vecnames
shell rm -f manifest.txt
save out hit vdda xfe.vthr
tran 0.5n 2.4u 0 2n
let vsup = v(vdda)[0]
echo "vdd $&vsup" > manifest.txt
wrdata baseline_50.dat v(hit) v(out) v(xfe.vthr)
echo "shot baseline 50 200e-9 baseline_50.dat" >> manifest.txt
.endc
.end
