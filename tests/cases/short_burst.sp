* A short run that stands in for the burst bench's folder
v1 out 0 pwl(0 0 10n 0 12n 5 30n 5 32n 0)
r1 out rxn 100k
c1 rxn 0 1p
.control
tran 0.05n 60n
write burst.raw v(out) v(rxn)
.endc
.end
