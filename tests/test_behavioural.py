import dataclasses
import hashlib
import math
import re
import shutil
import statistics
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import behavioural  # noqa: E402
import fibsar_model  # noqa: E402
import logic  # noqa: E402
import measure  # noqa: E402
import parameters  # noqa: E402

MODEL = ROOT / "model" / "fibsar.sv"
TESTBENCH = ROOT / "tests" / "fibsar_tb.sv"
RTL = ROOT / "rtl" / "sar_ctrl.sv"
CORNERS = ("tt", "ss_cold", "ff_hot")
VREF = 1.2
LSB = 2 * VREF / fibsar_model.CODES

# sar_ctrl: start is seen on edge 0, rst falls on the falling edge of cycle 1, and data, raw and valid
# are registered on edge 14, the one that ends cycle 13; a start held high repeats every 16 edges
VALID_EDGE = 14
PERIOD_EDGES = 16
FIRST_SAMPLE_NS = 416.25
CONVERSION_NS = 1000.0

# the noise run: conversions, seed, distance from the code edge in sigmas, and the factor that the
# sigma read from the split of the codes may differ by
NOISE_CONVERSIONS = 200
NOISE_SEED = 3
NOISE_DISTANCE = 1.0
NOISE_FACTOR = 1.5

SINE_LINES = (".param frequency={31e6/64} amplitude={0.5*vref*pwr(10, -0.4/20)} first=416.25n",
              ".param phase={360/256-360*frequency*first+360*frequency*segment*conversions*1u}")

RESULT = re.compile(r"^(model|rtl) (\d+) edge (\d+) sampled (\S+) vdiff ([0-9a-f]{16}) data (\d+) raw ([01]{12})$")
FIGURE = re.compile(r"^(\w+) ([0-9a-f]{16})$")
WEIGHT = re.compile(r"^weight (\d+) ([0-9a-f]{16})$")
SUMMARY = re.compile(r"^(start_edge|mismatches) = (-?\d+)$")
CORNER_BLOCK = re.compile(r'^\s*"(\w+)": begin\n\s*weights = \'\{([^}]*)\};\n((?:\s*\w+ = \S+;\n)+)\s*end$',
                          re.MULTILINE)
SCALAR = re.compile(r"^\s*(\w+) = (\S+);$", re.MULTILINE)


def to_hex(value):
    return struct.pack(">d", value).hex()


def from_hex(text):
    return struct.unpack(">d", bytes.fromhex(text))[0]


@dataclasses.dataclass
class Conversion:
    edge: int
    sampled_ns: float
    vdiff: float
    code: int
    raw: str


@dataclasses.dataclass
class Run:
    model: list
    rtl: list
    figures: dict
    start_edge: int
    mismatches: int

    def parameters(self):
        """The model's own values at this corner, with noise, tracking lag and settling off."""
        return fibsar_model.Parameters(vref=VREF, weights=tuple(self.figures["weights"]), gain=self.figures["gain"],
                                       offset_mv=self.figures["offset_mv"], noise_mv=0.0, ktc_noise_mv=0.0,
                                       tracking=(0.0, 0.0, 0.0), settling=0.0)


def committed_table(text=None):
    """The corner table of the model file as {corner: {name: value}} and the run that it names."""
    text = MODEL.read_text() if text is None else text
    corners = {}
    for match in CORNER_BLOCK.finditer(text):
        values = {name: float(value) for name, value in SCALAR.findall(match[3])}
        values["weights"] = [float(value) for value in match[2].split(",")]
        corners[match[1]] = values
    begin = next(line for line in text.splitlines() if line.startswith(behavioural.BEGIN))
    return corners, begin.split(" from ", 1)[1]


def parse(output):
    model, rtl, figures, summary = [], [], {"weights": [None] * fibsar_model.DAC_STEPS}, {}
    for line in output.splitlines():
        if match := RESULT.match(line):
            side = model if match[1] == "model" else rtl
            assert int(match[2]) == len(side)
            side.append(Conversion(int(match[3]), float(match[4]), from_hex(match[5]), int(match[6]), match[7]))
        elif match := WEIGHT.match(line):
            figures["weights"][int(match[1])] = from_hex(match[2])
        elif match := FIGURE.match(line):
            figures[match[1]] = from_hex(match[2])
        elif match := SUMMARY.match(line):
            summary[match[1]] = int(match[2])
    assert set(summary) == {"start_edge", "mismatches"}, output
    return Run(model, rtl, figures, summary["start_edge"], summary["mismatches"])


def build(folder, corner, noise=False, seed=1, model=MODEL):
    program = Path(folder) / f"fibsar_{corner}_{int(noise)}_{seed}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.05", "-s", "fibsar_tb",
               f'-Pfibsar_tb.CORNER="{corner}"', f"-Pfibsar_tb.NOISE={int(noise)}", f"-Pfibsar_tb.SEED={seed}",
               "-o", str(program), str(TESTBENCH), str(model), str(RTL), *logic.cell_models()]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return program


def simulate(program, *plusargs):
    done = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return parse(done.stdout)


def run_levels(folder, corner, levels, *plusargs, **options):
    """Converts levels (LSB), each held from before its sampling instant as in the levels deck."""
    text = "".join(f"{to_hex(float(level))}\n" for level in levels)
    path = Path(folder) / f"levels_{hashlib.sha1(text.encode()).hexdigest()[:12]}.hex"
    path.write_text(text)
    return simulate(build(folder, corner, **options), f"+count={len(levels)}", f"+levels={path}", *plusargs)


def sine_input():
    """Frequency (Hz), amplitude on each pin (V) and phase (rad) of the sine deck's segment 0."""
    lines = [line.strip() for line in (ROOT / "benches" / "sine.sp").read_text().splitlines()]
    for line in SINE_LINES:
        assert line in lines, f"the sine deck no longer reads '{line}'"
    conversions, segments = parameters.sine_segments()
    assert conversions * segments == measure.SINE_CONVERSIONS
    frequency = 31e6 / 64
    amplitude = 0.5 * VREF * 10 ** (-0.4 / 20)
    phase = 360 / 256 - 360 * frequency * FIRST_SAMPLE_NS * 1e-9
    return frequency, amplitude, math.radians(phase)


def check_timing(run, count):
    """Model and sar_ctrl raise valid with their codes on the same edges, fixed by the start edge."""
    assert run.mismatches == 0
    assert len(run.model) == count and len(run.rtl) >= count
    for index, (model, rtl) in enumerate(zip(run.model, run.rtl)):
        assert model.edge == rtl.edge == run.start_edge + VALID_EDGE + PERIOD_EDGES * index
        assert model.sampled_ns == pytest.approx(FIRST_SAMPLE_NS + CONVERSION_NS * index, abs=1e-6)
        assert rtl.sampled_ns == pytest.approx(model.sampled_ns, abs=0.5)
        assert (model.code, model.raw) == (rtl.code, rtl.raw)
        assert model.vdiff == rtl.vdiff


def ideal(level):
    return min(max(math.floor(level + 0.5) + 128, 0), 255)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("behavioural")


# the model's corner values

@pytest.mark.parametrize("corner", CORNERS)
def test_model_reads_its_table(folder, corner):
    run = run_levels(folder, corner, [0.3])
    table, _ = committed_table()
    assert run.figures["weights"] == table[corner]["weights"]
    for name in behavioural.SCALARS:
        assert run.figures[name] == table[corner][name]


def test_table_holds_every_corner_and_the_ideal_one():
    table, run = committed_table()
    assert list(table) == [*CORNERS, "ideal"]
    assert "clean clone" in run
    for corner in CORNERS:
        fibsar_model.Parameters(vref=VREF, weights=tuple(table[corner]["weights"]), gain=table[corner]["gain"],
                                offset_mv=table[corner]["offset_mv"], noise_mv=table[corner]["noise_mv"],
                                ktc_noise_mv=table[corner]["ktc_noise_mv"], tracking=(0.0, 0.0, 0.0), settling=0.0)


def test_unknown_corner_stops_the_model(folder):
    program = build(folder, "typical")
    done = subprocess.run(["vvp", "-n", str(program), "+count=1", "+levels=none"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "corner typical is not in the table" in done.stdout + done.stderr


# codes against the Python model

@pytest.mark.parametrize("corner", CORNERS)
def test_levels_match_the_python_model(folder, corner):
    levels = parameters.level_inputs()
    run = run_levels(folder, corner, levels)
    check_timing(run, len(levels))
    vdiff = np.array([conversion.vdiff for conversion in run.model])
    assert vdiff == pytest.approx(np.array(levels) * LSB, abs=1e-12)
    codes = [conversion.code for conversion in run.model]
    assert codes == list(fibsar_model.convert(run.parameters(), vdiff))
    assert codes == [8, 42, 76, 110, 145, 179, 213, 247]


@pytest.mark.parametrize("corner", CORNERS)
def test_sine_matches_the_python_model(folder, corner):
    frequency, amplitude, phase = sine_input()
    count = measure.SINE_CONVERSIONS
    program = build(folder, corner)
    run = simulate(program, "+sine", f"+count={count}", f"+frequency={to_hex(frequency)}",
                   f"+amplitude={to_hex(amplitude)}", f"+phase={to_hex(phase)}")
    check_timing(run, count)

    # the deck's instants are 1/64 of a period apart, a quarter of that off zero
    instants = 1e-9 * (FIRST_SAMPLE_NS + CONVERSION_NS * np.arange(count))
    expected = 2 * amplitude * np.sin(2 * np.pi * frequency * instants + phase)
    vdiff = np.array([conversion.vdiff for conversion in run.model])
    assert vdiff == pytest.approx(expected, abs=1e-9)
    assert np.min(np.abs(vdiff)) > 0.1 * LSB

    codes = [conversion.code for conversion in run.model]
    assert codes == list(fibsar_model.convert(run.parameters(), vdiff))
    assert min(codes) < 10 and max(codes) > 245


def edge_after(moment_ns, count):
    """The number of the count-th rising clk edge after moment_ns, the edge at 10 ns being 1."""
    return math.floor((moment_ns - 10.0) / 62.5) + 1 + count


def test_start_held_through_the_release(folder):
    levels = parameters.level_inputs()
    run = run_levels(folder, "tt", levels, f"+start={to_hex(50.0)}")
    assert run.start_edge == edge_after(50.0, 1)
    assert run.mismatches == 0
    assert run.model[0].edge == edge_after(100.0, 4) + VALID_EDGE
    assert [model.edge for model in run.model] == [rtl.edge for rtl in run.rtl[:len(levels)]]


def test_power_down_in_a_conversion(folder):
    levels = parameters.level_inputs()
    run = run_levels(folder, "tt", levels, f"+power={to_hex(2000.0)}")
    assert run.mismatches == 0
    edges = [model.edge for model in run.model]
    assert edges == [rtl.edge for rtl in run.rtl[:len(levels)]]
    assert edges[1] == edge_after(2200.0, 4) + VALID_EDGE
    vdiff = np.array([conversion.vdiff for conversion in run.model])
    assert [conversion.code for conversion in run.model] == list(fibsar_model.convert(run.parameters(), vdiff))


# known answer

def sweep():
    """Levels (LSB) 0.3 LSB either side of every code centre, and 0.05 LSB either side of every edge."""
    centres = [code - 128 + side for code in range(256) for side in (-0.3, 0.3)]
    edges = [code - 128.5 + side for code in range(1, 256) for side in (-0.05, 0.05)]
    return [*centres, *edges, -140.3, 140.3]


def test_ideal_corner_gives_the_rounded_input(folder):
    levels = parameters.level_inputs()
    run = run_levels(folder, "ideal", levels)
    assert [conversion.code for conversion in run.model] == [ideal(level) for level in levels]

    levels = sweep()
    run = run_levels(folder, "ideal", levels)
    check_timing(run, len(levels))
    assert [conversion.code for conversion in run.model] == [ideal(level) for level in levels]


@pytest.mark.parametrize("original, changed", [("weights = '{144.0, 89.0,", "weights = '{144.0, 87.0,"),
                                               ("= seen > 0.0;", "= seen < 0.0;")],
                         ids=["wrong weight", "swapped sign"])
def test_known_answer_catches_a_broken_model(tmp_path, original, changed):
    text = MODEL.read_text()
    assert text.count(original) == 1
    broken = tmp_path / "fibsar.sv"
    broken.write_text(text.replace(original, changed))
    levels = sweep()
    run = run_levels(tmp_path, "ideal", levels, model=broken)
    assert [conversion.code for conversion in run.model] != [ideal(level) for level in levels]


# noise

def code_edge(parameters_set, below, above):
    """The input (V) where the noiseless code steps up from that of below."""
    low = fibsar_model.convert(parameters_set, [below])[0]
    assert fibsar_model.convert(parameters_set, [above])[0] == low + 1
    for _ in range(100):
        middle = 0.5 * (below + above)
        if fibsar_model.convert(parameters_set, [middle])[0] == low:
            below = middle
        else:
            above = middle
    return above, low


def test_noise_spread_matches_the_model_sigma(folder):
    table, _ = committed_table()
    found = table["tt"]
    quiet = fibsar_model.Parameters(vref=VREF, weights=tuple(found["weights"]), gain=found["gain"],
                                    offset_mv=found["offset_mv"], noise_mv=0.0, ktc_noise_mv=0.0,
                                    tracking=(0.0, 0.0, 0.0), settling=0.0)
    sigma = math.hypot(found["noise_mv"] / found["gain"], found["ktc_noise_mv"]) / (1e3 * LSB)
    edge, low = code_edge(quiet, 17.2 * LSB, 17.8 * LSB)
    level = edge / LSB + NOISE_DISTANCE * sigma

    run = run_levels(folder, "tt", [level] * NOISE_CONVERSIONS, noise=True, seed=NOISE_SEED)
    codes = np.array([conversion.code for conversion in run.model])
    assert set(codes) == {low, low + 1}
    above = np.mean(codes == low + 1)
    found_sigma = NOISE_DISTANCE * sigma / statistics.NormalDist().inv_cdf(above)
    assert 1 / NOISE_FACTOR < found_sigma / sigma < NOISE_FACTOR

    again = run_levels(folder, "tt", [level] * NOISE_CONVERSIONS, noise=True, seed=NOISE_SEED)
    assert [conversion.code for conversion in again.model] == list(codes)
    quiet_run = run_levels(folder, "tt", [level] * 16)
    assert {conversion.code for conversion in quiet_run.model} == {low + 1}


# generator

def write_logs(folder, table):
    for corner in CORNERS:
        values = table[corner]
        lines = [f"{name} = {weight!r}" for name, weight in zip(parameters.WEIGHT_NAMES, values["weights"])]
        lines += [f"{name} = {values[name]!r}" for name in behavioural.SCALARS]
        lines += ["settling_fraction = 0", "tracking_t0_ps = 0", "tracking_t2_ps = 0", "tracking_t4_ps = 0"]
        (folder / corner).mkdir(parents=True, exist_ok=True)
        (folder / corner / "command.log").write_text("\n".join(lines) + "\n")


@pytest.fixture
def sources(tmp_path):
    table, run = committed_table()
    write_logs(tmp_path / "model", table)
    copy = tmp_path / "fibsar.sv"
    shutil.copy(MODEL, copy)
    return tmp_path / "model", copy, run


def generate(sources):
    folder, copy, run = sources
    return behavioural.main([str(folder), "--run", run, "--model", str(copy)])


def test_generator_writes_the_committed_file(sources):
    folder, copy, run = sources
    copy.write_text(copy.read_text().replace("143.915", "1.0"))
    assert generate(sources) == 0
    assert copy.read_text() == MODEL.read_text()


def test_generated_file_says_so_in_its_first_line():
    assert "written by model/behavioural.py" in MODEL.read_text().splitlines()[0]


@pytest.mark.parametrize("corner, old, new, message", [
    ("ss_cold", None, None, "is missing"),
    ("tt", "gain = ", "gain = 0.4o8\n#", "gain = 0.4o8 is not a number"),
    ("ff_hot", "noise_mv = ", "noise_mv = nan\n#", "is not finite"),
    ("tt", "weight_89 = ", "weight_98 = ", "not printed: weight_89"),
    ("ss_cold", "weight_55 = ", "weight_55 = 5.5\n#", "no measure of the Fibonacci weight 55"),
], ids=["missing log", "garbled value", "not finite", "missing figure", "weight out of range"])
def test_bad_source_fails_the_generator(sources, capsys, corner, old, new, message):
    folder, copy, _ = sources
    log = folder / corner / "command.log"
    if old is None:
        log.unlink()
    else:
        log.write_text(log.read_text().replace(old, new, 1))
    before = copy.read_text()
    assert generate(sources) == 1
    assert message in capsys.readouterr().err
    assert copy.read_text() == before


def test_model_without_markers_fails_the_generator(sources, capsys):
    _, copy, _ = sources
    copy.write_text(copy.read_text().replace(behavioural.END, "", 1))
    assert generate(sources) == 1
    assert "table markers" in capsys.readouterr().err
