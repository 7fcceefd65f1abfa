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
| low, s 0.85 | +6.27 | +1.68 |
| low, s 1.00 | +6.96 | +1.30 |
| low, s 1.15 | +7.61 | +0.93 |
| high, s 0.85 | +13.88 | +0.11 |
| high, s 1.00 | +16.90 | -0.44 |
| high, s 1.15 | +20.01 | -0.93 |

read_sign is met: 6.27 mV. One run takes 256 s on one core (six reads, the trim's three solutions).

## Every crossing

The bench at every crossing of the specification's ranges, nominal die: MOS tt, ss, ff, sf, fs
(resistors and capacitors wcs at ss, bcs at ff, typical otherwise), VDD 3.0 and 3.6 V, each BSEL band's
edges in the band's code (-40 C in 0; 40 C in 0 and 1; 85 C in 1 and 2; 110 C in 2 and 3; 125 C in 3),
and tt, 27 C, 3.3 V in code 0: 81 crossings, four reads each (low and high at s 0.85 and 1.15), 324
reads. `python3 scripts/read_crossings.py --template DIR --jobs 7 --cells l085,h085,l115,h115` on the
run folder of the row's run at the commit of this page; every read in docs/wholeread-crossings.txt.
Its read at ff, 125 C, 3.6 V, BSEL 3 gives the row's figures to the last digit.

| MOS | least margin, low (mV) | where | least margin, high (mV) | where | hold error (mV) |
|---|---|---|---|---|---|
| tt | 7.52 | s 0.85, 110 C, 3.6 V, BSEL 3 | 7.19 | s 0.85, 40 C, 3.0 V, BSEL 0 | -4.29 to +1.36 |
| ss | 8.99 | s 0.85, 110 C, 3.6 V, BSEL 3 | 5.59 | s 0.85, 40 C, 3.0 V, BSEL 0 | -3.82 to +0.98 |
| ff | 6.25 | s 0.85, 110 C, 3.6 V, BSEL 3 | 7.43 | s 0.85, -40 C, 3.6 V, BSEL 0 | -5.10 to +1.68 |
| sf | 7.86 | s 0.85, 110 C, 3.6 V, BSEL 3 | 7.02 | s 0.85, 40 C, 3.0 V, BSEL 0 | -4.03 to +1.44 |
| fs | 7.28 | s 0.85, 110 C, 3.6 V, BSEL 3 | 6.72 | s 0.85, -40 C, 3.6 V, BSEL 0 | -4.72 to +1.24 |

Every read has the right sign; the least margin is 5.59 mV, a high cell at ss, 40 C, 3.0 V in code 0.
At each crossing and state s 1.15 has the larger margin, so the s 0.85 cell bounds the spread. The
three corners of the specification: tt (27 C, 3.3 V, BSEL 0) 11.38 / 8.10 mV low / high at s 0.85,
slow_hot (125 C, 3.0 V, BSEL 3) 13.19 / 7.76 mV, fast_cold (-40 C, 3.6 V, BSEL 0) 10.98 / 7.44 mV.
These margins are the nominal die's; the random terms (docs/analysis.md section 5) and the sense
amplifier's offset come off them.
