* bias, error amplifier and pass stage, static drive

vdvdd dvdd 0 {dvdd}
vref_src vref_src 0 0.5
rref vref_src vref 1k noisy=0
iref 0 ibias_src 5u
rbias_par ibias_src 0 10meg
rbias ibias_src ibias 1k

* vin-domain control lines through 1 kOhm
ren vin ben 1k
renb benb 0 1k
xbias vin 0 ibias ben benb vbn vbnc vbns vbp vbpc matlo_bias
