import pytest

from tools.mismatch_table import main, rows, samples, TableError


def run_folder(tmp_path, corner, figures, name="run"):
    """A run folder with one command.log a sample, as signoff sim --samples leaves it."""
    for number, (code, gain, nf, peak) in enumerate(figures, start=1):
        folder = tmp_path / name / "spec" / "rf" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            f"trim search\ntrim_code = {code}\ngain_db = {gain}\nnf_db = {nf}\npeak_ghz = {peak}\n")
    (tmp_path / name / "spec" / "rf" / corner).mkdir(parents=True, exist_ok=True)
    return tmp_path / name


def cell(table, heading, column):
    line = next(line for line in table if line[1].startswith(heading))
    return line[column]


# WORST SAMPLE
# Least gain, greatest noise figure, peak farthest from 2.44 GHz and code nearest an end of 1 to 14.
SAMPLES = [(7, 19.2, 3.0, 2.452), (3, 18.1, 3.9, 2.471), (11, 19.6, 2.8, 2.431)]


@pytest.mark.parametrize("order", (SAMPLES, SAMPLES[::-1]))
def test_worst_sample_in_both_orders(tmp_path, order):
    corner, found = samples(run_folder(tmp_path, "ss_hot", order), "rf")
    table = rows(corner, found)
    index = order.index(SAMPLES[1]) + 1
    assert corner == "ss_hot"
    assert cell(table, "Gain", 7) == f"18.1 ({index})"
    assert cell(table, "Noise", 7) == f"3.9 ({index})"
    assert cell(table, "Gain peak", 7) == f"2.471 ({index})"
    assert cell(table, "Trimmed", 7) == f"3 ({index})"
    assert cell(table, "Gain", 4) == "18.967"
    assert cell(table, "Trimmed", 5) == f"11 ({order.index(SAMPLES[2]) + 1})"


def test_peak_below_centre_is_worse_when_farther(tmp_path):
    found = samples(run_folder(tmp_path, "tt", [(7, 19.0, 3.0, 2.448), (7, 19.0, 3.0, 2.425)]), "rf")
    assert cell(rows(*found), "Gain peak", 7) == "2.425 (2)"


def test_code_near_top_end_is_worst(tmp_path):
    found = samples(run_folder(tmp_path, "ff_hot", [(13, 19.0, 3.0, 2.45), (2, 19.0, 3.0, 2.45)]), "rf")
    assert cell(rows(*found), "Trimmed", 7) == "13 (1)"


def test_table_prints_every_corner(tmp_path, capsys):
    runs = [run_folder(tmp_path, corner, SAMPLES, name=corner) for corner in ("tt", "ff_hot")]
    assert main([str(run) for run in runs]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 + 2 * 4
    assert lines[2].startswith("| tt | Gain at 2.44 GHz (dB) | 3 |")


# INPUTS THAT MUST FAIL
def test_missing_folder_fails(tmp_path, capsys):
    assert main([str(tmp_path / "nothing")]) == 1
    assert "no mismatch samples" in capsys.readouterr().err


def test_missing_figure_fails(tmp_path):
    run = run_folder(tmp_path, "tt", SAMPLES)
    log = run / "spec" / "rf" / "tt_sample_2" / "command.log"
    log.write_text(log.read_text().replace("nf_db = 3.9\n", ""))
    with pytest.raises(TableError, match="no nf_db"):
        samples(run, "rf")


def test_garbled_number_fails(tmp_path):
    run = run_folder(tmp_path, "tt", SAMPLES)
    log = run / "spec" / "rf" / "tt_sample_1" / "command.log"
    log.write_text(log.read_text().replace("gain_db = 19.2", "gain_db = 19.2dB"))
    with pytest.raises(TableError, match="has no number"):
        samples(run, "rf")


def test_sample_without_log_fails(tmp_path):
    run = run_folder(tmp_path, "tt", SAMPLES)
    (run / "spec" / "rf" / "tt_sample_3" / "command.log").unlink()
    with pytest.raises(TableError, match="no command.log"):
        samples(run, "rf")
