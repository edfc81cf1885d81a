* sequencer and core, with their sources

vdvdd dvdd 0 {dvdd}

* reference and bias current, each through 1 kOhm
* the reference comes up with VIN and holds 0.5 V from VIN = 1.2 V, as a bandgap on VIN would
bref_src vref_src 0 v = 0.5*min(1, v(vin)/1.2)
rref vref_src vref 1k
iref 0 ibias_src 5u
rbias_par ibias_src 0 10meg
rbias ibias_src ibias 1k

.include $ROOT/benches/include/sequenced.inc
