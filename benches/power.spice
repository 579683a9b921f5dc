KNIT power bench: power of the whole channel at typical, counter at 100 MHz included
* knit_channel with the counter as the kit-cell netlist that `make counter` synthesises from
* rtl/knit_counter.sv (build/counter/knit_counter.spice), at transistor level. Idle until 0.6 us,
* then a 50 fC charge (ToT ~1.1 us at tt); the mean supply currents over 0.2-1.9 us (idle and a
* hit, from the transient, not from .op) times the supplies give total_mw. The counter at
* transistor level makes this the longest bench (15-20 min at tt on one core).
.include $ROOT/benches/strip.spice
.include $ROOT/benches/parts.spice
.include $ROOT/benches/stdcells.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice
.include $ROOT/cells/knit_channel.spice
.include $ROOT/build/counter/knit_counter.spice
.include $ROOT/benches/trim_tt.spice
VA va 0 {vdd}
RA va vdda 0.5
VD vd 0 {vddd}
RD vd vddd 0.5
XS in mid 0 knit_strip
XQ mid 0 knit_charge q=50f t0=0.6u
XI iref 0 knit_iref
XC d0 d1 d2 d3 d4 d5 vdda 0 knit_code code={trim_tt}
XK clk 0 knit_clock v={vddd}
XR rst_n 0 knit_reset v={vddd}
XCH in iref d0 d1 d2 d3 d4 d5 clk rst_n hit tot0 tot1 tot2 tot3 tot4 tot5 tot6 tot7 valid
+ vdda 0 vddd 0 knit_channel
* the counter's outputs drive 5 fF of wire each, as on the chip
CT0 tot0 0 5f
CT1 tot1 0 5f
CT2 tot2 0 5f
CT3 tot3 0 5f
CT4 tot4 0 5f
CT5 tot5 0 5f
CT6 tot6 0 5f
CT7 tot7 0 5f
CV valid 0 5f
.control
save i(VA) i(VD) hit va vd
tran 0.1n 1.9u
meas tran ia avg i(VA) from=0.2u to=1.9u
meas tran id avg i(VD) from=0.2u to=1.9u
meas tran ia_idle avg i(VA) from=0.2u to=0.6u
meas tran id_idle avg i(VD) from=0.2u to=0.6u
let pa = -ia * v(va)[0]
let pd = -id * v(vd)[0]
let total = (pa + pd) * 1e3
let pa_mw = pa * 1e3
let pd_mw = pd * 1e3
let ia_ua = -ia_idle * 1e6
let id_ua = -id_idle * 1e6
echo "total_mw = $&total"
echo "analog_mw = $&pa_mw"
echo "digital_mw = $&pd_mw"
echo "analog_idle_ua = $&ia_ua"
echo "digital_idle_ua = $&id_ua"
.endc
.end
