matlo: loop gain by double injection at the ota input

.include $ROOT/benches/include/core.inc
vin vin 0 {vdd}
.param settling=1
.param code=4
.include $ROOT/benches/include/static.inc
xloop vin 0 dvdd vref ibias en bias_en run sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ph1 ph2 filt vout pg_cmp vin_ok fbo fbi
+ matlo_loop
.include $ROOT/benches/include/load.inc

* injection: series voltage, then shunt current
vinj fbi fbo dc 0 ac 0
iinj 0 fbi dc 0 ac 0

.control
set num_threads=1
* settle the regulator in a transient, then reload the circuit with that state as its first guess
* only the last 0.4 us is stored; the step limit is given because a start time would shrink the
* default one to a fiftieth of the stored span
tran 0.2u 40u 39.6u 0.2u
set filetype=ascii
write settle.raw
shell PYTHONPATH=$ROOT python3 -m matlo.nodeset settle.raw run.sp settled.sp
source settled.sp

* one search first, so that a failed one is not repeated by each ac run
op
if length(v(vout)) = 1
  echo "operating point found from the settled state"
else
  echo "stability: no operating point from the settled state"
  quit
end

* alter switches the injections without reading the deck again, as a reset would
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 10 100meg
let v_first = v(fbi)
let i_first = i(vinj)
set first = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 100meg
let ratio = 2*({$first}.i_first*v(fbi) - {$first}.v_first*i(vinj)) + {$first}.v_first + i(vinj)
let loop_gain = -1/(1-1/ratio)
let gain_db = db(loop_gain)
let phase = 180/pi*cph(loop_gain)
meas ac ugf when gain_db=0 fall=1
meas ac phase_ugf find phase when gain_db=0 fall=1
let margin = 180 + phase_ugf
let ugf_khz = ugf/1e3
echo "pm_deg = $&margin"
echo "ugf_khz = $&ugf_khz"
.endc
.end
