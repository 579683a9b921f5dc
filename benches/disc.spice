KNIT disc bench: discriminator edges, hysteresis, delays and supply current (DR-7)
* knit_disc with its real threshold: knit_trimdac (R_TH, C_TH) at TRIM_TT, VREST, IDISC and IDAC
* from knit_bias fed by the bench's IREF. HIT is loaded by the counter's input (knit_hitload:
* a kit sg13g2_buf_1) and ~20 fF of wire. OUT comes from a bench generator through 10 kOhm; the
* generator follows VREST (the CSA's rest level) and moves as:
*   0.3-0.55 us   down at 0.1 mV/ns, from VREST to VREST - 25 mV (through VTHR, ~11 mV under it)
*   0.55-0.65 us  held
*   0.65-0.9 us   up at 0.1 mV/ns back to VREST (through VTHR + hysteresis)
*   then steps (1 ns edges) from VREST to VTHR - OD, held 150 ns, and back to VREST, for
*   OD = 2, 5, 20 and 100 mV at 1.2, 1.5, 1.8 and 2.1 us (VTHR taken from the operating point).
* Prints
*   edges           HIT transitions during the slow ramps (0 to 1.1 us); the own row wants 2
*   hys_mv          OUT at HIT's fall minus OUT at HIT's rise, on the 0.1 mV/ns ramps
*   trip_mv         OUT at HIT's rise minus VTHR on the down ramp (the threshold's own offset,
*                   the ramp's delay included)
*   vth_mv          VREST - VTHR at rest (code TRIM_TT)
*   dly_ramp_lead_ns, dly_ramp_trail_ns   OUT crossing VTHR to HIT crossing VDD/2, both ramps
*   dly_odN_ns      step of overdrive N mV: OUT crossing VTHR to HIT's rise
*   dly_odN_trail_ns  the step back: OUT crossing VTHR upwards to HIT's fall
*   disc_supply_ua  the disc's own supply current at rest; disc_total_ua adds IDISC
.include $ROOT/benches/parts.spice
.include $ROOT/benches/stdcells.spice
.include $ROOT/benches/trim_tt.spice
.param vthx=0.011
XSA vdda 0 knit_supply v={vdd}
XI iref 0 knit_iref
XB iref vbp vbpc vbn vbnc vrest idis idisc idac vdda 0 knit_bias
* the core's bias inputs, as small loads (their RC filters are in knit_csa); IDIS into ~1 MOhm
CBP vbp 0 1p
CBPC vbpc 0 1p
CBN vbn 0 1p
CBNC vbnc 0 1p
RIDIS idis 0 1Meg
XC d0 d1 d2 d3 d4 d5 vdda 0 knit_code code={trim_tt}
XT d0 d1 d2 d3 d4 d5 vrest vthr idac vdda 0 knit_trimdac
* the disc on its own supply branch (VMD) and IDISC through VMI, for its currents
VMD vdda vdisc dc 0
VMI idisc idisc_d dc 0
XD out vthr hit idisc_d vdisc 0 knit_disc
XWH hit 0 cparasitic c=20f
XL hit vdda 0 knit_hitload
XWO out 0 cparasitic c=15f
XWT vthr 0 cparasitic c=10f
* OUT generator (bench part): slow ramps, then overdrive steps with 1 ns edges, through 10 kOhm
BG gen 0 v = v(vrest) - (
+ (time > 300n && time <= 550n) ? 0.025*(time-300n)/250n :
+ (time > 550n && time <= 650n) ? 0.025 :
+ (time > 650n && time <= 900n) ? 0.025*(900n-time)/250n :
+ (time > 1200n && time <= 1201n) ? (vthx+0.002)*(time-1200n)/1n :
+ (time > 1201n && time <= 1351n) ? vthx+0.002 :
+ (time > 1351n && time <= 1352n) ? (vthx+0.002)*(1352n-time)/1n :
+ (time > 1500n && time <= 1501n) ? (vthx+0.005)*(time-1500n)/1n :
+ (time > 1501n && time <= 1651n) ? vthx+0.005 :
+ (time > 1651n && time <= 1652n) ? (vthx+0.005)*(1652n-time)/1n :
+ (time > 1800n && time <= 1801n) ? (vthx+0.020)*(time-1800n)/1n :
+ (time > 1801n && time <= 1951n) ? vthx+0.020 :
+ (time > 1951n && time <= 1952n) ? (vthx+0.020)*(1952n-time)/1n :
+ (time > 2100n && time <= 2101n) ? (vthx+0.100)*(time-2100n)/1n :
+ (time > 2101n && time <= 2251n) ? vthx+0.100 :
+ (time > 2251n && time <= 2252n) ? (vthx+0.100)*(2252n-time)/1n : 0)
RG gen out 10k
.control
save out hit vthr vrest vdda i(vmd) i(vmi)
op
let vth0 = v(vrest) - v(vthr)
let vthmv = vth0*1e3
set vthmv_s = $&vthmv
alterparam vthx = $&vth0
reset
tran 0.1n 2450n 0 0.1n
let vmid = v(vdda)[0]/2
* --- edges on the slow ramps, 0 to 1.1 us
let hb = v(hit) gt vmid
let win = time lt 1100n
let nl = length(hb) - 1
let nm = nl - 1
set nls = $&nl
set nms = $&nm
let dh = abs(hb[1,$nls] - hb[0,$nms]) * win[1,$nls]
let edges = mean(dh) * length(dh)
echo "edges = $&edges"
* --- hysteresis and ramp delays
meas tran tr1 when v(hit)=vmid rise=1
meas tran tf1 when v(hit)=vmid fall=1
meas tran vo_r find v(out) at=tr1
meas tran vo_f find v(out) at=tf1
meas tran vt_r find v(vthr) at=tr1
meas tran xr1 when v(out)=v(vthr) fall=1
meas tran xf1 when v(out)=v(vthr) rise=1
let hys = (vo_f - vo_r)*1e3
let trip = (vo_r - vt_r)*1e3
let dlr = (tr1 - xr1)*1e9
let dlf = (tf1 - xf1)*1e9
echo "hys_mv = $&hys"
echo "trip_mv = $&trip"
echo "vth_mv = $vthmv_s"
echo "dly_ramp_lead_ns = $&dlr"
echo "dly_ramp_trail_ns = $&dlf"
* --- overdrive steps: edges 2..5 of HIT and crossings 2..5 of OUT through VTHR
meas tran xr2 when v(out)=v(vthr) fall=2
meas tran tr2 when v(hit)=vmid rise=2
meas tran xf2 when v(out)=v(vthr) rise=2
meas tran tf2 when v(hit)=vmid fall=2
meas tran xr3 when v(out)=v(vthr) fall=3
meas tran tr3 when v(hit)=vmid rise=3
meas tran xf3 when v(out)=v(vthr) rise=3
meas tran tf3 when v(hit)=vmid fall=3
meas tran xr4 when v(out)=v(vthr) fall=4
meas tran tr4 when v(hit)=vmid rise=4
meas tran xf4 when v(out)=v(vthr) rise=4
meas tran tf4 when v(hit)=vmid fall=4
meas tran xr5 when v(out)=v(vthr) fall=5
meas tran tr5 when v(hit)=vmid rise=5
meas tran xf5 when v(out)=v(vthr) rise=5
meas tran tf5 when v(hit)=vmid fall=5
let d2 = (tr2 - xr2)*1e9
let d5 = (tr3 - xr3)*1e9
let d20 = (tr4 - xr4)*1e9
let d100 = (tr5 - xr5)*1e9
let e2 = (tf2 - xf2)*1e9
let e5 = (tf3 - xf3)*1e9
let e20 = (tf4 - xf4)*1e9
let e100 = (tf5 - xf5)*1e9
echo "dly_od2_ns = $&d2"
echo "dly_od5_ns = $&d5"
echo "dly_od20_ns = $&d20"
echo "dly_od100_ns = $&d100"
echo "dly_od2_trail_ns = $&e2"
echo "dly_od5_trail_ns = $&e5"
echo "dly_od20_trail_ns = $&e20"
echo "dly_od100_trail_ns = $&e100"
* --- supply current at rest (100-300 ns)
meas tran idd avg i(vmd) from=100n to=300n
meas tran iref_d avg i(vmi) from=100n to=300n
let isup = idd*1e6
let itot = isup + iref_d*1e6
echo "disc_supply_ua = $&isup"
echo "disc_total_ua = $&itot"
.endc
.end
