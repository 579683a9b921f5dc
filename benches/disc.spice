KNIT disc bench: HIT edges and hysteresis for a slow, large charge, through the real core, bias and DAC
.include $ROOT/benches/bench.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice

* BENCH AND FRONT END
XB in mid 0 vdda iref d0 d1 d2 d3 d4 d5 lcomp knit_bench code={trim_tt}
XFE in in iref d0 d1 d2 d3 d4 d5 lcomp out hit vdda 0 knit_frontend
XL hit vdda 0 knit_hitload

* SLOW, LARGE CHARGE INTO THE STRIP
* 70 nA for 1.2 us (84 fC) with 50 ns edges. Held off, M1 takes none of it, so OUT crosses VTHR
* once each way: down as the charge comes in, and up on the discharge ramp after it ends. A
* current between the hold current and ID would give a second, held pulse by design (steady bench).
IR 0 mid pwl(0 0 0.3u 0 0.35u 70n 1.5u 70n 1.55u 0)
RR mid 0 10G

.control
save out hit vdda xfe.vthr xfe.xdisc.da xfe.xdisc.db
tran 0.5n 3.5u 0 1n
let vmid = v(vdda)[0]/2
let hb = v(hit) gt vmid
let nl = length(hb) - 1
let nm = nl - 1
set nls = $&nl
set nms = $&nm
let dh = abs(hb[1,$nls] - hb[0,$nms])
let edges = mean(dh) * length(dh)
echo "edges = $&edges"

* HIT EDGES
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
meas tran sf1 find dout at=xf1
let slope = abs(sr1)*1e-6
let slopet = abs(sf1)*1e-6
echo "hys_ramp_mv = $&hys"
echo "dly_lead_ns = $&dlr"
echo "dly_trail_ns = $&dlf"
echo "ramp_mv_per_ns = $&slope"
echo "ramp_trail_mv_per_ns = $&slopet"

* HYSTERESIS FROM STAGE 1'S BALANCE
* Read where stage 1 balances, so the later stages' delay is left out.
let bal = v(xfe.xdisc.da) - v(xfe.xdisc.db)
meas tran tb1 when bal=0 cross=1
meas tran tb2 when bal=0 cross=2
meas tran ob1 find dd at=tb1
meas tran ob2 find dd at=tb2
let hst = abs(ob2 - ob1)*1e3
echo "hys_static_mv = $&hst"
.endc
.end
