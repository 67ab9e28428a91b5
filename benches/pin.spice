* package pin and bond wire, board side first
.subckt pin board chip
lbond board mid 1.5n
rbond mid chip 0.1
.ends pin

* pvdd and pvss each take two pins, placed pvdd, pvss, pvdd, pvss so that neighbouring bond wires
* carry opposite currents; their mutual inductance, which would lower the loop's, is left out
.subckt pin_pair board chip
xfirst board chip pin
xsecond board chip pin
.ends pin_pair
