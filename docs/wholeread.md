# wholeread: the whole read on the built blocks

benches/wholeread.sp reads six cells through the extracted rcs (with iref), sh and div, each read from
power-down, and prints the margin at LAT. Below 0 the read is wrong whatever the sense amplifier.

## The bench

| part | what |
|---|---|
| bitline | 128 cells of models/mtj.va, each on its access sg13_hv_nmos (W 1.655 um, L 0.45 um): the six read here at the far end, the other 122 as four groups of m unselected cells (word line low); a Metal2 wire of 23.8 fF and 128 ohm in four sections (docs/analysis.md section 4.1) |
| cells | low and high at s 0.85, 1.00 and 1.15; one read each |
| blocks | rcs, sh and div at BL's near end; an sg13_hv_nmos of W 2 um, L 0.45 um discharges BL while BLDIS is high |
| timing (ns from the read's start) | PD falls 100 ns before; BLDIS falls at 1, WL rises at 3, RD1 at 5, S1 falls at 26, RD1 falls and RD2 rises at 29, LAT at 38 (the timing of docs/div.md) |
| logic inputs | through 300 ohm, 0.3 ns edges |
| codes | TRIM found at 27 C, 3.3 V on the same die in the run (BL held at 0.55 V, RD2 high) and held; BSEL of the band, a parameter (3 in the row) |
| steps | 50 ps from S1 falling to 3 ns after RD2 (breakpoints), at most 0.2 ns elsewhere |

Figures: `margin_CELL_mv` (low: V_BO - V_C1; high: V_C1 - V_BO, at LAT), `hold_CELL_mv` (V_C1 at LAT less
V_BL as S1 falls), `vbl1_CELL_v`, `vbl2_CELL_v`, `margin_min_mv`, `trim_code`, `trim_i2_ua`,
`trim_solutions`. tests/test_wholeread.py holds the trim's walk, the margins' signs in both orders and
the least margin against behavioural stand-ins.

## Rows

| row | corner | limit | what |
|---|---|---|---|
| read_sign | fast_hot (ff, 3.6 V, 125 C, resistors and capacitors bcs), BSEL 3, nominal die | margin_min_mv at least 0 | the least margin of the six reads |
| read_hold_fixed (printed) | the same | | the hold error of the low cell at s 0.85: the fixed part |

## Results

Extracted layout, nominal die, `signoff sim signoff/readpath.toml wholeread --corner fast_hot` at the
commit of this page (trim code 10, I2 192.53 uA):

| cell | margin (mV) | hold error (mV) |
|---|---|---|
| low, s 0.85 | -0.90 | +8.85 |
| low, s 1.00 | -0.18 | +8.44 |
| low, s 1.15 | +0.49 | +8.05 |
| high, s 0.85 | +20.96 | +7.19 |
| high, s 1.00 | +23.94 | +6.61 |
| high, s 1.15 | +27.02 | +6.08 |

read_sign fails: the hold error's fixed part raises V_C1 by about 8 mV and the low cells' margin is
about 8 mV. One run takes 281 s on one core (six reads, the trim's three solutions).
