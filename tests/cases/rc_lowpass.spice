* runner self-test: an RC low-pass with a known corner, 1/(2 pi R C).
.param r=10k c=1n
V1 in 0 dc 0 ac 1
R1 in out {r}
C1 out 0 {c}
.control
ac dec 50 1k 1meg
meas ac f3db when vdb(out)=-3.0103
echo "@r f3db=$&f3db"
.endc
.end
