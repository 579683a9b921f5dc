KNIT loop bench: CSA loop gain at rest (Tian's method), open-loop gain, saturation margins
.include $ROOT/benches/bench.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice

* LCOMP LOW
* The leakage loop, an integrator around OUT, would sit inside this probe's loop and bend its gain to
* -180 deg at low frequency; it is judged on its own by the leakloop bench, with this loop inside it.
.param lcomp=0

* BENCH AND CHARGE
XB in mid 0 vdda iref d0 d1 d2 d3 d4 d5 lcomp knit_bench code={trim_tt}
XQ mid 0 knit_charge q=50f t0=200n

* FRONT END, LOOP BROKEN IN THE IN-INA JOINT
* The joint is the only place where both Cf and M1 are inside the loop. VT is the voltage probe
* (+ on INA) and IT the current probe.
XFE in ina iref d0 d1 d2 d3 d4 d5 lcomp out hit vdda 0 knit_frontend
XL hit vdda 0 knit_hitload
VT ina in dc 0 ac 0
IT 0 ina dc 0 ac 0

* SATURATION MARGINS FROM REPLICAS
* Extraction renumbers the drawn core's devices but keeps its nets, so each device's margin is
* read from a lone finger of its size whose terminals the control block sets to the core's node
* voltages (the drawn core's nets, named x1_NET as its extraction names them); these bench
* sources drive the replicas alone.
VFS fs 0 dc 0
VFG fg 0 dc 0
VFD fd 0 dc 0
XRF fd fg fs fs sg13_lv_pmos w=5u l=1u
VPS ps 0 dc 0
VPG pg 0 dc 0
VPD pd 0 dc 0
XRPC pd pg ps fs sg13_lv_pmos w=8u l=1u
VNS ns 0 dc 0
VNG ng 0 dc 0
XRNC pd ng ns 0 sg13_lv_nmos w=5u l=1u
VLG lg 0 dc 0
XRNL ns lg 0 0 sg13_lv_nmos w=1.25u l=1u

.control
* MARGINS AT REST
op
let vrest = v(out)
let vin = v(in)
let vref = v(xfe.vrest)
echo "out_rest_v = $&vrest"
echo "in_rest_v = $&vin"
echo "vrest_v = $&vref"
let n_fs = v(vdda)
let n_fg = v(xfe.xcore.x1_vbpf)
let n_fd = v(xfe.xcore.x1_fold)
let n_pg = v(xfe.vbpc)
let n_pd = v(out)
let n_ng = v(xfe.vbnc)
let n_ns = v(xfe.xcore.x1_nx)
let n_lg = v(xfe.xcore.x1_vbnf)
alter VFS dc = $&n_fs
alter VFG dc = $&n_fg
alter VFD dc = $&n_fd
alter VPS dc = $&n_fd
alter VPG dc = $&n_pg
alter VPD dc = $&n_pd
alter VNG dc = $&n_ng
alter VNS dc = $&n_ns
alter VLG dc = $&n_lg
op
let mfold = (abs(@n.xrf.nsg13_lv_pmos[vds]) - abs(@n.xrf.nsg13_lv_pmos[vdss]))*1e3
let mpcas = (abs(@n.xrpc.nsg13_lv_pmos[vds]) - abs(@n.xrpc.nsg13_lv_pmos[vdss]))*1e3
let mncas = (abs(@n.xrnc.nsg13_lv_nmos[vds]) - abs(@n.xrnc.nsg13_lv_nmos[vdss]))*1e3
let mload = (abs(@n.xrnl.nsg13_lv_nmos[vds]) - abs(@n.xrnl.nsg13_lv_nmos[vdss]))*1e3
shell rm -f manifest.txt
echo "margin fold_rest $&mfold" > manifest.txt
echo "margin pcas_rest $&mpcas" >> manifest.txt
echo "margin ncas_rest $&mncas" >> manifest.txt
echo "margin load_rest $&mload" >> manifest.txt
* LOOP GAIN, TWO AC RUNS
set wr_singlescale
set wr_vecnames
alter VT acmag=1
alter IT acmag=0
ac dec 40 10 1G
let re_x = real(v(in))
let im_x = imag(v(in))
let re_y = real(v(ina))
let im_y = imag(v(ina))
let re_out = real(v(out))
let im_out = imag(v(out))
wrdata loop_ac1.dat re_x im_x re_y im_y re_out im_out
alter VT acmag=0
alter IT acmag=1
ac dec 40 10 1G
let il = 1 - i(vt)
let re_il = real(il)
let im_il = imag(il)
wrdata loop_ac2.dat re_il im_il
echo "ac loop_ac1.dat loop_ac2.dat" >> manifest.txt
* MARGINS AT THE LOWEST OUT OF THE CHARGE
save out vdda xfe.xcore.x1_vbpf xfe.xcore.x1_fold xfe.vbpc xfe.vbnc xfe.xcore.x1_nx xfe.xcore.x1_vbnf
tran 0.5n 1.6u 0 2n
meas tran outlow min v(out) from=200n to=1.6u
meas tran tlow min_at v(out) from=200n to=1.6u
meas tran n_fs find v(vdda) at=tlow
meas tran n_fg find v(xfe.xcore.x1_vbpf) at=tlow
meas tran n_fd find v(xfe.xcore.x1_fold) at=tlow
meas tran n_pg find v(xfe.vbpc) at=tlow
meas tran n_ng find v(xfe.vbnc) at=tlow
meas tran n_ns find v(xfe.xcore.x1_nx) at=tlow
meas tran n_lg find v(xfe.xcore.x1_vbnf) at=tlow
echo "out_low_v = $&outlow"
alter VFS dc = $&n_fs
alter VFG dc = $&n_fg
alter VFD dc = $&n_fd
alter VPS dc = $&n_fd
alter VPG dc = $&n_pg
alter VPD dc = $&outlow
alter VNG dc = $&n_ng
alter VNS dc = $&n_ns
alter VLG dc = $&n_lg
op
let mfl = (abs(@n.xrf.nsg13_lv_pmos[vds]) - abs(@n.xrf.nsg13_lv_pmos[vdss]))*1e3
let mpl = (abs(@n.xrpc.nsg13_lv_pmos[vds]) - abs(@n.xrpc.nsg13_lv_pmos[vdss]))*1e3
let mnl = (abs(@n.xrnc.nsg13_lv_nmos[vds]) - abs(@n.xrnc.nsg13_lv_nmos[vdss]))*1e3
let mll = (abs(@n.xrnl.nsg13_lv_nmos[vds]) - abs(@n.xrnl.nsg13_lv_nmos[vdss]))*1e3
echo "margin fold_low $&mfl" >> manifest.txt
echo "margin pcas_low $&mpl" >> manifest.txt
echo "margin ncas_low $&mnl" >> manifest.txt
echo "margin load_low $&mll" >> manifest.txt
.endc
.end
