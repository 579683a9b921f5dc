KNIT enc bench: equivalent noise charge on the 10 pF strip
.include $ROOT/benches/bench.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice

.param qin=10

* BENCH, THE STRIP ON A BACKPLANE SOURCE
* .noise needs an input source: the backplane's 0 V bias serves, and its transfer is not used.
VBPL bpl 0 dc 0 ac 1
XB in mid bpl vdda iref d0 d1 d2 d3 d4 d5 knit_bench code={trim_tt}
XQ mid bpl knit_charge q={qin*1e-15} t0=100n

* FRONT END
XFE in in iref d0 d1 d2 d3 d4 d5 out hit vdda 0 knit_frontend
XL hit vdda 0 knit_hitload

.control
set wr_singlescale
set wr_vecnames
shell rm -f manifest.txt noise2.txt jnoise2.txt onoise.dat
noise v(out) VBPL dec 20 1k 1G 1
setplot noise1
wrdata onoise.dat onoise_spectrum
setplot noise2
print all > noise2.txt
setplot
noise v(out, xfe.vthr) VBPL dec 20 1k 1G 1
setplot noise4
print onoise_total > jnoise2.txt
setplot
save hit out vdda xfe.xdisc.da xfe.xdisc.db
tran 0.5n 1.5u 0 1n
let vsup = v(vdda)[0]
echo "vdd $&vsup" > manifest.txt
echo "noise noise2.txt" >> manifest.txt
echo "jnoise jnoise2.txt" >> manifest.txt
wrdata shot_10.dat v(hit) v(out) v(xfe.xdisc.da) v(xfe.xdisc.db)
echo "shot enc 10 100e-9 shot_10.dat" >> manifest.txt
alterparam qin = 40
reset
tran 0.5n 1.5u 0 1n
wrdata shot_40.dat v(hit) v(out) v(xfe.xdisc.da) v(xfe.xdisc.db)
echo "shot enc 40 100e-9 shot_40.dat" >> manifest.txt
.endc
.end
