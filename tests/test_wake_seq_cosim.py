import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tools.spicedata import read_wrdata, real_vector

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "wake_seq_cosim.sp"
RTL = ROOT / "rtl" / "wake_seq.sv"
VVP = ROOT / "build" / "wake_seq.vvp"
VDD = 1.8
PERIOD = 31.25e-9
SETTLE = 1e-9  # bridge delays and edges add about 0.3 ns
INPUTS = ("clk", "en", "tsel0", "tsel1", "lin", "lin_trim0", "lin_trim1", "lin_trim2")
OUTPUTS = ("bias_on", "boost", "fc", "mute", "sel_det", "sel_vb", "ready")
# held mode outputs and the inputs that they take
MODE = {"lin_on": "lin", "lin_code0": "lin_trim0", "lin_code1": "lin_trim1", "lin_code2": "lin_trim2"}
RELEASE_NS = {"early": 4 * 31.25 + 1, "late": 5 * 31.25 - 1}


def build():
    """Compile the sequencer for ivlng, replacing build/wake_seq.vvp in one step."""
    VVP.parent.mkdir(exist_ok=True)
    partial = VVP.with_name(f"{VVP.name}.{os.getpid()}")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "wake_seq", "-o", str(partial), str(RTL)],
                            capture_output=True, text=True)
    assert result.returncode == 0 and not (result.stdout + result.stderr).strip(), result.stdout + result.stderr
    os.replace(partial, VVP)


def crossings(time, values, rising):
    high = values > VDD / 2
    index = np.flatnonzero(high[1:] != high[:-1])
    index = index[high[index + 1] == rising]
    share = (VDD / 2 - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


@pytest.fixture(scope="module")
def wave(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert shutil.which("iverilog"), "iverilog is not on the PATH"
    build()
    folder = tmp_path_factory.mktemp("wake_seq_cosim")
    shutil.copy(VVP, folder / VVP.name)
    deck = folder / CASE.name
    deck.write_text(CASE.read_text().replace("$ROOT", str(ROOT)))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not re.search(r"error|cannot|failed|unable to open", log, re.IGNORECASE), log
    _, time, data = read_wrdata(folder / "wake_seq_cosim.txt")
    wave = {name: real_vector(data, name) for name in INPUTS + OUTPUTS + tuple(MODE)}
    wave["time"] = time
    return wave


def edges(wave, name, rising=True):
    return crossings(wave["time"], wave[name], rising)


def first_after(times, start):
    later = times[times > start]
    assert later.size, f"no edge after {start * 1e9:g} ns"
    return later[0]


def settled(wave):
    """Samples at least SETTLE after the last input edge and after the start, where the bridges take
    their first levels."""
    time = wave["time"]
    mask = time >= SETTLE
    for name in INPUTS:
        for rising in (True, False):
            for edge in edges(wave, name, rising):
                mask &= ~((time >= edge) & (time < edge + SETTLE))
    return mask


def level(wave, name):
    return wave[name] > VDD / 2


# RELEASE
@pytest.mark.parametrize("case", ["early", "late"])
def test_release_window(wave, case):
    en_rise = edges(wave, "en")[0 if case == "early" else 1]
    clock = edges(wave, "clk")
    nearest = clock[np.argmin(np.abs(clock - en_rise))]
    assert (nearest - en_rise) * 1e9 == pytest.approx(1 if case == "early" else -1, abs=0.05)

    ready = first_after(edges(wave, "ready"), en_rise)
    release_ns = (ready - en_rise) * 1e9
    assert 125 <= release_ns <= 156
    assert release_ns == pytest.approx(RELEASE_NS[case], abs=1)
    for name in ("fc", "mute"):
        assert first_after(edges(wave, name, False), en_rise) == pytest.approx(ready, abs=0.1e-9)
    boost_fall = first_after(edges(wave, "boost", False), en_rise)
    assert ready - boost_fall == pytest.approx(2 * PERIOD, abs=0.1e-9)


def test_controls_assert_with_enable(wave):
    for en_rise in edges(wave, "en"):
        for name in ("bias_on", "boost", "fc", "mute"):
            delay = first_after(edges(wave, name), en_rise - SETTLE) - en_rise
            assert 0 < delay < 0.6e-9, f"{name} rises {delay * 1e9:g} ns after en"


# POWER-DOWN AND DECODE
def test_outputs_low_with_enable_low(wave):
    time = wave["time"]
    rises, falls = edges(wave, "en"), edges(wave, "en", False)
    assert rises.size == 2 and falls.size == 2
    down = (time < rises[0]) | ((time > falls[0] + SETTLE) & (time < rises[1])) | (time > falls[1] + SETTLE)
    assert np.any(time > falls[1] + SETTLE)
    for name in OUTPUTS:
        assert np.max(wave[name][down]) < 0.1 * VDD, f"{name} is not low with en low"


def test_outputs_at_rails(wave):
    mask = settled(wave)
    for name in OUTPUTS + tuple(MODE):
        values = wave[name][mask]
        assert np.all((values < 0.1 * VDD) | (values > 0.9 * VDD)), f"{name} leaves the rails"


def test_select_follows_tsel_with_enable(wave):
    mask = settled(wave)
    en, tsel0, tsel1 = (level(wave, name)[mask] for name in ("en", "tsel0", "tsel1"))
    for name, wanted in (("sel_det", ~tsel1 & tsel0), ("sel_vb", tsel1 & ~tsel0)):
        assert np.any(en & wanted) and np.any(~en & wanted) and np.any(en & ~wanted)
        assert np.array_equal(level(wave, name)[mask], en & wanted), name


# MODE
@pytest.mark.parametrize("output", sorted(MODE))
def test_mode_taken_when_enable_rises(wave, output):
    """With en low the output follows its input; with en high it holds the input's level at en's rise."""
    source = MODE[output]
    time = wave["time"]
    mask = settled(wave)
    en = level(wave, "en")
    wanted = level(wave, source).copy()
    rises, falls = edges(wave, "en"), edges(wave, "en", False)
    for rise, fall in zip(rises, falls):
        at_rise = np.interp(rise, time, wave[source]) > VDD / 2
        wanted[(time > rise) & (time < fall)] = at_rise
    moved = mask & en & (wanted != level(wave, source))
    assert np.any(moved), f"{source} never changes while en is high, so the case cannot show the hold"
    assert np.array_equal(level(wave, output)[mask], wanted[mask]), output
