KNIT power bench: mean supply power of the whole channel over idle and one hit, counter at 100 MHz
.include $ROOT/benches/bench.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice
.include $ROOT/cells/knit_channel.spice
.include $ROOT/build/counter/knit_counter.spice

* SUPPLIES
VA va 0 {vdd}
RA va vdda 0.5
CA vdda 0 100p
VD vd 0 {vddd}
RD vd vddd 0.5
CD vddd 0 100p

* STIMULUS
* A 7 fC hit (ToT ~0.3 us) fills about two thirds of the 0.05-0.5 us window and ends some 50 ns
* before the window closes. The run time goes with the number of clock cycles, so the window is short.
XS in mid 0 knit_strip
XQ mid 0 knit_charge q=7f t0=0.1u
XI iref 0 knit_iref
XC d0 d1 d2 d3 d4 d5 vdda 0 knit_code code={trim_tt}
XM lcomp vdda 0 knit_mode lcomp={lcomp}
XK clk 0 knit_clock v={vddd}
XR rst_n 0 knit_reset v={vddd}

* CHANNEL, THE COUNTER AS SYNTHESISED KIT CELLS
XCH in iref d0 d1 d2 d3 d4 d5 lcomp clk rst_n hit tot0 tot1 tot2 tot3 tot4 tot5 tot6 tot7 valid
+ vdda 0 vddd 0 knit_channel

* OUTPUT WIRES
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
* The clock's breakpoints and the error control set the steps at its edges. The 1 ns limit is
* kept between them because a coarser one reads the idle counter high.
* ngspice stopped on 'timestep too small' at the hold's release (tt) without a step cap
tran 1n 0.5u 0 2n

* MEAN CURRENTS
meas tran ia avg i(VA) from=0.05u to=0.5u
meas tran id avg i(VD) from=0.05u to=0.5u
meas tran ia_idle avg i(VA) from=0.05u to=0.1u
meas tran id_idle avg i(VD) from=0.05u to=0.1u

* HIT INSIDE THE WINDOW
* Either edge missing from the window fails its measure, and the run with it.
let vmid = v(va)/2
meas tran hit_on when v(hit)=vmid rise=1 from=0.1u to=0.5u
meas tran hit_off when v(hit)=vmid fall=1 from=0.1u to=0.5u
meas tran id_hit avg i(VD) from=hit_on to=hit_off

* FIGURES
let pa = -ia * v(va)[0]
let pd = -id * v(vd)[0]
let total = (pa + pd) * 1e3
let pa_mw = pa * 1e3
let pd_mw = pd * 1e3
let ia_ua = -ia_idle * 1e6
let id_ua = -id_idle * 1e6
let idh_ua = -id_hit * 1e6
let on_us = hit_on * 1e6
let off_us = hit_off * 1e6
echo "total_mw = $&total"
echo "analog_mw = $&pa_mw"
echo "digital_mw = $&pd_mw"
echo "analog_idle_ua = $&ia_ua"
echo "digital_idle_ua = $&id_ua"
echo "digital_hit_ua = $&idh_ua"
echo "hit_on_us = $&on_us"
echo "hit_off_us = $&off_us"
.endc
.end
