* op_floating: a node with no DC path, so the operating point falls back to a transient
v1 a 0 dc 5
r1 a out 1k
r2 out 0 1k
i1 0 x dc 1m
c1 x y 1p
c2 y 0 1p

.control
echo "powerup: operating point without VDD"
op
echo "op-plot $curplot"
let op_out = v(out)
echo "op-result out $&op_out"
.endc
.end
