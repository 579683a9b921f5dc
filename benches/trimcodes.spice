KNIT trimcodes bench: the threshold at every trim code, channel at rest
.include $ROOT/benches/bench.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice

.param code=0

* LCOMP LOW
* The DAC's steps are read from operating points. Where the threshold sits over the rest the
* channel fires at rest, and with the leakage loop running that state's operating point failed
* at ss_cold; the loop moves OUT, not the DAC's VTOP - VTHR.
.param lcomp=0

* BENCH AND FRONT END
XB in mid 0 vdda iref d0 d1 d2 d3 d4 d5 lcomp knit_bench code={code}
XFE in in iref d0 d1 d2 d3 d4 d5 lcomp out hit vdda 0 knit_frontend
XL hit vdda 0 knit_hitload

* CODES 63 DOWN TO 0
* Each operating point starts from the last, since at code 0 the threshold sits on OUT's rest.
* Near code 8 VTHR sits on OUT's rest, and the discriminator, the hold and OUT make a DC loop
* of high gain. The operating point's homotopy finds it from a first guess with HIT low.
.nodeset v(hit)=0 v(xfe.xdisc.hitb)={vdd} v(xfe.xdisc.x)=0
.nodeset v(xfe.xdisc.holdi)=0 v(xfe.xdisc.holdb)={vdd} v(xfe.xdisc.arm)=0 v(xfe.xdisc.armb)={vdd}

.control
* op starts a new plot each time, so the running figures are kept in variables
shell rm -f codes.txt
set down = 0
let c = 63
while c >= 0
  alterparam code = $&c
  reset
  op
  let vth = (v(xfe.vtop) - v(xfe.vthr))*1e3
  echo "code $&c vth_mv $&vth" >> codes.txt
  if c = 63
    set top = $&vth
  else
    if vth >= $last
      let dn = $down + 1
      set down = $&dn
    end
  end
  set last = $&vth
  let c = c - 1
end
let lsb = ($top - $last)/63
echo "dac_lsb_mv = $&lsb"
echo "dac_nonmonotonic_steps = $down"
.endc
.end
