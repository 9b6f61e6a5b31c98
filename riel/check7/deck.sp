* riel test: an operating point that does not converge
* A current source drives a node that only capacitors and a diode touch,
* so gmin and source stepping both fail.
I1 0 a 1m
C1 a 0 1p
D1 a b dx
C2 b 0 1p
.model dx d is=1e-14
.control
op
echo @done
.endc
.end

