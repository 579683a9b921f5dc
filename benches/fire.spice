KNIT fire bench: every charge from 4 to 50 fC fires once, ToT monotonic, no saturation at the top
* knit_frontend on the 10 pF strip with its neighbours, HIT loaded by a kit buffer, trim code
* TRIM_TT. Charges 4 5 6 8 10 13 15 16 20 25 32 40 50 fC (15 fC for top_slope_ratio), each its own
* transient long enough for a second pulse to show. `python3 -m knit.post fire` prints missed
* (charges without exactly one HIT pulse), nonmonotonic (steps where ToT does not rise) and
* top_slope_ratio (CSA peak rise per fC, 40-50 fC over 15-25 fC).
.include $ROOT/benches/strip.spice
.include $ROOT/benches/parts.spice
.include $ROOT/benches/stdcells.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice
.include $ROOT/benches/trim_tt.spice
.param qin=4
XSA vdda 0 knit_supply v={vdd}
XS in mid 0 knit_strip
XQ mid 0 knit_charge q={qin*1e-15} t0=100n
XI iref 0 knit_iref
XC d0 d1 d2 d3 d4 d5 vdda 0 knit_code code={trim_tt}
XFE in in iref d0 d1 d2 d3 d4 d5 out hit vdda 0 knit_frontend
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
