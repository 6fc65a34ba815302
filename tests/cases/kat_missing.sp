Known answer: a deck with a missing input must fail the test
.include ../../benches/no_such_equivalent.spice
vsrc tone 0 sin(0 0.1 5e6)
von on 0 1
xeq tone eqp eqn on mixer_equivalent
rlp eqp 0 111
rln eqn 0 111
.tran 1n 200n

.control
set num_threads=1
run
meas tran peak max v(eqp)
print peak
.endc
.end
