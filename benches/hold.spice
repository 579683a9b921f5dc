KNIT hold bench: charges near the threshold, and a charge piled up behind a large one
.include $ROOT/benches/bench.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice

.param qin=2 qpile=0

* BENCH, CHARGE AND A SECOND CHARGE 1.5 US LATER
XB in mid 0 vdda iref d0 d1 d2 d3 d4 d5 lcomp knit_bench code={trim_tt}
XQ mid 0 knit_charge q={qin*1e-15} t0=100n
XP mid 0 knit_charge q={qpile*1e-15} t0=1.6u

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

* NEAR THE THRESHOLD
* Steps of at most 0.5 ns: with 1 ns ngspice stopped on 'timestep too small' at the hold's edges.
foreach q 2 2.25 2.5 2.75 3 3.25 3.5 3.75 4
  alterparam qin = $q
  reset
  tran 0.5n 0.7u 0 0.5n
  wrdata near_{$q}.dat v(hit) v(out)
  echo "shot near $q 100e-9 near_{$q}.dat" >> manifest.txt
end

* 10 FC ALONE, THEN 1.5 US AFTER 50 AND AFTER 56 FC
* A slow channel's 50 fC pulse is as long as 56 fC here (the ToT gain's spread over mismatch).
alterparam qin = 10
reset
tran 0.5n 0.7u 0 0.5n
wrdata alone_10.dat v(hit) v(out)
echo "shot alone 10 100e-9 alone_10.dat" >> manifest.txt
alterparam qin = 50
alterparam qpile = 10
reset
tran 0.5n 2.2u 0 0.5n
wrdata pile.dat v(hit) v(out)
echo "shot first 50 100e-9 pile.dat 1.6e-6" >> manifest.txt
echo "shot pile 10 1.6e-6 pile.dat 2.2e-6" >> manifest.txt
alterparam qin = 56
reset
tran 0.5n 2.2u 0 0.5n
wrdata pile_56.dat v(hit) v(out)
echo "shot first 56 100e-9 pile_56.dat 1.6e-6" >> manifest.txt
echo "shot pile 10 1.6e-6 pile_56.dat 2.2e-6" >> manifest.txt
.endc
.end
