KNIT powerup bench: start-up from supplies at 0
* The supply ramps from 0 to {vdd} in 1 us through the bench's 0.5 Ohm, with IREF (10 uA) ramping
* with it; knit_frontend on the strip, no charge. settle_us counts from the supply at 90% (0.9 us)
* to OUT within 1 mV of its rest (its value at the end of the 40 us record) and HIT low for good.
* `python3 -m knit.post powerup` prints settle_us; a record that ends unsettled fails.
.include $ROOT/benches/strip.spice
.include $ROOT/benches/parts.spice
.include $ROOT/benches/stdcells.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice
.include $ROOT/benches/trim_tt.spice
XSA vdda 0 knit_supply v={vdd} tr=1u
XS in mid 0 knit_strip
XI iref 0 knit_iref tr=1u
XC d0 d1 d2 d3 d4 d5 vdda 0 knit_code code={trim_tt}
XFE in in iref d0 d1 d2 d3 d4 d5 out hit vdda 0 knit_frontend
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
