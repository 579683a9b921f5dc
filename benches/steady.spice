KNIT steady bench: steady input currents that M1 cannot carry, stepped and ramped into the strip
.include $ROOT/benches/bench.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice

.param istep=0 iramp=0

* BENCH, A STEP AT 0.3 US AND A RAMP FROM 0.3 US
* The ramp is 3.75 nA/us, slow against OUT's ~0.1 us settling, so HIT first holds near the DC current
* that holds it.
XB in mid 0 vdda iref d0 d1 d2 d3 d4 d5 lcomp knit_bench code={trim_tt}
IS 0 mid pwl(0 0 0.3u 0 0.31u {istep})
IR 0 mid pwl(0 0 0.3u 0 6.97u {iramp})

* FRONT END
XFE in in iref d0 d1 d2 d3 d4 d5 lcomp out hit vdda 0 knit_frontend
XL hit vdda 0 knit_hitload

* The 0.5 ns step cap keeps ngspice through the rest timer's slow edges (design note 64).
.control
set wr_singlescale
set wr_vecnames
save hit out vdda
shell rm -f manifest.txt
op
let vsup = v(vdda)
echo "vdd $&vsup" > manifest.txt
foreach i 15 30 60
  alterparam istep = {$i}n
  reset
  tran 0.5n 2.5u 0 0.5n
  wrdata step_{$i}.dat v(hit) v(out)
  echo "shot step $i 300e-9 step_{$i}.dat" >> manifest.txt
end
alterparam istep = 0
alterparam iramp = 25n
reset
tran 0.5n 6.97u 0 0.5n
wrdata ramp.dat v(hit) v(out)
echo "shot ramp 3.75 300e-9 ramp.dat" >> manifest.txt
.endc
.end
