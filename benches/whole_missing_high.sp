whole_missing_high: adamant-wren from enable with rf_in held at vdd_pa until after done
* Every decision reads low, so the search must end clipped at code 16 before the carrier starts.
.param rf_idle=1
.param rf_delay=1000n
.include $ROOT/benches/late_carrier.inc
.end
