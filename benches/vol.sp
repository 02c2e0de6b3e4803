* mustick vol bench: output-low level of the pseudo-NMOS cells
* One instance of each cell; every input vector that pulls its output low is applied in turn,
* so a mismatch sample keeps one draw per device across the vectors.

VDD vpwr 0 {vdd}

* mustick_pn_inv_1: A high
VINV_A inv_a 0 {vdd}
XINV inv_a 0 0 vpwr vpwr inv_y mustick_pn_inv_1

* mustick_pn_nand2_1: A and B high, through the series stack
XNAND2 vpwr vpwr 0 0 vpwr vpwr nand2_y mustick_pn_nand2_1

* mustick_pn_nor2_1: A alone, then B alone, then both
VNOR2_A nor2_a 0 {vdd}
VNOR2_B nor2_b 0 0
XNOR2 nor2_a nor2_b 0 0 vpwr vpwr nor2_y mustick_pn_nor2_1

.control
op
let supply = v(vpwr)
let pn_inv_vol_pct = 100 * v(inv_y) / supply
let pn_nand2_vol_pct = 100 * v(nand2_y) / supply
echo "pn_inv_vol_pct = $&pn_inv_vol_pct"
echo "pn_nand2_vol_pct = $&pn_nand2_vol_pct"

* Each op makes a new plot, so the NOR2's levels pass from one to the next as variables.
* alter keeps each device's mismatch draw, so the three vectors see the same NOR2.
set supply = $&supply
let level = v(nor2_y)
set nor2_a_alone = $&level
alter vnor2_a dc = 0
alter vnor2_b dc = $supply
op
let level = v(nor2_y)
set nor2_b_alone = $&level
alter vnor2_a dc = $supply
op
let worst = v(nor2_y)
let other = $nor2_a_alone
if other > worst
  let worst = other
end
let other = $nor2_b_alone
if other > worst
  let worst = other
end
let pn_nor2_vol_pct = 100 * worst / $supply
echo "pn_nor2_vol_pct = $&pn_nor2_vol_pct"
.endc
.end
