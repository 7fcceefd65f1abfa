* capdiv: the two groups of capdiv_4x4 against its tap BO, and the tap's other load, AC at 1 MHz
* BO carries 1 V AC, T, B and BOT sit at 0 V on sources of their own: C(T) and C(B) are the currents
* into their sources over 2 pi f, the tap's other load the rest of what its source delivers.

.include ../cells/capdiv_4x4/capdiv_4x4.spice

X1 t b bo bot capdiv_4x4
Vbo bo 0 dc 0 ac 1
Vt t 0 dc 0
Vb b 0 dc 0
Vbot bot 0 dc 0

.control
ac lin 1 1meg 1meg
let capdiv_ct_ff = imag(i(Vt)) / (2 * pi * 1e6) * 1e15
let capdiv_cb_ff = imag(i(Vb)) / (2 * pi * 1e6) * 1e15
let capdiv_tap_ff = -imag(i(Vbo)) / (2 * pi * 1e6) * 1e15
let capdiv_load_ff = capdiv_tap_ff - capdiv_ct_ff - capdiv_cb_ff
let capdiv_ratio_error_pct = (capdiv_ct_ff / capdiv_cb_ff - 1) * 100
echo "capdiv_ct_ff = $&capdiv_ct_ff"
echo "capdiv_cb_ff = $&capdiv_cb_ff"
echo "capdiv_ratio_error_pct = $&capdiv_ratio_error_pct"
echo "capdiv_load_ff = $&capdiv_load_ff"
.endc
.end
