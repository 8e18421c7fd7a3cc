whole_late: adamant-wren from enable with the carrier arriving 400 ns after en
* The carrier starts after the first search decision, against the port rule that it runs before en.
.param rf_idle=0
.param rf_delay=560n
* The run ends 60 ns after done, past the stress of the carrier's arrival and the final code's
* settling.
.param t_end=1010n
.include $ROOT/benches/late_carrier.inc
.end
