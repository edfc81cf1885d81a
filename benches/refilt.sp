matlo_refilt: charge per fs period against VREFF, C2, and the bypass

* the charge per period is attocoulombs out of femtocoulombs, so the tolerances are tight. The
* configuration's rshunt of 1e12 puts 0.5 pA on every 0.5 V node, 0.4 fC per period, and read as
* -11.7 mV of offset at tt, so this line, which follows the configuration's, raises it.
.option method=gear reltol=1e-6 chgtol=1e-18 rshunt=1e30

.param vref=0.5
.param period=800u
.param tph=10u
.param filt_rest={dvdd}
.param tfilt=1
.param vhold={vref}
.param vbegin={vref}
.param tbegin=1
.param tstep=2
.param dstep=10m

* supplies
vvin vin 0 {vdd}
vdvdd dvdd 0 {dvdd}

* reference pin through its 1 kOhm
vref vref_src 0 {vref}
rref vref_src vref 1k

* phases and filt on dvdd, shifted to vin
vph1 ph1_src 0 pulse(0 {dvdd} {tph} 2n 2n 1u {period})
vph2 ph2_src 0 pulse(0 {dvdd} {tph+2u} 2n 2n 1u {period})
vfilt filt_src 0 pwl(0 {filt_rest} {tfilt} {filt_rest} {tfilt+2n} {dvdd})
rph1 ph1_src ph1_in 1k
rph2 ph2_src ph2_in 1k
rfilt filt_src filt_in 1k
xls1 ph1_in dvdd vin 0 0 ph1 ph1b matlo_ls
xls2 ph2_in dvdd vin 0 0 ph2 ph2b matlo_ls
xls3 filt_in dvdd vin 0 0 filt filtb matlo_ls

xdut vref vreff 0 ph1 ph1b ph2 ph2b filtb matlo_refilt

* x floats with every switch open, and the operating point fails without a start value
.ic v(xdut.x)={vref}

* a still copy at the quiet state, fed at VREFF through 100 GOhm, whose drop gives the leak of the
* quiet 800 us. The holding source's own current cannot, because C2's series resistors resolve it
* only in steps of about 3.5 fA, 15 uV of offset at ff_hot.
rleak_pin vref_src leak_pin 1k
rleak_ph1 leak_ph1 0 1k
rleak_ph1b vin leak_ph1b 1k
rleak_ph2 leak_ph2 0 1k
rleak_ph2b vin leak_ph2b 1k
rleak_filtb leak_filtb 0 1k
rleak_feed vref_src leak_vreff 100g
xleak leak_pin leak_vreff 0 leak_ph1 leak_ph1b leak_ph2 leak_ph2b leak_filtb matlo_refilt
.ic v(xleak.x)={vref}

* vreff held, with a start value and a slow step for the bypass and C2 run
vhold vreff 0 pwl(0 {vbegin} {tbegin} {vbegin} {tbegin+1u} {vhold} {tstep} {vhold} {tstep+10u} {vhold+dstep})

.save i(vhold) i(vvin) v(leak_vreff) v(vref_src) v(dvdd) v(vref) v(vreff) v(xdut.a) v(xdut.x)

.control
set num_threads=1

* results that outlive each run's plot
setplot const
let vref_value = 0
let dvdd_value = 0
let c2 = 0
let sb_ron = 0
let q_open = 0
let c1 = 0
let drifts = vector(3)
let vholds = vector(3)
let charges = vector(3)
let pins = vector(3)
let supplies = vector(3)
let zeros = vector(2)
let taus = vector(2)
let index = 0

* bypass closed, then open at 5 us; C2 from a 10 mV step at 20 us
alterparam tph=1
alterparam filt_rest=0
alterparam tfilt=5u
alterparam vbegin=0.501
alterparam tbegin=1u
alterparam tstep=20u
reset
tran 1n 45u 0 20n
meas tran i_closed find i(vhold) at=0.9u
meas tran v_closed find v(vreff) at=0.9u
meas tran pin_closed find v(vref) at=0.9u
meas tran q_edge integ i(vhold) from=4u to=15u
meas tran q_step integ i(vhold) from=18u to=40u
let c2 = -q_step/10m
let sb_ron = (v_closed - pin_closed)/(-i_closed)
let q_open = q_edge
let vref_value = v(vref_src)[0]
let dvdd_value = v(dvdd)[0]

* charge per period at the corner's vin, after a first period that sets the state
* The charge is integrated across the second period's edges alone, and the leak of the quiet
* 800 us is taken from the still copy. Integrated through the quiet time, the offset moved by 30
* to 50 uV with the time step, on currents of femtoamperes.
alterparam tph=10u
alterparam filt_rest=$&dvdd_value
alterparam tfilt=1
alterparam tbegin=1
alterparam tstep=2
foreach delta -0.01 0 0.01
  let held = vref_value + $delta
  alterparam vhold=$&held
  alterparam vbegin=$&held
  reset
  tran 1n 825u 0 1u
  meas tran q_edges integ i(vhold) from=809u to=822u
  meas tran leak_node find v(leak_vreff) at=0
  let i_quiet = (leak_node - vref_value)/100e9
  let q_period = q_edges + i_quiet*800e-6
  meas tran v_pin find v(vref) at=400u
  meas tran x_begin find v(xdut.x) at=20u
  meas tran x_end find v(xdut.x) at=800u
  let drifts[index] = x_end - x_begin
  let vholds[index] = v(vreff)[0]
  let charges[index] = q_period
  let pins[index] = v_pin
  meas tran q_vin integ i(vvin) from=21u to=821u
  let supplies[index] = q_vin
  let index = index + 1
end

* settling of C1 through S1 and S2, from the run at vref plus 10 mV: the area under the
* settling error over its first step, which a failed crossing cannot void
meas tran x_held find v(xdut.x) at=809.9u
meas tran a_final find v(xdut.a) at=810.9u
meas tran s1_area integ v(xdut.x) from=810u to=810.9u
meas tran x_sampled find v(xdut.x) at=811.9u
meas tran s2_area integ v(xdut.x) from=812u to=812.9u
let taus[0] = (s1_area - a_final*0.9e-6)/(x_held - a_final)
let taus[1] = (s2_area - vholds[2]*0.9e-6)/(x_sampled - vholds[2])

* zero of the charge with vreff at vref, at vin 1.5 and 2.0 V
let c1 = (charges[0] - charges[2])/(vholds[2] - vholds[0])
let index = 0
alterparam vhold=$&vref_value
alterparam vbegin=$&vref_value
foreach supply 1.5 2.0
  alterparam vdd=$supply
  reset
  tran 1n 825u 0 1u
  meas tran q_edges integ i(vhold) from=809u to=822u
  meas tran leak_node find v(leak_vreff) at=0
  let i_quiet = (leak_node - vref_value)/100e9
  let q_supply = q_edges + i_quiet*800e-6
  meas tran v_pin find v(vref) at=400u
  let zeros[index] = v(vreff)[0] - v_pin + q_supply/c1
  let index = index + 1
end

let fs = 1/800e-6
let offset = vholds[1] - pins[1] + charges[1]/c1
let corner = fs*c1/(2*pi*c2)
let offset_value = offset*1e3
let change = (zeros[1] - zeros[0])*1e6
let c1_ff = c1*1e15
let c2_pf = c2*1e12
let open_uv = q_open/c2*1e6
let ron_kohm = sb_ron/1e3
let x_leak_fa = c1*drifts[1]/780e-6*1e15
let s1_tau_ns = taus[0]*1e9
let s2_tau_ns = taus[1]*1e9
let zero_1v5 = zeros[0]*1e6
let zero_2v0 = zeros[1]*1e6
let iq_filter = -supplies[1]/800e-6*1e9
let vreff_leak_fa = (vref_value - leak_node)/100e9*1e15
echo "c1_ff = $&c1_ff"
echo "c2_pf = $&c2_pf"
echo "corner_hz = $&corner"
echo "offset_mv = $&offset_value"
echo "offset_1v5_uv = $&zero_1v5"
echo "offset_2v0_uv = $&zero_2v0"
echo "offset_change_uv = $&change"
echo "x_leak_fa = $&x_leak_fa"
echo "s1_tau_ns = $&s1_tau_ns"
echo "s2_tau_ns = $&s2_tau_ns"
echo "sb_ron_kohm = $&ron_kohm"
echo "sb_open_uv = $&open_uv"
echo "filter_iq_na = $&iq_filter"
echo "vreff_leak_fa = $&vreff_leak_fa"

* charge against vreff, for the datasheet
setplot new
let vreff_mv = (vholds - pins[1])*1e3
let charge_fc = charges*1e15
wrdata refilt_charge.txt charge_fc
.endc
.end
