* mustick vol bench: output-low level of the pseudo-NMOS cells
* One instance of each cell; every input vector that pulls its output low is applied in turn,
* so a mismatch sample keeps one draw per device across the vectors.

VDD vpwr 0 {vdd}

* mustick_pn_inv_1: A high
VINV_A inv_a 0 {vdd}
XINV inv_a 0 0 vpwr vpwr inv_y mustick_pn_inv_1

.control
op
let pn_inv_vol_pct = 100 * v(inv_y) / v(vpwr)
echo "pn_inv_vol_pct = $&pn_inv_vol_pct"
.endc
.end
