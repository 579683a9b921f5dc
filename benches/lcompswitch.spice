KNIT lcompswitch bench: LCOMP switched at rest, with and without strip leakage
.include $ROOT/benches/bench.spice
.include $ROOT/cells/knit_core.spice
.include $ROOT/cells/knit_frontend.spice

.param lfrom=0 lto=1 ileak=0

* BENCH, LCOMP STEPPED AT 1 US THROUGH THE PIN'S 1 KOHM
XB in mid 0 vdda iref d0 d1 d2 d3 d4 d5 lcomp_unused knit_bench code={trim_tt}
XM lcomp vdda 0 knit_mode lcomp={lto} lwas={lfrom} tl=1u
IL 0 mid dc {ileak}

* FRONT END
XFE in in iref d0 d1 d2 d3 d4 d5 lcomp out hit vdda 0 knit_frontend
XL hit vdda 0 knit_hitload

* With 10 nA of leakage and LCOMP low, OUT rests inside the hysteresis band over VTHR, where HIT
* has two DC states; the channel reaches this rest with HIT low.
.nodeset v(hit)=0 v(xfe.xdisc.hitb)={vdd}

.control
save hit out
let worst = 0
foreach from 0 1
  foreach leak 0 10n
    alterparam lfrom = $from
    let lto_now = 1 - $from
    alterparam lto = $&lto_now
    alterparam ileak = $leak
    reset
    tran 1n 7u 0 2n
    meas tran hmax max v(hit)
    meas tran omin min v(out) from=1u
    let drop = (v(out)[0] - omin) * 1e3
    echo "  LCOMP from $from, $leak of leakage: HIT at most $&hmax V, OUT down $&drop mV at most"
    if hmax > worst
      let worst = hmax
    end
  end
end
print worst
let switch_hit_max_v = worst
print switch_hit_max_v
.endc
.end
