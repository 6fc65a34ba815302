Known answer: a deck whose measures fail must fail the test
* The integration window lies past the end of the run and the second measure
* names a node that does not exist, so neither gives a figure.
vsrc in 0 sin(0 1 5e6)
rs in out 100
cl out 0 9p
.tran 1n 200n

.control
set num_threads=1
run
meas tran window integ v(out) from=300n to=500n
meas tran peak max v(nowhere)
let gain_switched_db = 20*log10(window)
print gain_switched_db
print peak
.endc
.end
