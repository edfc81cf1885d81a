matlo: quiescent current from VIN at no load, once settled

* no load source: the figure is defined at no load, where VOUT carries only its divider
.include $ROOT/benches/include/core.inc
vin vin 0 {vdd}
.include $ROOT/benches/include/seq.inc
ven en_src 0 pwl(0 0 2u 0 2.005u {dvdd})
ren en_src en 1k

.control
save i(vin) v(vout)
tran 20n 80u
meas tran supply avg i(vin) from=70u to=80u
let iq = -supply*1e6
echo "iq_ua = $&iq"
.endc
.end
