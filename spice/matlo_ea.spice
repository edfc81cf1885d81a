* matlo_ea: error amplifier with its body-bias generator and miller capacitor

.subckt matlo_ea VIN VSS EN INP INN OUT VOUT CSC NWC VBN VBNC VBNS VBPC
xota VIN VSS INP INN OUT CSP NWP NWT VBN VBNC VBNS VBPC matlo_ota
xgen VIN VSS VBN EN CSP CSC NWP NWT NWC matlo_bbgen

* miller capacitor, 32 pF in four plates, top plates on the gate side
xcc1 OUT VOUT cap_cmim w=73u l=73u
xcc2 OUT VOUT cap_cmim w=73u l=73u
xcc3 OUT VOUT cap_cmim w=73u l=73u
xcc4 OUT VOUT cap_cmim w=73u l=73u
.ends
