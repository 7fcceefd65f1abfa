# The column stand-in with the extracted read source

The column stand-in of "CI time: the budget, and what the column bench may cost" (sections 3 to 6)
drives the customer's 128-cell bitline from ideal I1 and I2 sources. With `--source rcs`,
scripts/column_standin.py puts the extracted rcs (build/extracted/rcs.spice, written by `signoff
extract signoff/readpath.toml rcs`) in their place. SLT1 and C1, the divider, the comparator and the
sequencer stay ideal. The generated deck at tt is benches/own/column_standin_rcs.sp. We wrote this
study to answer review B1 (architecture section 10), which asks what a column run costs once the
read source is real.

| rcs pin | driven by |
|---|---|
| BL | the bitline, through Vsrc (0 V), which carries the source's current |
| PD, RD1, RD2 | 0 to VDD PWL sources with the stand-in's sequence, RD1 150 ns after PD starts to fall (148.8 ns of power-up) |
| BSEL1, BSEL0 | the band code of the corner's temperature from the BSEL table: 0 at tt and fast_cold, 3 at slow_hot |
| TRIM4..TRIM0 | code 16 (TRIM4 high), or the code given by `--trim` |
| VDD | a source at the corner's supply |
| VSS | ground |

Each read from power-down now takes 192.8 ns, so the 16 reads take 3,084.8 ns. On BL we kept 23 fF
for the wire, which is the 70 fF of the ideal deck less its 47 fF for the source. The extracted source
brings its own capacitance. rcsstart measured 24.7 fF at tt before the logic rows ("rcs: the switched
read-current source", Results). The corner's resistor library is
loaded as well, for rhigh and rppd.

The deck holds 685 MOS instances. The rcs has 668 of them, and 247 of those are dummies with all four
terminals on one rail. The bitline has 17 (16 access devices and one instance with m = 112). The rcs
also has 35 resistors and 1,098 wiring capacitors.

We integrate with gear. At a 1 ns step the trapezoidal rule rings from point to point on BL behind the
source's high-impedance output. During read 2, V_BL alternated by 0.3 mV and the source's current
between 168 and 217 uA. That ringing alone made hold_error_mv 0.0113 and alpha_error_pct 0.034 (gear:
0.0008 and 0.0002).

## Reads at the three corners

These are nominal models with no mismatch, at a 1 ns step. The figures are the same in every repeat.
I1 and I2 are read where V_BL1 and V_BL2 are read.

| corner | TRIM | I1 (uA) | I2 (uA) | beta | read_errors | state_flips | peak_cell_ua | worst margin (mV) | margins (mV) | hold_error_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 16 | 91.883 | 192.364 | 2.09355 to 2.09358 | 0 | 0 | **200.29** | 9.948 (cell 4) | 9.95 to 16.48 | 0.0008 |
| slow_hot | 16 | 86.890 | 178.573 | 2.05514 to 2.05518 | 0 | 0 | 186.80 | 6.762 (cell 1) | 6.76 to 12.51 | 0.0012 |
| slow_hot | 21 | 93.143 | 191.425 | 2.05516 to 2.05520 | 0 | 0 | 199.71 | 8.020 (cell 1) | 8.02 to 14.77 | 0.0013 |
| fast_cold | 16 | 99.352 | 208.000 | 2.09355 to 2.09357 | 0 | 0 | **214.97** | 8.189 (cell 4) | 8.19 to 23.33 | 0.0002 |
| fast_cold | 10 | 90.694 | 189.872 | 2.09354 to 2.09357 | 0 | 0 | 196.70 | 7.392 (cell 4) | 7.39 to 18.23 | 0.0003 |

The reads work at every corner with code 16. Codes 21 and 10 are the trim that the ratio bench finds
at 27 C and 3.3 V in those MOS corners (`signoff sim signoff/readpath.toml ratio --corner CORNER
--samples 0`). They give I1, I2 and beta within 0.01 % of that bench's values (tt 91.882, 192.37,
2.0936; slow_hot 93.139, 191.43, 2.0553; fast_cold 90.693, 189.88, 2.0936). A trimmed code is not
needed for the reads. It is needed for the peak row at fast_cold, where code 16 puts 208 uA of I2
through the cell.

As a second simulation, we ran the ideal deck at tt with the same timing and gear, with I2 and beta
set to the measured 192.364 uA and 2.09356. It gives every per-read margin within 0.01 mV and every
V_BL within 10 uV of the rcs deck. Its peak is 194.05 uA against 200.29 uA.

## Seconds a run

Two runs were made at once on cores 0 and 1, in five repeats (`TAG=repN scripts/time_standin.sh rcs`,
N = 1 to 5, at b17457e; the only uncommitted file was the generated benches/own/column_standin_rcs.sp).
Wall time and CPU time agree within 1 s in every run but one (rep3 fast_cold, 15 s). The spread is
the machine's. Other work on the other six
cores (load average 2 to 8) slowed the same run, with the same iteration count, by up to a factor of 2.

| corner | step | TRIM | wall s, median [range] | runs | timepoints | Newton iterations |
|---|---|---|---|---|---|---|
| tt | 1 ns | 16 | **123.5** [103.2 to 168.5] | 10 | 6,365 | 21,344 |
| slow_hot | 1 ns | 16 | **111.6** [80.2 to 162.9] | 5 | 6,068 | 20,049 |
| fast_cold | 1 ns | 16 | **151.8** [104.8 to 195.7] | 5 | 6,733 | 23,628 |
| slow_hot | 1 ns | 21 | 116.6 [97.7 to 147.7] | 5 | 6,086 | 20,059 |
| fast_cold | 1 ns | 10 | 137.9 [127.2 to 176.6] | 5 | 6,731 | 23,788 |
| tt | 2 ns | 16 | 100.8 [82.5 to 132.6] | 5 | 5,123 | 18,633 |
| tt | 5 ns | 16 | 93.5 [91.3 to 116.2] | 5 | 4,542 | 17,584 |
| tt | 100 ps | 16 | 523.8 | 1 | 32,773 | 81,376 |
| tt | 1 ns, trapezoidal | 16 | 92.2 and 96.7 | 2 | 5,724 | 18,640 |

Timepoints are ngspice's saved points, and iterations are its "Transient iterations". The trapezoidal
pair came from `TAG=rep1 scripts/time_standin.sh rcs` at 443f6c5. The 100 ps run was a single run on
core 0 of `python3 scripts/column_standin.py --source rcs --step 0.1n` at b17457e, with a `write` line
added for the waveforms.

A run costs about 5.8 ms an iteration (8.5 us for each MOS instance), and it takes about 3 iterations
a timepoint. At 1 ns a read has about 400 timepoints. About 120 of them are the 1 ns steps of the
quiet power-up, and the rest are at the control edges and in the source's own switching, which set
their own steps. A larger maximum step therefore saves little (5 ns: 18 % of the iterations).

The dummies cost about a third of a run. We made a copy of the netlist without the 247 dummies (the
MOS lines whose four terminals are one net dropped, kept under build/ and given to `--netlist`, a
study only). It printed every figure identical to the full netlist, and in two A/B
pairs on cores 0 and 1 (cores swapped) it took 91.7 and 74.9 s against 124.1 and 127.3 s.

## A larger step against 1 ns (tt)

These are the runs above, with the 100 ps run as the reference.

| figure | 100 ps | 1 ns | 2 ns | 5 ns |
|---|---|---|---|---|
| read_errors | 0 | 0 | 0 | 0 |
| state_flips | 0 | 0 | 0 | 0 |
| peak_cell_ua | 200.387 | 200.290 | 200.289 | 200.294 |
| worst_margin_mv | 9.9454 | 9.9475 | 9.9682 | 10.0104 |
| hold_error_mv | 0.0008 | 0.0008 | 0.0103 | 0.0132 |
| alpha_error_pct | 0.00004 | 0.00023 | 0.0013 | 0.0036 |
| beta_min, beta_max | 2.09358, 2.09358 | 2.09355, 2.09358 | 2.09332, 2.09357 | 2.09322, 2.09357 |
| pd_pg_mv, pd_d_mv | 735.0, 13.06 | 733.5, 12.91 | 732.5, 12.65 | 732.3, 12.64 |
| peak_unselected_ua | 1.926 | 1.923 | 1.921 | 1.920 |
| r01 margin (H, s 0.85) | 10.598 | 10.608 | 10.722 | 10.768 |
| r02 (L, 1.15) | 11.368 | 11.369 | 11.371 | 11.404 |
| r03 (H, 1.15) | 16.391 | 16.483 | 16.983 | 17.208 |
| r04 (L, 0.85) | 9.945 | 9.948 | 9.968 | 10.010 |
| r05 (H, 1.00) | 13.502 | 13.542 | 13.798 | 13.897 |
| r06 (L, 1.00) | 10.657 | 10.659 | 10.673 | 10.738 |
| r07 (L, 0.93) | 10.325 | 10.327 | 10.346 | 10.394 |
| r08 (H, 1.07) | 14.853 | 14.915 | 15.295 | 15.408 |
| r09 (H, 0.96) | 12.729 | 12.759 | 12.970 | 13.057 |
| r10 (L, 1.04) | 10.847 | 10.849 | 10.859 | 10.921 |
| r11 (L, 1.10) | 11.131 | 11.134 | 11.138 | 11.187 |
| r12 (H, 0.90) | 11.567 | 11.585 | 11.735 | 11.804 |
| r13 (H, 1.03) | 14.081 | 14.131 | 14.441 | 14.606 |
| r14 (L, 0.97) | 10.515 | 10.518 | 10.529 | 10.590 |
| r15 (H, 1.12) | 15.815 | 15.895 | 16.342 | 16.549 |
| r16 (L, 0.88) | 10.088 | 10.090 | 10.110 | 10.159 |
| wall s (median) | 523.8 | 123.5 | 100.8 | 93.5 |

At 2 ns the counts, the peak and the worst margin hold. The high cells' margins, however, come out
up to 0.50 mV larger than at 1 ns, because V_BL1 is read high. Against 100 ps, 1 ns is within 0.1 mV
on every margin and within 0.1 uA on the peak. We therefore keep 1 ns. The larger step saves only
13 % of the iterations and loses the per-read figures. Every other figure (V_BL1, V_BL2, I1, I2 of
each read) is printed side by side in build/standin/repN/rcs.md.

## Cost in CI

The column has 123 runs (3 corners x 40 + 3). At the 1 ns medians with code 16, they cost 40 x (123.5
+ 111.6 + 151.8) + 3 x 129 = **about 15,900 core-seconds**, about 129 s a run. With the trimmed codes
the figure is about 15,500. The plan's column budget is 8 core-s a run, which is 984 core-s. The
column alone is therefore 16 times its budget and 2.2 times the whole CI budget of 7,200 core-s.
Even the fastest repeats (about 80 to 105 s a run) are more than 10 times the budget. Review B1
projected 29.5 s a run from the ideal stand-in's 0.218 s a device and a factor of 0.20 for the 1 ns
step. The real source costs four times that, because its own edges, not the maximum step, set most
of the timepoints. Without the dummies a run would still take about 85 s.

## What does not look right

- The peak cell current is at the 200 uA limit of column_peak_current. Each cell's peak comes at the
  end of RD2's fall (0.2 ns after RD2 starts to fall). As I2 is steered off, the source pushes about
  230 uA into BL for a tenth of a nanosecond, and BL rises by 16 mV. At tt the 16 cells peak at 199.2
  to 200.4 uA at 100 ps, so four are over the limit, with I2 at 192.36 uA. The ideal source peaked at
  192.0 uA. Every die whose I2 sits above about 192 uA will fail the row. The ratio bench's samples
  reach 193.4 uA at tt.
- With code 16, fast_cold runs I2 at 208 uA, above the 184 to 200 uA window and I_max, and the peak
  is 215 uA. slow_hot runs I2 at 178.6 uA, with a worst margin of 6.76 mV. The column bench must
  trim, as the DC benches do, or take each corner's code.
- After the stand-in's 14.8 ns of power-down, PG inside the source is still 734 mV below VDD at tt
  (930 mV at slow_hot, 449 mV at fast_cold), so only read 1 starts from the source's full power-down.
  Read 1 still gives the same I1 and I2 as the later reads, to 0.002 %.
- The deck reads the worst of each figure with `let` lines, so a failed `meas` would leave its read
  out without an error count. time_standin.sh therefore counts the errors in every log. All logs
  above have none.
