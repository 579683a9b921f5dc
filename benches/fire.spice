KNIT fire bench: every charge from 4 to 50 fC fires once, ToT monotonic, no saturation at the top
.include $ROOT/benches/bench.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice

.param qin=4

* BENCH AND CHARGE
XB in mid 0 vdda iref d0 d1 d2 d3 d4 d5 lcomp knit_bench code={trim_tt}
XQ mid 0 knit_charge q={qin*1e-15} t0=100n

* FRONT END
XFE in in iref d0 d1 d2 d3 d4 d5 lcomp out hit vdda 0 knit_frontend
XL hit vdda 0 knit_hitload

.control
set wr_singlescale
set wr_vecnames
save hit out vdda
shell rm -f manifest.txt
op
let vsup = v(vdda)
echo "vdd $&vsup" > manifest.txt
foreach q 4 5 6 8 10 13 15 16 20 25 32 40 50
  alterparam qin = $q
  reset
  let tstop = 100e-9 + 600e-9 + $q * 1e-15 / 30e-9
  tran 0.5n $&tstop 0 1n
  wrdata shot_{$q}.dat v(hit) v(out)
  echo "shot fire $q 100e-9 shot_{$q}.dat" >> manifest.txt
end
.endc
.end
