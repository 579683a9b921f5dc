KNIT core bench: open-loop gain of the drawn core at rest, biased by the channel's own blocks
.include $ROOT/benches/bench.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_disc.spice
.include $ROOT/cells/knit_trimdac.spice
.include $ROOT/cells/knit_bias.spice
.include $ROOT/cells/knit_frontend.spice

* SUPPLY, IREF, TRIM CODE AND LCOMP, NO STRIP
* LCOMP is low: the leakage loop's integrator would hold OUT at the gain's 10 Hz.
XSA vdda 0 knit_supply v={vdd}
XI iref 0 knit_iref
XC d0 d1 d2 d3 d4 d5 vdda 0 knit_code code={trim_tt}
XM lcomp vdda 0 knit_mode lcomp=0

* FRONT END, AC DRIVE IN THE IN-INA JOINT
XFE in ina iref d0 d1 d2 d3 d4 d5 lcomp out hit vdda 0 knit_frontend
XL hit vdda 0 knit_hitload
VT ina in dc 0 ac 1   ; AC only, so the rest point is the channel's own

.control
op
let rest = (v(out) - v(xfe.vtop)) * 1e3
echo "out_rest_v = $&v(out)"
echo "rest_offset_mv = $&rest"
ac dec 10 5 20
meas ac out_ac_db find vdb(out) at=10
meas ac ina_ac_db find vdb(ina) at=10
let gain = out_ac_db - ina_ac_db
echo "gain_db = $&gain"
.endc
.end
