KNIT inl bench: ToT linearity on the analog pulse width (HIT), 6 to 50 fC and 10 to 40 fC
.include $ROOT/benches/bench.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice

.param qin=6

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
foreach q 6 12.285714 18.571429 24.857143 31.142857 37.428571 43.714286 50
  alterparam qin = $q
  reset
  let tstop = 100e-9 + 300e-9 + $q * 1e-15 / 30e-9
  tran 0.5n $&tstop 0 1n
  wrdata shot_main_{$q}.dat v(hit) v(out)
  echo "shot main $q 100e-9 shot_main_{$q}.dat" >> manifest.txt
end
foreach q 10 15 20 25 30 35 40
  alterparam qin = $q
  reset
  let tstop = 100e-9 + 300e-9 + $q * 1e-15 / 30e-9
  tran 0.5n $&tstop 0 1n
  wrdata shot_stretch_{$q}.dat v(hit) v(out)
  echo "shot stretch $q 100e-9 shot_stretch_{$q}.dat" >> manifest.txt
end
.endc
.end
