* One pnp_05v5 unit at the Q1 current beside one at an eighth of it: dV_BE and current gain
* The model library and the temperature are added by the test that runs this deck.

ie1 0 e1 2u
vc1 c1 0 0
vb1 b1 0 0
xq1 c1 b1 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40

ie2 0 e2 0.25u
vc2 c2 0 0
vb2 b2 0 0
xq2 c2 b2 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
set num_threads=1
op
let dvbe_mv = (v(e1) - v(e2)) * 1e3
let beta1 = i(vc1) / i(vb1)
let beta2 = i(vc2) / i(vb2)
print dvbe_mv beta1 beta2
.endc
.end
