whole_missing_high: adamant-wren from enable with rf_in held at vdd_pa until after done
* Every decision reads low, so the search must end clipped at code 8 before the carrier starts.
.param rf_idle=1
.param rf_delay=1000n
.param t_end=1200n
.include $ROOT/benches/late_carrier.inc
.end
