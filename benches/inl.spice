KNIT inl bench: ToT linearity on the analog pulse width (HIT), 6 to 50 fC and 10 to 40 fC
* knit_frontend (knit_core, knit_disc, knit_trimdac, knit_bias as transistors) on the 10 pF strip
* with its neighbours; the charge into the strip's middle, 60 ns, 1 ns edges; HIT loaded by a
* kit buffer; trim code TRIM_TT. Eight charges 6 + k*44/7 fC (set main, row inl) and 10..40 fC in
* 5 fC steps (set stretch, row inl_10_40). Each charge is its own transient; the deck writes
* v(hit) and v(out) and a manifest, and `python3 -m knit.post inl` prints inl_pct and
* inl_10_40_pct with the leading-edge delay and CSA peak of every charge (DR-4).
.include $ROOT/benches/strip.spice
.include $ROOT/benches/parts.spice
.include $ROOT/benches/stdcells.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice
.include $ROOT/benches/trim_tt.spice
.param qin=6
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
