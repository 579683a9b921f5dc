KNIT powerup bench: start-up from supplies at 0
.include $ROOT/benches/bench.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice

* BENCH, SUPPLY AND IREF RAMPED OVER 1 US, NO CHARGE
XB in mid 0 vdda iref d0 d1 d2 d3 d4 d5 lcomp knit_bench code={trim_tt} tr=1u

* FRONT END
XFE in in iref d0 d1 d2 d3 d4 d5 lcomp out hit vdda 0 knit_frontend
XL hit vdda 0 knit_hitload

.control
set wr_singlescale
set wr_vecnames
shell rm -f manifest.txt
save hit out vdda
tran 5n 40u 0 20n
let vsup = v(vdda)[length(v(vdda)) - 1]
echo "vdd $&vsup" > manifest.txt
wrdata powerup.dat v(out) v(hit)
echo "settle powerup.dat 0.9e-6" >> manifest.txt
.endc
.end
