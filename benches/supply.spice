KNIT supply bench: VDDA steps with no charge, and the transfer from VDDA to OUT - VTHR
.include $ROOT/benches/bench.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice

* VDDA STEPS BEHIND THE BENCH'S 0.5 OHM AND 100 PF
* +20 mV at 1 us, back at 4 us, -20 mV at 7 us, back at 10 us, 10 ns edges
VS s 0 dc {vdd} ac 1 pwl(0 {vdd} 1u {vdd} 1.01u {vdd+0.02} 4u {vdd+0.02} 4.01u {vdd}
+ 7u {vdd} 7.01u {vdd-0.02} 10u {vdd-0.02} 10.01u {vdd})
RS s vdda 0.5
CS vdda 0 100p

* STRIP, IREF AND TRIM CODE
XS in mid 0 knit_strip
XI iref 0 knit_iref
XC d0 d1 d2 d3 d4 d5 vdda 0 knit_code code={trim_tt}

* FRONT END
XFE in in iref d0 d1 d2 d3 d4 d5 lcomp out hit vdda 0 knit_frontend
XL hit vdda 0 knit_hitload

.control
save out hit xfe.vthr xfe.vtop vdda
ac dec 20 1k 100Meg
let tr = mag(v(out) - v(xfe.vthr)) / mag(v(vdda))
let trmax = vecmax(tr)
echo "psr_max = $&trmax"
tran 1n 13u 0 5n
let vmid = v(vdda)[0]/2
let hb = v(hit) gt vmid
let nl = length(hb) - 1
let nm = nl - 1
set nls = $&nl
set nms = $&nm
let up = (hb[1,$nls] - hb[0,$nms]) gt 0.5
let hits = mean(up) * length(up)
let dd = v(out) - v(xfe.vthr)
meas tran dmin min dd from=0.5u to=13u
let dmv = dmin*1e3
echo "false_hits = $&hits"
echo "margin_min_mv = $&dmv"
.endc
.end
