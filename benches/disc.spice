KNIT disc bench: HIT edges and hysteresis on slow ramps of OUT, through the real core, bias and DAC
.include $ROOT/benches/bench.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice

* BENCH AND FRONT END
XB in mid 0 vdda iref d0 d1 d2 d3 d4 d5 knit_bench code={trim_tt}
XFE in in iref d0 d1 d2 d3 d4 d5 out hit vdda 0 knit_frontend
XL hit vdda 0 knit_hitload

* SLOW BENCH CURRENT INTO THE STRIP
* Up to 40 nA and back, first in 400 ns each way (OUT near 0.1 mV/ns through VTHR), then in
* 2 us each way for the hysteresis with little delay in it.
IR 0 mid pwl(0 0 0.3u 0 0.7u 40n 1.0u 40n 1.4u 0 2.0u 0 4.0u 40n 4.3u 40n 6.3u 0)
RR mid 0 10G

.control
save out hit vdda xfe.vthr xfe.xdisc.da xfe.xdisc.db
tran 1n 7u 0 2n
let vmid = v(vdda)[0]/2
let hb = v(hit) gt vmid
let win = time lt 2u
let nl = length(hb) - 1
let nm = nl - 1
set nls = $&nl
set nms = $&nm
let dh = abs(hb[1,$nls] - hb[0,$nms]) * win[1,$nls]
let edges = mean(dh) * length(dh)
echo "edges = $&edges"

* HIT EDGES ON THE FAST RAMPS
let dd = v(out) - v(xfe.vthr)
meas tran tr1 when v(hit)=vmid rise=1
meas tran tf1 when v(hit)=vmid fall=1
meas tran xr1 when dd=0 fall=1
meas tran xf1 when dd=0 rise=1
meas tran or1 find dd at=tr1
meas tran of1 find dd at=tf1
let hys = (of1 - or1)*1e3
let dlr = (tr1 - xr1)*1e9
let dlf = (tf1 - xf1)*1e9
let dout = deriv(v(out))
meas tran sr1 find dout at=xr1
let slope = abs(sr1)*1e-6
echo "hys_ramp_mv = $&hys"
echo "dly_lead_ns = $&dlr"
echo "dly_trail_ns = $&dlf"
echo "ramp_mv_per_ns = $&slope"

* HYSTERESIS FROM STAGE 1'S BALANCE ON THE SLOW RAMPS
* Read where stage 1 balances, so the later stages' delay is left out.
let bal = v(xfe.xdisc.da) - v(xfe.xdisc.db)
meas tran tb1 when bal=0 cross=3
meas tran tb2 when bal=0 cross=4
meas tran ob1 find dd at=tb1
meas tran ob2 find dd at=tb2
let hst = abs(ob2 - ob1)*1e3
echo "hys_static_mv = $&hst"
.endc
.end
