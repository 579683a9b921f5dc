KNIT baseline bench: CSA recovery 2 us after a 50 fC charge
* knit_frontend (knit_core, knit_disc as OUT's load, knit_trimdac at TRIM_TT, knit_bias fed by the
* bench's IREF) on the 10 pF strip with its neighbours, the loop closed (INA joined to IN).
* 50 fC enters the strip's middle at t0 = 200 ns (60 ns, 1 ns edges). The deck writes v(out) and
* v(hit); `python3 -m knit.post baseline` takes OUT's rest as its value at t0 and prints
*   residual_pct = |OUT(t0 + 2 us) - OUT_rest| / |peak excursion| x 100
*   peak_mv      = the peak excursion (OUT_rest - lowest OUT), in mV
* with the shot's HIT width and leading-edge delay in its log.
.include $ROOT/benches/strip.spice
.include $ROOT/benches/parts.spice
.include $ROOT/benches/stdcells.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice
.include $ROOT/benches/trim_tt.spice
.param t0=200n
XSA vdda 0 knit_supply v={vdd}
XS in mid 0 knit_strip
XQ mid 0 knit_charge q=50f t0={t0}
XI iref 0 knit_iref
XC d0 d1 d2 d3 d4 d5 vdda 0 knit_code code={trim_tt}
XFE in in iref d0 d1 d2 d3 d4 d5 out hit vdda 0 knit_frontend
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
