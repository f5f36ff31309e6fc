# ---------------------------------------------------------------
# test_ngspice.py   parsing of ngspice output
# ---------------------------------------------------------------
from pathlib import Path

import pytest

from thurs.ngspice import check_log, read_values
from thurs.residue import MeasurementError

CASES = Path(__file__).parent / "cases"


def test_reads_meas_lines():
    text = (CASES / "meas_output.txt").read_text()
    values = read_values(text, ["hres2", "hdh2", "hpower"])
    assert values["hres2"] == pytest.approx(-0.2417351)
    assert values["hdh2"] == pytest.approx(1.2)
    assert values["hpower"] == pytest.approx(-2.41e-3)


def test_missing_value_fails():
    text = (CASES / "meas_output.txt").read_text()
    with pytest.raises(MeasurementError):
        read_values(text, ["hres2", "hres3"])


def test_garbled_value_fails():
    text = (CASES / "meas_garbled.txt").read_text()
    with pytest.raises(MeasurementError):
        read_values(text, ["hres2"])


def test_failed_measure_is_reported():
    text = (CASES / "meas_failed.txt").read_text()
    with pytest.raises(MeasurementError):
        check_log(text)
    with pytest.raises(MeasurementError):
        read_values(text, ["hres3"])


def test_clean_log_passes():
    check_log((CASES / "meas_output.txt").read_text())


def test_figure_named_error_is_not_a_fault():
    check_log("threshold_error_mv = 2.44\nerror_50_mv = 0.0011\n")
    with pytest.raises(MeasurementError):
        check_log("threshold_error_mv = 2.44\nError: no such vector vres\n")


def test_block_deck_includes_header_and_netlist_after_title(tmp_path):
    from thurs.ngspice import block_deck
    bench = tmp_path / "bench.sp"
    bench.write_text("title line\n.include $ROOT/circuit/x.spice\n.end\n")
    deck = block_deck(bench, "/h/header.spice", "/n/cells.spice", "/root", tmp_path / ".." / tmp_path.name)
    assert deck.read_text().splitlines() == [
        "title line", ".include /h/header.spice", ".include /n/cells.spice",
        ".include /root/circuit/x.spice", ".end"]


def test_batch_run_reads_figures_and_fails_on_error(tmp_path):
    from thurs.ngspice import run_batch
    deck = tmp_path / "good.sp"
    deck.write_text("good\nv1 a 0 2\nr1 a 0 1k\n.control\nop\nlet gain = v(a) * 2\n"
                    "echo \"gain_v = $&gain\"\n.endc\n.end\n")
    assert run_batch(deck, ["gain_v"]) == {"gain_v": 4.0}
    assert (tmp_path / "run.log").exists()
    bad = tmp_path / "bad.sp"
    bad.write_text("bad\nv1 a 0 2\nr1 a 0 1k\n.control\nop\necho \"gain_v = $&nothing\"\n.endc\n.end\n")
    with pytest.raises(MeasurementError):
        run_batch(bad, ["gain_v"])
