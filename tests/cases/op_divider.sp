* op_divider: a diode divider whose operating point converges, with the power-up bench's log lines
v1 a 0 dc 5 pwl(0 0 1u 5)
r1 a b 1k
d1 b 0 diode
r2 b out 1k
r3 out 0 1k
.model diode d is=1e-14

.control
tran 10n 1u
echo "powerup: operating point without VDD"
op
echo "op-plot $curplot"
let op_out = v(out)
echo "op-result out $&op_out"
.endc
.end
