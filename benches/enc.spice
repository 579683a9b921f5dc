KNIT enc bench: equivalent noise charge on the 10 pF strip
.include $ROOT/benches/bench.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice

.param qin=10 ileak=0

* STRIP LEAKAGE AND ITS SHOT NOISE
* ILEAK flows into the strip. A resistor at 27 C through 1 uF makes its 2 q ILEAK of noise at
* every corner: 4 k T / R = 2 q I for R = 2 k T / (q I).
.if (ileak > 0)
ILK 0 mid dc {ileak}
RLK mid lkn {2 * 1.380649e-23 * 300.15 / (1.602177e-19 * ileak)} temp=27
CLK lkn 0 1u
.endif

* BENCH, THE STRIP ON A BACKPLANE SOURCE
* .noise needs an input source: the backplane's 0 V bias serves, and its transfer is not used.
VBPL bpl 0 dc 0 ac 1
XB in mid bpl vdda iref d0 d1 d2 d3 d4 d5 lcomp knit_bench code={trim_tt}
XQ mid bpl knit_charge q={qin*1e-15} t0=100n

* FRONT END
XFE in in iref d0 d1 d2 d3 d4 d5 lcomp out hit vdda 0 knit_frontend
XL hit vdda 0 knit_hitload

* AC PROBES FOR THE DISCHARGE'S NOISE
* Unit currents into IN, into M2's gate node (x2_vgm, the drawn core's net) and into
* IDIS. They are zero at DC and in every analysis but their own ac run, so they load nothing.
IPIN 0 in dc 0 ac 0
IPGATE 0 xfe.xcore.x2_vgm dc 0 ac 0
IPIDIS 0 xfe.idis dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
set filetype=binary
shell rm -f manifest.txt noise2.txt jnoise2.txt onoise.dat onoise_devices.raw listing.txt gnoise.dat ac_in.dat ac_gate.dat ac_idis.dat
listing e > listing.txt

* OUTPUT NOISE, EVERY DEVICE'S SPECTRUM KEPT
noise v(out) VBPL dec 20 1k 1G 1
setplot noise1
wrdata onoise.dat onoise_spectrum
write onoise_devices.raw
setplot noise2
print all > noise2.txt
setplot
noise v(out, xfe.vthr) VBPL dec 20 1k 1G 1
setplot noise4
print onoise_total > jnoise2.txt
setplot

* THE DISCHARGE'S NOISE: M2'S GATE NODE AND THREE TRANSFERS
noise v(xfe.xcore.x2_vgm) VBPL dec 20 1k 1G 1
setplot noise5
wrdata gnoise.dat onoise_spectrum
setplot
alter IPIN acmag=1
ac dec 20 1k 1G
let re_out = real(v(out))
let im_out = imag(v(out))
let re_gate = real(v(xfe.xcore.x2_vgm))
let im_gate = imag(v(xfe.xcore.x2_vgm))
let re_idis = real(v(xfe.idis))
let im_idis = imag(v(xfe.idis))
wrdata ac_in.dat re_out im_out re_gate im_gate re_idis im_idis
alter IPIN acmag=0
alter IPGATE acmag=1
ac dec 20 1k 1G
let re_out = real(v(out))
let im_out = imag(v(out))
let re_gate = real(v(xfe.xcore.x2_vgm))
let im_gate = imag(v(xfe.xcore.x2_vgm))
let re_idis = real(v(xfe.idis))
let im_idis = imag(v(xfe.idis))
wrdata ac_gate.dat re_out im_out re_gate im_gate re_idis im_idis
alter IPGATE acmag=0
alter IPIDIS acmag=1
ac dec 20 1k 1G
let re_out = real(v(out))
let im_out = imag(v(out))
let re_gate = real(v(xfe.xcore.x2_vgm))
let im_gate = imag(v(xfe.xcore.x2_vgm))
let re_idis = real(v(xfe.idis))
let im_idis = imag(v(xfe.idis))
wrdata ac_idis.dat re_out im_out re_gate im_gate re_idis im_idis
alter IPIDIS acmag=0

* TRANSIENTS AT 10 AND 40 FC
save hit out vdda xfe.xdisc.da xfe.xdisc.db
tran 0.5n 1.5u 0 0.5n
let vsup = v(vdda)[0]
echo "vdd $&vsup" > manifest.txt
echo "noise noise2.txt" >> manifest.txt
echo "jnoise jnoise2.txt" >> manifest.txt
echo "spectra onoise_devices.raw listing.txt" >> manifest.txt
echo "pair xfe.xcore.x2_vgm in" >> manifest.txt
echo "gnoise gnoise.dat" >> manifest.txt
echo "probes ac_in.dat ac_gate.dat ac_idis.dat" >> manifest.txt
wrdata shot_10.dat v(hit) v(out) v(xfe.xdisc.da) v(xfe.xdisc.db)
echo "shot enc 10 100e-9 shot_10.dat" >> manifest.txt
alterparam qin = 40
reset
tran 0.5n 1.5u 0 0.5n
wrdata shot_40.dat v(hit) v(out) v(xfe.xdisc.da) v(xfe.xdisc.db)
echo "shot enc 40 100e-9 shot_40.dat" >> manifest.txt
.endc
.end
