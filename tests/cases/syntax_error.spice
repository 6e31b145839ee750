* runner self-test: a deck ngspice must refuse (unknown element and command).
V1 in 0 1
Q1 in
.control
op
notacommand
.endc
.end
