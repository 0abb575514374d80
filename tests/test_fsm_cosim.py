import functools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
DECK = REPO / "tests" / "cases" / "fsm_cosim.sp"
LIBRARY = REPO / "build" / "rtl" / "cal_fsm_cosim.so"

VDD = 1.8
COARSE_BITS = 6
FINE_BITS = 3
TRIM_BITS = 4
FIRST_FIRE_EDGE = 13
FINE_START_EDGE = 24
TRIM_START_EDGE = 30
FIRST_TRIM_DECISION_EDGE = 33
TRIM_END_EDGE = 42
DONE_EDGE = 43
EDGE_LATENCY = 1e-9  # clk edge to bridged output, 0.3 ns expected
LOAD_FAILURE = "d_cosim failed to load simulation binary"

STEP_UA = 2.0
FINE_UA = 0.5
ROUND_COARSE_UA = 1.0
ROUND_FINE_UA = 0.25

LA_STEP_MV = 1.0
LA_ROUND_MV = 0.5
LOS_STEP_MV = 1.0
LOS_MID_MV = 5.0
TEST_MV = 4.5

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"


# BUILD
@functools.lru_cache(maxsize=None)
def build_library():
    for tool in ("ngspice", "verilator", "make"):
        if shutil.which(tool) is None:
            return f"{tool} not found on PATH"

    result = subprocess.run(
        ["make", "-C", str(REPO), "cosim"],
        capture_output=True, text=True, timeout=600,
    )
    if result.returncode != 0:
        return f"make cosim failed:\n{result.stdout}\n{result.stderr}"
    if not LIBRARY.is_file():
        return f"{LIBRARY} missing after make cosim"
    return None


# EXPECTED CODES
def coarse_residual_ua(code, offset_ua):
    return offset_ua + STEP_UA * (code - 32)


def rounded_codes(offset_ua):
    """Highest coarse code, then highest fine code, whose output less its rounding unit is not above zero."""
    coarse = max((code for code in range(2**COARSE_BITS)
                  if coarse_residual_ua(code, offset_ua) - ROUND_COARSE_UA <= 0), default=0)
    residual = coarse_residual_ua(coarse, offset_ua)
    fine = max((level for level in range(2**FINE_BITS)
                if residual + FINE_UA * (level - 3) - ROUND_FINE_UA <= 0), default=0)
    return coarse, fine


def trim_codes(la_mv, dark_mv):
    """Highest la_trim whose input less the rounding step is not above zero, and highest
    los_trim whose reference is not above the level with the test current."""
    la = max((code for code in range(2**TRIM_BITS)
              if la_mv + LA_STEP_MV * (code - 8) - LA_ROUND_MV <= 0), default=0)
    los = max((code for code in range(2**TRIM_BITS)
               if LOS_MID_MV + LOS_STEP_MV * (code - 8) <= dark_mv + TEST_MV), default=0)
    return la, los


# SIMULATION
def run_deck(folder, offset_ua, la_mv, dark_mv):
    deck = DECK.read_text()
    for name, value in (("offset_ua", offset_ua), ("la_mv", la_mv), ("dark_mv", dark_mv)):
        deck, count = re.subn(rf"(?m)^\.param {name}=.*$", f".param {name}={value}", deck)
        assert count == 1, f"{name} parameter not found in the deck"
    deck, count = re.subn(r'simulation="[^"]*"', f'simulation="{LIBRARY}"', deck)
    assert count == 1, "d_cosim simulation path not found in the deck"

    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "fsm_cosim.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", "fsm_cosim.sp"],
        cwd=folder, capture_output=True, text=True, timeout=300,
    )
    log = result.stdout + result.stderr
    assert LOAD_FAILURE not in log, "d_cosim ran without its library:\n" + log
    assert result.returncode == 0, log

    lines = (folder / "fsm_cosim.dat").read_text().split("\n")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in lines[0].split()]
    columns = {name: [] for name in names}
    for line in lines[1:]:
        if line.strip():
            values = line.split()
            assert len(values) == len(names), f"short row in fsm_cosim.dat: {line!r}"
            for name, value in zip(names, values):
                columns[name].append(float(value))
    return columns


class Waves:
    def __init__(self, columns):
        self.time = columns["time"]
        self.columns = columns

    def high(self, name, index):
        return self.columns[name][index] > VDD / 2

    def edges(self, name, rising=True, after=0.0):
        """Interpolated mid-supply crossings of one node."""
        values = self.columns[name]
        level = VDD / 2
        found = []
        for i in range(1, len(values)):
            before, now = values[i - 1], values[i]
            crossed = before <= level < now if rising else before > level >= now
            if crossed:
                t0, t1 = self.time[i - 1], self.time[i]
                when = t0 + (t1 - t0) * (level - before) / (now - before)
                if when > after:
                    found.append(when)
        return found

    def index_at(self, when):
        for i, t in enumerate(self.time):
            if t >= when:
                return i
        return len(self.time) - 1

    def word_at(self, prefix, bits, index):
        return sum((1 << bit) for bit in range(bits) if self.high(f"{prefix}{bit}", index))


def assert_one_pulse(waves, name, clock, rise_edge, fall_edge):
    """One high pulse from just after rise_edge to just after fall_edge, edges counted from release."""
    rises = waves.edges(name)
    falls = waves.edges(name, rising=False)
    assert len(rises) == 1 and len(falls) == 1, f"{name}: {len(rises)} rises and {len(falls)} falls"
    assert 0 < rises[0] - clock[rise_edge - 1] < EDGE_LATENCY, f"{name} did not rise on edge {rise_edge}"
    assert 0 < falls[0] - clock[fall_edge - 1] < EDGE_LATENCY, f"{name} did not fall on edge {fall_edge}"


# TESTS
# front-end offset (uA), limiting amplifier input (mV), thp - thn in the dark (mV)
CASES = [
    pytest.param(-9.4, 0.3, 0.2, id="mid_range"),
    pytest.param(63.6, 9.0, -9.0, id="low_end"),
    pytest.param(-61.7, -9.0, 9.0, id="high_end"),
    pytest.param(10.95, 3.48, 2.48, id="below_coarse_threshold"),
    pytest.param(11.05, 3.52, 2.52, id="above_coarse_threshold"),
    pytest.param(-9.77, -4.52, -6.52, id="below_fine_threshold"),
    pytest.param(-9.73, -4.48, -6.48, id="above_fine_threshold"),
    pytest.param(23.23, 0.48, 3.98, id="below_low_fine_threshold"),
    pytest.param(23.27, 0.52, 4.02, id="above_low_fine_threshold"),
    pytest.param(80.0, 20.0, -20.0, id="clamped_low"),
    pytest.param(-80.0, -20.0, 20.0, id="clamped_high"),
]


@pytest.mark.parametrize("offset_ua, la_mv, dark_mv", CASES)
def test_fsm_cosim(tmp_path, offset_ua, la_mv, dark_mv):
    error = build_library()
    if error:
        pytest.fail(error)

    waves = Waves(run_deck(tmp_path, offset_ua, la_mv, dark_mv))

    # reset state
    releases = waves.edges("rst_n")
    assert len(releases) == 1
    release = releases[0]
    in_reset = waves.index_at(release) - 1
    assert waves.word_at("c", COARSE_BITS, in_reset) == 32
    assert waves.word_at("f", FINE_BITS, in_reset) == 3
    assert waves.word_at("l", TRIM_BITS, in_reset) == 8
    assert waves.word_at("s", TRIM_BITS, in_reset) == 8
    for name in ("cmp_en", "cmp_clk", "done", "round_coarse", "round_fine", "test"):
        assert not waves.high(name, in_reset), f"{name} high in reset"

    # done, cmp_en and the rounding units
    clock = waves.edges("clk", after=release)
    done_rises = waves.edges("done")
    assert len(done_rises) == 1
    done_at = done_rises[0]
    assert sum(1 for t in clock if t < done_at) == DONE_EDGE
    assert 0 < done_at - clock[DONE_EDGE - 1] < EDGE_LATENCY
    assert waves.edges("done", rising=False) == []
    assert_one_pulse(waves, "cmp_en", clock, 1, DONE_EDGE)
    assert_one_pulse(waves, "round_coarse", clock, 1, FINE_START_EDGE)
    assert_one_pulse(waves, "round_fine", clock, FINE_START_EDGE, TRIM_START_EDGE)
    assert_one_pulse(waves, "test", clock, TRIM_START_EDGE, TRIM_END_EDGE)

    # comparator clock, one strobe a bit
    strobes = COARSE_BITS + FINE_BITS
    fires = waves.edges("cmp_clk", after=release)
    samples = waves.edges("cmp_clk", rising=False, after=release)
    assert len(fires) == strobes and len(samples) == strobes
    for bit in range(strobes):
        fire_edge = clock[FIRST_FIRE_EDGE - 1 + 2 * bit]
        sample_edge = clock[FIRST_FIRE_EDGE + 2 * bit]
        assert 0 < fires[bit] - fire_edge < EDGE_LATENCY
        assert 0 < samples[bit] - sample_edge < EDGE_LATENCY

    # fine code held at its zero until the fine search, trims at their first trial until
    # the first trim decision
    before_fine = waves.index_at(clock[FINE_START_EDGE - 1]) - 1
    assert waves.word_at("f", FINE_BITS, before_fine) == 3
    before_trim = waves.index_at(clock[FIRST_TRIM_DECISION_EDGE - 1]) - 1
    assert waves.word_at("l", TRIM_BITS, before_trim) == 8
    assert waves.word_at("s", TRIM_BITS, before_trim) == 8

    # final codes, held after done
    coarse, fine = rounded_codes(offset_ua)
    la, los = trim_codes(la_mv, dark_mv)
    after_done = waves.index_at(done_at + EDGE_LATENCY)
    last = len(waves.time) - 1
    for index in (after_done, last):
        reached = waves.word_at("c", COARSE_BITS, index), waves.word_at("f", FINE_BITS, index)
        assert reached == (coarse, fine), (
            f"codes {reached}, residual {coarse_residual_ua(reached[0], offset_ua) + FINE_UA * (reached[1] - 3):.2f} uA, "
            f"expected {(coarse, fine)}"
        )
        trims = waves.word_at("l", TRIM_BITS, index), waves.word_at("s", TRIM_BITS, index)
        assert trims == (la, los), f"la_trim and los_trim {trims}, expected {(la, los)}"
    names = ([f"c{bit}" for bit in range(COARSE_BITS)] + [f"f{bit}" for bit in range(FINE_BITS)]
             + [f"{prefix}{bit}" for prefix in "ls" for bit in range(TRIM_BITS)])
    for name in names:
        assert waves.edges(name, after=done_at) == []
        assert waves.edges(name, rising=False, after=done_at) == []
