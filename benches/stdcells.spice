* KNIT benches: the kit standard cells that benches use as loads (the kit file as it is)
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
