Instance of a subcircuit that does not exist
Vin in 0 1.2
Xmissing in out no_such_cell
Rload out 0 1k
.control
op
.endc
.end
