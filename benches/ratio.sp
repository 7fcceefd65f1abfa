* ratio: the read source's beta = I2 / I1 against the selected BSEL code's design value, trimmed once at 27 C, 3.3 V
*
* Architecture sections 3 (points 3 and 4), 6.1 and 8.2. The source drives a bitline held at each read's
* voltage: 0.30 V while I1 flows (RD1) and 0.55 V while I2 flows (RD2), a nominal high cell at tt by hand
* (R_H 2500 ohm less the roll-off, 2224 ohm at I1 and 1924 ohm at I2, plus R_T 917 ohm). The network and
* the trim are benches/rcs_dc.inc's, shared with the i2window bench: it reads the corner's temperature and
* supply as signoff set them, then trims at 27 C and 3.3 V inside the run (production trims each die once,
* there) and holds the code. Then, at the corner's own supply and temperature: I2, then I1 with the code
* of the corner's band (the BSEL table: code 0 below 40 C, 1 below 85 C, 2 below 110 C, 3 above).
* beta_error_pct = (I2 / I1) / beta_K - 1, in %, beta_K = 28 / (13 + m / 16), m = 6, 8, 9, 10 for K = 0 to 3
* (the mirror's design value, the analysis's unit plan; kulref/analysis/bsel_table.txt, column beta_units).
* Every step is a DC solution with PD low; the rcsstart bench shows that the DC solution is the state the
* start-up reaches (row rcs_dc_state). The mismatch sample is the same in every step (no reset: sources
* and temperature are altered).
*
* Prints: corner_temp_c, corner_vdd_v, trim_code, i2_27_ua, trim_error_pct, trim_solutions, bsel_code, i1_ua,
* i2_ua, beta, beta_design, beta_error_pct.

.include ../cells/iref/iref.spice
.include ../cells/rcs/rcs.spice
.include $ROOT/benches/rcs_dc.inc

.control
* the corner's own supply and temperature: I2 (Q = 0), then I1 (Q = K + 1) with the code K of its band, two
* fresh solutions. A sweep from I2's state to I1's took 33 + 68 iterations on the first layout but ran out
* and fell back to gmin stepping on the logic rows' (1,760 iterations), where a fresh op takes 82.
alter vdd dc = $vc
option temp=$tc
let kc = 0
if $tc >= 40
  let kc = 1
end
if $tc >= 85
  let kc = 2
end
if $tc >= 110
  let kc = 3
end
let mk = 6
if kc = 1
  let mk = 8
end
if kc = 2
  let mk = 9
end
if kc = 3
  let mk = 10
end
set kcv = $&kc
set mkv = $&mk
let q1 = kc + 1
set q1v = $&q1
* at 27 C, 3.3 V (tt) the held code's own trim solution is the corner's I2
set i2plot = $trimplot
set i2vec = ik
set attrim = 0
if $tc = 27
  if abs($vc - 3.3) < 1e-9
    set attrim = 1
  end
end
if $attrim = 0
  op
  let i2c = i(vm)
  set i2plot = $curplot
  set i2vec = i2c
end
alter vq dc = $q1v
op
let corner_temp_c = $tc
let corner_vdd_v = $vc
let trim_code = $best
let i2_27_ua = $itrimv * 1e6
let trim_error_pct = (i2_27_ua / 192 - 1) * 100
let trim_solutions = $nsol
let bsel_code = $kcv
let i1_ua = i(vm) * 1e6
let i2_ua = {$i2plot}.{$i2vec} * 1e6
let beta = i2_ua / i1_ua
let beta_design = 28 / (13 + $mkv / 16)
let beta_error_pct = (beta / beta_design - 1) * 100
echo "corner_temp_c = $&corner_temp_c"
echo "corner_vdd_v = $&corner_vdd_v"
echo "trim_code = $&trim_code"
echo "i2_27_ua = $&i2_27_ua"
echo "trim_error_pct = $&trim_error_pct"
echo "trim_solutions = $&trim_solutions"
echo "bsel_code = $&bsel_code"
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "beta = $&beta"
echo "beta_design = $&beta_design"
echo "beta_error_pct = $&beta_error_pct"
.endc
.end
