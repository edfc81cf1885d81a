* load: an nmos mirror sinking iload, so that it cannot pull VOUT below VSS before the regulator wakes
iload_ref 0 load_gate dc {iload} ac 0
xload_ref load_gate load_gate 0 0 sg13_hv_nmos w=200u l=1u ng=40
xload vout load_gate 0 0 sg13_hv_nmos w=200u l=1u ng=40
