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
CYCLES_TO_DONE = 25
FIRST_FIRE_EDGE = 13
BITS = 6
EDGE_LATENCY = 1e-9  # clk edge to bridged output, 0.3 ns expected
LOAD_FAILURE = "d_cosim failed to load simulation binary"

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


# EXPECTED CODE
def residual_ua(code, offset_ua):
    return 2 * code - 64 + offset_ua


def rounded_code(offset_ua):
    """Code whose residual lies in [-1, +1) uA, clamped to the trim range."""
    for code in range(2**BITS):
        if -1 <= residual_ua(code, offset_ua) < 1:
            return code
    return 0 if offset_ua > 0 else 2**BITS - 1


# SIMULATION
def run_deck(folder, offset_ua):
    deck = DECK.read_text()
    deck, count = re.subn(r"(?m)^\.param offset_ua=.*$", f".param offset_ua={offset_ua}", deck)
    assert count == 1, "offset_ua parameter not found in the deck"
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
            for name, value in zip(names, line.split()):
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

    def code_at(self, index):
        return sum(
            (1 << bit) for bit in range(BITS) if self.high(f"code{bit}", index)
        )


# TESTS
OFFSETS = [
    pytest.param(-9.4, id="mid_range"),
    pytest.param(63.6, id="low_end"),
    pytest.param(-61.7, id="high_end"),
    pytest.param(10.95, id="below_threshold"),
    pytest.param(11.05, id="above_threshold"),
    pytest.param(80.0, id="clamped_low"),
    pytest.param(-80.0, id="clamped_high"),
]


@pytest.mark.parametrize("offset_ua", OFFSETS)
def test_fsm_cosim(tmp_path, offset_ua):
    error = build_library()
    if error:
        pytest.fail(error)

    waves = Waves(run_deck(tmp_path, offset_ua))

    # reset state
    releases = waves.edges("rst_n")
    assert len(releases) == 1
    release = releases[0]
    in_reset = waves.index_at(release) - 1
    assert waves.code_at(in_reset) == 32
    assert not waves.high("cmp_en", in_reset)
    assert not waves.high("cmp_clk", in_reset)
    assert not waves.high("done", in_reset)

    # done and cmp_en
    clock = waves.edges("clk", after=release)
    done_rises = waves.edges("done")
    assert len(done_rises) == 1
    done_at = done_rises[0]
    assert sum(1 for t in clock if t < done_at) == CYCLES_TO_DONE
    assert 0 < done_at - clock[CYCLES_TO_DONE - 1] < EDGE_LATENCY
    assert waves.edges("done", rising=False) == []

    # the preamp and the half-step unit come on at the first edge after release
    cmp_en_rises = waves.edges("cmp_en")
    assert len(cmp_en_rises) == 1
    assert 0 < cmp_en_rises[0] - clock[0] < EDGE_LATENCY
    cmp_en_falls = waves.edges("cmp_en", rising=False)
    assert len(cmp_en_falls) == 1
    assert abs(cmp_en_falls[0] - done_at) < EDGE_LATENCY

    # comparator clock
    fires = waves.edges("cmp_clk", after=release)
    samples = waves.edges("cmp_clk", rising=False, after=release)
    assert len(fires) == BITS and len(samples) == BITS
    for bit in range(BITS):
        fire_edge = clock[FIRST_FIRE_EDGE - 1 + 2 * bit]
        sample_edge = clock[FIRST_FIRE_EDGE + 2 * bit]
        assert 0 < fires[bit] - fire_edge < EDGE_LATENCY
        assert 0 < samples[bit] - sample_edge < EDGE_LATENCY

    # final code, held after done
    expected = rounded_code(offset_ua)
    after_done = waves.index_at(done_at + EDGE_LATENCY)
    final = waves.code_at(len(waves.time) - 1)
    assert waves.code_at(after_done) == expected
    assert final == expected, (
        f"code {final}, residual {residual_ua(final, offset_ua):.2f} uA, "
        f"expected {expected}"
    )
    for bit in range(BITS):
        assert waves.edges(f"code{bit}", after=done_at) == []
        assert waves.edges(f"code{bit}", rising=False, after=done_at) == []
