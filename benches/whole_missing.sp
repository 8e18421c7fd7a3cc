whole_missing: adamant-wren from enable with no carrier until after done
* Every decision reads low, so the search must end clipped at code 8 before the carrier starts.
.param rf_idle=0
.param rf_delay=1000n
.param t_end=1200n
.include $ROOT/benches/late_carrier.inc
.end
