settle deck
vin vin 0 1.8
.param settling=1
rload vout 0 1k
.control
tran 1u 50u
.endc
.end
