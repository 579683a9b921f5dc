KNIT leaksteady bench: steady currents into the strip with LCOMP high, stepped and ramped
.include $ROOT/benches/bench.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice

.param istep=0 iramp=0

* BENCH, A STEP AT 0.3 US AND A RAMP FROM 0.3 US
* The ramp is 2 nA/us, a leakage that a warming strip far outruns; the loop must follow it with no HIT.
XB in mid 0 vdda iref d0 d1 d2 d3 d4 d5 lcomp knit_bench code={trim_tt}
IS 0 mid pwl(0 0 0.3u 0 0.31u {istep})
IR 0 mid pwl(0 0 0.3u 0 15.3u {iramp})

* FRONT END
XFE in in iref d0 d1 d2 d3 d4 d5 lcomp out hit vdda 0 knit_frontend
XL hit vdda 0 knit_hitload

.control
set wr_singlescale
set wr_vecnames
save hit out xfe.vtop vdda
shell rm -f manifest.txt
op
let vsup = v(vdda)
echo "vdd $&vsup" > manifest.txt
foreach i 30 60
  alterparam istep = {$i}n
  reset
  tran 1n 14u 0 1n
  wrdata step_{$i}.dat v(hit) v(out) v(xfe.vtop)
  echo "shot step $i 300e-9 step_{$i}.dat" >> manifest.txt
end
alterparam istep = 0
alterparam iramp = 30n
reset
tran 1n 16u 0 1n
wrdata ramp.dat v(hit) v(out) v(xfe.vtop)
echo "shot ramp 2 300e-9 ramp.dat" >> manifest.txt
.endc
.end
