# ---------------------------------------------------------------
# test_coupling.py   bit-net coupling read from an extracted netlist
# ---------------------------------------------------------------
import pytest

from thurs import coupling
from thurs.coupling import BIT_NETS, SUM_NETS, NetlistError, read_capacitors, report, worst_coupling


def netlist(lines, cell="thurs_core"):
    """A netlist in which every bit and summing net has some capacitance to avss."""
    ground = [f"Cg{i} {net} avss 1e-15" for i, net in enumerate(BIT_NETS + SUM_NETS)]
    return "\n".join([f".subckt {cell} sap san", *ground, *lines, ".ends"]) + "\n"


def test_known_answer():
    text = netlist(["C1 sap trima6 3.968e-17", "C2 san trimb0 1e-18", "C3 xap trima6 5e-15"])
    farads, bit, node = worst_coupling(read_capacitors(text))
    assert farads == pytest.approx(3.968e-17)
    assert (bit, node) == ("trima6", "sap")
    lines = report(text)
    assert lines[-1] == "coupling_ff = 0.03968"
    assert "# trima6  0.0397  0.0000  0.0000  0.0000" in lines


@pytest.mark.parametrize("line", ["C1 sap tba3 7e-17", "C1 tba3 sap 7e-17"])
def test_worst_pair_in_either_order(line):
    text = netlist(["C0 trima6 sap 4e-17", line])
    farads, bit, node = worst_coupling(read_capacitors(text))
    assert farads == pytest.approx(7e-17)
    assert (bit, node) == ("tba3", "sap")


def test_parallel_capacitors_add_up_and_units_are_read():
    text = netlist(["C1 sbn trimb2 0.02f", "C2 trimb2 sbn\n+ 0.03fF", "C3 sbn__2 trimb2 c=1e-17"])
    farads, bit, node = worst_coupling(read_capacitors(text))
    assert farads == pytest.approx(6e-17)
    assert (bit, node) == ("trimb2", "sbn")


def test_only_the_cell_is_read():
    text = netlist(["C1 sap trima0 1e-17"]) + ".subckt other sap trima0\nC9 sap trima0 1e-12\n.ends\n"
    assert worst_coupling(read_capacitors(text))[0] == pytest.approx(1e-17)


def test_missing_netlist_fails(tmp_path, capsys):
    assert coupling.main(["coupling", str(tmp_path / "none.spice")]) == 1
    assert "coupling_ff" not in capsys.readouterr().out


def test_no_netlist_named_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert coupling.main(["coupling"]) == 2


@pytest.mark.parametrize("text", [
    "",                                                  # empty
    netlist(["C1 sap trima6 abc"]),                      # garbled value
    netlist(["C1 sap trima6"]),                          # no value
    netlist(["C1 sap trima6 nan"]),                      # not finite
    ".subckt thurs_core sap\nC1 sap trima6 1e-17\n.ends\n",  # nets missing
    "+ C1 sap trima6 1e-17\n",                           # broken continuation
])
def test_garbled_netlist_fails(text, tmp_path, capsys):
    with pytest.raises(NetlistError):
        worst_coupling(read_capacitors(text))
    path = tmp_path / "bad.spice"
    path.write_text(text)
    assert coupling.main(["coupling", str(path)]) == 1
    assert "coupling_ff" not in capsys.readouterr().out


def test_reads_the_file_named_by_signoff(tmp_path, monkeypatch, capsys):
    path = tmp_path / "core.spice"
    path.write_text(netlist(["C1 sap trima6 2e-17"]))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    assert coupling.main(["coupling"]) == 0
    assert "coupling_ff = 0.02" in capsys.readouterr().out.splitlines()
