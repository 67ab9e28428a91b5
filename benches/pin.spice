* package pin and bond wire, board side first
.subckt pin board chip
lbond board mid 1.5n
rbond mid chip 0.1
.ends pin
