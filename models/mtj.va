// mtj: 1T1J magnetic tunnel junction, testbench model for kulref's read path
//
// What it models
//   The two-state MTJ of "A Nondestructive Self-Reference Scheme for Spin-Transfer Torque Random
//   Access Memory (STT-RAM)" (Chen et al., DATE 2010): the device table of Table I and the linear
//   read-current roll-off of Section III-B (Eq. 15), with the same smoothing of |I| as
//   kulref/analysis/law.py:
//     R(I) = scale * (R0 - dR * |I|_r / imax),  |I|_s = sqrt(I^2 + ismooth^2) - ismooth
//     |I|_r = |I|_s up to imax; above it imax + w tanh((|I|_s - imax) / w), w = rsat * imax
//     R0 = rl + x (rh - rl),  dR = drl + x (drh - drl),  x = state (1 high, 0 low)
//   The paper's law holds for reads (up to imax). Extended linearly past imax it makes V = I R(I)
//   fall with I (the high state above 2.08 imax, 417 uA, with Table I) and R negative further out, so
//   a cell driven by a voltage above 0.52 V had no solution or a negative-resistance one (a bitline
//   left at 1.92 V drove -2.5 mA into it: benches/own/bl_discharge.sp, before this change). Above imax
//   the roll-off therefore saturates smoothly at (1 + rsat) imax: R and V keep a continuous slope at
//   imax and V(I) rises everywhere while R0 > (2 + rsat) dR (checked at start-up: else the run stops).
//   V(p,n) = I(p,n) * R(I, x) is a current-controlled branch.
//   Spin-transfer switching (Section II-A): current p -> n (bitline to source line, the read
//   direction) pushes a high state towards low; current n -> p pushes a low state towards high.
//   Below or at ic nothing moves, held for any time. Above ic the state moves at
//     dx/dt = -/+ (|I| / ic) / tsw    (a fixed switching charge ic * tsw),
//   ramped in smoothly between ic and 1.01 ic, so a full reversal takes tsw at ic and
//   tsw * ic / |I| above it; the state counts as flipped once it is past half way (x crosses 0.5).
//   With no current the state holds (an internal leak towards state0 with a time constant of 1e9 s,
//   there only so that the operating point is defined: a drift of 1e-15 of the way in 1 us).
//   Temperature dependence is not modelled (R, ic and tsw are the same at every temperature).
//
// Terminals
//   p  free-layer side, to the bitline
//   n  reference-layer side, to the access transistor
//
// Parameters
//   name     default   unit  meaning
//   rh       2500      ohm   high-state resistance at near-zero current
//   rl       1220      ohm   low-state resistance at near-zero current
//   drh      600       ohm   high-state roll-off at imax
//   drl      10        ohm   low-state roll-off at imax (the design's cell: the paper's Table I rows,
//                             R_L1 - R_L2 = 5.3 ohm at beta 2.13; 100 ohm is the pessimistic case)
//   imax     200e-6    A     largest non-disturbing read current (roll-off reference)
//   state0   0         -     initial state: 0 low, 1 high
//   ic       500e-6    A     switching current (Section V: ~500 uA with a 4 ns write pulse)
//   tsw      4e-9      s     switching time at ic
//   scale    1         -     whole-cell scale s on R (spread of the cell)
//   ismooth  1e-9      A     smoothing of |I| near zero (same as ISMOOTH in law.py)
//   rsat     0.2       -     roll-off saturation above imax, as a fraction of imax (RSAT in law.py)
//
// Output variables (OSDI opvars; ngspice reads them as @<instance>[<name>])
//   state    x, 0 low ... 1 high
//   flipped  1 while the state is past half way from state0, else 0
//   res      R at the present current, ohm
//   imtj     current p -> n, A
//   The state is also the internal node n1#y (0 = state0, 1 = reversed), saved by `save all`.
//
// Reading the state in ngspice 45 (run with this line in .spiceinit: osdi '<path>/mtj.osdi')
//   .model mtjh mtj state0=1
//   N1 bl sl mtjh                  ; top level: opvars are @n1[...]
//   X1 bl2 sl cell                 ; inside subcircuit `cell` as N1: @n.x1.n1[...]
//   .control
//   save all @n1[flipped] @n.x1.n1[flipped]     ; opvars are kept only if saved by name
//   tran 10p 30n
//   let nflipped = vecmax(@n1[flipped]) + vecmax(@n.x1.n1[flipped])
//   echo "nflipped = $&nflipped"              ; cells that flipped at any time in the run
//   let flipped_end = @n1[flipped][length(@n1[flipped])-1]
//   .endc
//   Checked with ngspice 45 on build/osdi/mtj.osdi (600 uA for 20 ns on both: nflipped = 2).
//   `op` (or `print @n1[state]` after op) always starts from state0.
//
// Limits
//   A pulse above ic shorter than the switching time leaves the state part-way (R between the two
//   states; no relaxation), and successive pulses add up. Below ic nothing changes, so reads do not.
//   The read roll-off law is the same in both directions (|I|); the model is for reads in the
//   p -> n direction and for disturb/write checks, not for write-current dynamics or stochastic
//   (thermally activated) switching.

`include "constants.vams"
`include "disciplines.vams"

module mtj(p, n);
  inout p, n;
  electrical p, n;
  electrical y;   // how far the state has moved from state0: 0 not at all, 1 reversed

  parameter real rh = 2500 from (0:inf);
  parameter real rl = 1220 from (0:inf);
  parameter real drh = 600 from [0:inf);
  parameter real drl = 10 from [0:inf);
  parameter real imax = 200e-6 from (0:inf);
  parameter integer state0 = 0 from [0:1];
  parameter real ic = 500e-6 from (0:inf);
  parameter real tsw = 4e-9 from (0:inf);
  parameter real scale = 1 from (0:inf);
  parameter real ismooth = 1e-9 from (0:inf);
  parameter real rsat = 0.2 from (0:inf);

  (*desc="state, 0 low to 1 high", units=""*) real state;
  (*desc="1 if flipped from state0", units=""*) real flipped;
  (*desc="resistance at the present current", units="Ohm"*) real res;
  (*desc="current p to n", units="A"*) real imtj;

  real i, ia, ir, x, sp, sn, wp, wn, gdn, gup, dxdt;

  analog begin
    i = I(p, n);
    ia = sqrt(i * i + ismooth * ismooth) - ismooth;
    if (ia > imax)
      ir = imax + rsat * imax * tanh((ia - imax) / (rsat * imax));
    else
      ir = ia;
    x = state0 ? 1 - V(y) : V(y);

    // switching drive: zero at and below ic, smooth step up to 1.01 ic
    sp = min(max((i - ic) / (0.01 * ic), 0), 1);
    sn = min(max((-i - ic) / (0.01 * ic), 0), 1);
    wp = sp * sp * (3 - 2 * sp);
    wn = sn * sn * (3 - 2 * sn);
    // stop at the ends (last 1 % of the way slows exponentially)
    gdn = min(max(x, 0) / 0.01, 1);
    gup = min(max(1 - x, 0) / 0.01, 1);
    dxdt = (-wp * i * gdn - wn * i * gup) / (ic * tsw);

    I(y) <+ ddt(V(y)) + V(y) / 1e9 - (state0 ? -dxdt : dxdt);

    @(initial_step) begin
      if (rh <= (2 + rsat) * drh || rl <= (2 + rsat) * drl) begin
        $strobe("mtj: the roll-off law needs R0 > (2 + rsat) dR in both states for V(I) to rise");
        $finish(1);
      end
    end
    res = scale * (rl + x * (rh - rl) - (drl + x * (drh - drl)) * ir / imax);
    V(p, n) <+ i * res;

    state = x;
    flipped = (state0 ? x < 0.5 : x > 0.5) ? 1 : 0;
    imtj = i;
  end
endmodule
