"""models/mtj.va in ngspice: the roll-off law against kulref.analysis.law, switching and disturb.

Each test runs ngspice -b in its own folder under build/test/mtj/. A missing ngspice or an osdi that
`make osdi` cannot build fails the test (never a skip).
"""

import shutil
import subprocess
from pathlib import Path

import pytest

from kulref.analysis.law import resistance
from kulref.sweep import OSDI, ROOT, SpiceError, parse, run

RUNS = ROOT / "build" / "test" / "mtj"
TABLE = {0: (1220, 10), 1: (2500, 600)}    # state0: (R0, dRmax) in ohm, the model's defaults: the
                                           # design's cell (paper's Table I, review finding F1)
PESSIMISTIC_DRL = 100                      # ohm, the pessimistic low state
IMAX = 200e-6
POINTS_UA = [1, 2, 3, 5, 7] + list(range(10, 201, 10))   # 25 points, 1 uA to I_max
# The sweep steps 0.1 uA: ngspice's DC sweep leaves a second-order error of dR/dI * step^2 on V
# (0.75 uV at a 0.5 uA step, 30 nV at 0.1 uA; a B-source with the same law shows the same).


@pytest.fixture(scope="session", autouse=True)
def osdi():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    made = subprocess.run(["make", "-s", "osdi"], cwd=ROOT, capture_output=True, text=True)
    if made.returncode != 0 or not OSDI.is_file():
        pytest.fail(f"make osdi failed:\n{made.stdout}{made.stderr}")
    return OSDI


@pytest.mark.parametrize("state0, drl", [(0, None), (1, None), (0, PESSIMISTIC_DRL)])
def test_dc_sweep_matches_law(state0, drl):
    # The model's defaults (the design's cell), and the pessimistic low state given on the card
    meas = "\n".join(f"meas dc v{k} find v(p) at={ua}u" for k, ua in enumerate(POINTS_UA))
    echo = "\n".join(f'echo "v{k} = $&v{k}"' for k in range(len(POINTS_UA)))
    card = "" if drl is None else f" drl={drl}"
    deck = f"""* mtj DC sweep, state0 = {state0}
.model mtjx mtj state0={state0}{card}
N1 p 0 mtjx
I1 0 p DC 1u
.control
set num_threads=1
save all @n1[flipped]
dc I1 1u 200.1u 0.1u
meas dc nflip max @n1[flipped]
{meas}
echo "nflip = $&nflip"
{echo}
.endc
.end
"""
    names = [f"v{k}" for k in range(len(POINTS_UA))]
    got = run(deck, RUNS / f"dc_state{state0}_drl{drl}", names + ["nflip"])
    assert got["nflip"] == 0
    r0, dr = TABLE[state0]
    dr = dr if drl is None else drl
    for k, ua in enumerate(POINTS_UA):
        i = ua * 1e-6
        want = resistance(r0, dr, IMAX, i)
        assert got[f"v{k}"] / i == pytest.approx(want, rel=1e-3), f"{ua} uA"


# Past I_max: the saturated roll-off. The high state is swept only up to 490 uA, below ic (above ic a
# read-direction current moves it towards low, which a DC sweep settles at once); the linear law
# alone made V fall there from 417 uA.
HIGH_UA = {0: [250, 300, 417, 500, 800, 1500, 3000], 1: [250, 300, 417, 450, 490]}
HIGH_TO = {0: "3.0001m", 1: "490.001u"}


@pytest.mark.parametrize("state0", [0, 1])
def test_law_above_imax_matches_and_rises(state0):
    # Past I_max the roll-off saturates (models/mtj.va, Law): the model still follows law.py, and
    # V = I R(I) rises at every 1 uA step.
    points = HIGH_UA[state0]
    meas = "\n".join(f"meas dc v{k} find v(p) at={ua}u" for k, ua in enumerate(points))
    echo = "\n".join(f'echo "v{k} = $&v{k}"' for k in range(len(points)))
    deck = f"""* mtj DC sweep past I_max, state0 = {state0}
.model mtjx mtj state0={state0}
N1 p 0 mtjx
I1 0 p DC 1u
.control
set num_threads=1
dc I1 200u {HIGH_TO[state0]} 1u
let dv = v(p)[1,length(v(p))-1] - v(p)[0,length(v(p))-2]
let dvmin = vecmin(dv)
{meas}
echo "dvmin = $&dvmin"
{echo}
.endc
.end
"""
    names = [f"v{k}" for k in range(len(points))]
    got = run(deck, RUNS / f"dc_high_state{state0}", names + ["dvmin"])
    assert got["dvmin"] > 0
    r0, dr = TABLE[state0]
    for k, ua in enumerate(points):
        i = ua * 1e-6
        assert got[f"v{k}"] / i == pytest.approx(resistance(r0, dr, IMAX, i), rel=1e-3), f"{ua} uA"


def test_model_refuses_a_table_whose_v_falls():
    # drh = 1200 ohm on rh = 2500 ohm: R0 < (2 + rsat) dR, V(I) would fall below I_max; must not run
    deck = """* mtj with a roll-off too steep
.model mtjx mtj state0=1 drh=1200
N1 p 0 mtjx
I1 0 p DC 100u
.control
op
echo "v = $&v(p)"
.endc
.end
"""
    with pytest.raises(SpiceError):
        run(deck, RUNS / "steep", ["v"])


def pulse(state0, amps, width, stop, folder):
    """A current step p -> n of `amps` from 1 ns for `width`; returns flips, final state, tflip."""
    deck = f"""* mtj current pulse, state0 = {state0}
.model mtjx mtj state0={state0}
N1 p 0 mtjx
I1 0 p PWL(0 0 1n 0 1.1n {amps} {{1.1n + {width}}} {amps} {{1.2n + {width}}} 0)
.control
set num_threads=1
save all @n1[flipped] @n1[state]
tran 10p {stop} 0 100p
meas tran nflip max @n1[flipped]
let last = length(time) - 1
let flipped_end = @n1[flipped][last]
let state_end = @n1[state][last]
echo "nflip = $&nflip"
echo "flipped_end = $&flipped_end"
echo "state_end = $&state_end"
.endc
.end
"""
    return run(deck, RUNS / folder, ["nflip", "flipped_end", "state_end"])


def test_write_600ua_flips_high_to_low():
    got = pulse(1, "600u", "20n", "30n", "flip_high")
    assert got["flipped_end"] == 1
    assert got["state_end"] < 1e-3


def test_write_minus_600ua_flips_low_to_high():
    got = pulse(0, "-600u", "20n", "30n", "flip_low")
    assert got["flipped_end"] == 1
    assert got["state_end"] > 1 - 1e-3


@pytest.mark.parametrize("state0, amps, width, stop, why", [
    (1, "200u", "1u", "1.01u", "I_max for 1 us, a read at I_max"),
    (1, "499u", "1u", "1.01u", "just below ic for 1 us"),
    (1, "0", "1u", "1.01u", "no current for 1 us"),
    (0, "600u", "20n", "30n", "a read-direction write on a low cell cannot write a 1"),
    (1, "-600u", "20n", "30n", "a write-1 current on a high cell leaves it high"),
])
def test_no_flip(state0, amps, width, stop, why):
    got = pulse(state0, amps, width, stop, f"hold_{state0}_{amps}")
    assert got["nflip"] == 0, why
    assert got["state_end"] == pytest.approx(state0, abs=1e-9), why


def test_switching_time():
    # 600 uA: x moves at (600/500) / 4 ns, so it is half way 1.667 ns after the current passes ic
    deck = """* mtj switching time at 600 uA
.model mtjx mtj state0=1
N1 p 0 mtjx
I1 0 p PWL(0 0 1n 0 1.1n 600u 21.1n 600u 21.2n 0)
.control
set num_threads=1
save all @n1[state] @n1[imtj]
tran 10p 30n 0 20p
meas tran tic when @n1[imtj]=500u
meas tran thalf when @n1[state]=0.5
let dt_ns = (thalf - tic) * 1e9
echo "dt_ns = $&dt_ns"
.endc
.end
"""
    got = run(deck, RUNS / "tsw", ["dt_ns"])
    assert got["dt_ns"] == pytest.approx(0.5 * 4 * 500 / 600, rel=0.05)


def test_helper_fails_on_missing_osdi():
    with pytest.raises(SpiceError, match="missing"):
        run("* empty\n.end\n", RUNS / "no_osdi", ["x"], osdi=RUNS / "nowhere" / "mtj.osdi")


def test_helper_fails_on_broken_osdi():
    bad = RUNS / "bad_osdi.osdi"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_bytes(b"not an ELF file\n" * 64)
    deck = """* mtj with a broken osdi
.model mtjx mtj state0=1
N1 p 0 mtjx
I1 0 p DC 100u
.control
op
let x = v(p)
echo "x = $&x"
.endc
.end
"""
    with pytest.raises(SpiceError):
        run(deck, RUNS / "bad_osdi", ["x"], osdi=bad)


@pytest.mark.parametrize("text", [
    "",
    "beta_equal = \n",                 # what ngspice echoes after a failed meas
    "beta_equal = 2.15x\n",
    "beta_equal = nan\n",
    "beta_equal = inf\n",
    "beta_equa = 2.15\n",
])
def test_parse_fails_on_garbled_output(text):
    with pytest.raises(SpiceError):
        parse(text, ["beta_equal"])


def test_parse_reads_meas_and_echo_lines():
    text = "beta_equal          =  2.154556e+00\nsm1_mv = 9.63803\n"
    assert parse(text, ["beta_equal", "sm1_mv"]) == {"beta_equal": 2.154556, "sm1_mv": 9.63803}
