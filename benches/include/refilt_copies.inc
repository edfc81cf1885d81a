* two copies of the reference filter for its noise estimate, each on its own 0.5 V pin

* S1 closed and the bypass open, as it samples the pin
vsample sample_source 0 dc 0.5 ac 1
rsample sample_source sample_pin 1k noisy=0
rsample_ph1 vin sample_ph1 1k
rsample_ph1b sample_ph1b 0 1k
rsample_ph2 sample_ph2 0 1k
rsample_ph2b vin sample_ph2b 1k
rsample_filtb sample_filtb 0 1k
vsample_hold sample_vreff 0 0.5
xsample sample_pin sample_vreff 0 sample_ph1 sample_ph1b sample_ph2 sample_ph2b sample_filtb matlo_refilt

* every switch open, with X and VREFF driven by ac currents for C1 and C2
vcaps caps_source 0 0.5
rcaps caps_source caps_pin 1k noisy=0
rcaps_ph1 caps_ph1 0 1k
rcaps_ph1b vin caps_ph1b 1k
rcaps_ph2 caps_ph2 0 1k
rcaps_ph2b vin caps_ph2b 1k
rcaps_filtb caps_filtb 0 1k
xcaps caps_pin caps_vreff 0 caps_ph1 caps_ph1b caps_ph2 caps_ph2b caps_filtb matlo_refilt
icaps_x 0 xcaps.x dc 0 ac 0
icaps_vreff 0 caps_vreff dc 0 ac 0

* 1 TOhm from each to the pin's source gives the operating point a path, 0.1% of C1 at 1 kHz
rcaps_hold_x xcaps.x caps_source 1t noisy=0
rcaps_hold_vreff caps_vreff caps_source 1t noisy=0
