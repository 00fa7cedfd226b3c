import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import pair_coupling  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "pair_coupling")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def sides():
    return pair_coupling.sides_of(case("amplifier.spice"), case("pair.spice"), "amp", "pair")


def table(text=None, nets=("IN", "GN")):
    couplings = pair_coupling.read_capacitors(case("extracted.spice") if text is None else text)
    return {(net, other): (p, n) for net, other, p, n in pair_coupling.coupling_table(couplings, sides(), nets)}


def test_side_names_follow_the_pair():
    p, n = sides()
    assert (p("IN"), p("GN"), n("IN"), n("GN"), n("VSS")) == ("INP", "xampp_gn", "INN", "xampn_gn", "VSS")


def test_twin_swaps_sides_and_keeps_shared_nets():
    twin = pair_coupling.twin_of(sides())
    assert [twin(net) for net in ("xampp_enb", "xampn_gn", "OUTP", "INN", "EN", "VSS")] == [
        "xampn_enb", "xampp_gn", "OUTN", "INP", "EN", "VSS"]


def test_parallel_capacitors_add_up():
    assert table()[("GN", "VSS")] == pytest.approx((10.5, 10.5))


def test_cross_side_coupling_is_compared_with_its_mirror():
    # GN of side P to side N's enb against GN of side N to side P's enb
    assert table()[("GN", "xampn_enb")] == pytest.approx((1.3, 0.2))


def test_unequal_coupling_in_both_orders():
    rows = table()
    assert rows[("IN", "xampp_gn")] == pytest.approx((0.3, 0.1))
    swapped = case("extracted.spice").replace("INP xampp_gn 0.3e-15", "INP xampp_gn 0.1e-15").replace(
        "INN xampn_gn 0.1e-15", "INN xampn_gn 0.3e-15")
    assert table(swapped)[("IN", "xampp_gn")] == pytest.approx((0.1, 0.3))


def run(tmp_path, text, *extra):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(text)
    return pair_coupling.main([str(netlist), "--amplifier", os.path.join(CASES, "amplifier.spice"),
                               "--pair", os.path.join(CASES, "pair.spice"), "--names", "amp", "pair",
                               "--nets", "IN", "GN", *extra])


def test_cli_prints_the_worst_difference(tmp_path, capsys):
    assert run(tmp_path, case("extracted.spice")) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "worst_difference_ff = 1.1"
    assert lines[-2] == "worst: GN to xampn_enb"


def test_missing_floating_net_fails(tmp_path, capsys):
    text = "\n".join(line for line in case("extracted.spice").splitlines() if "xampn_gn" not in line)
    assert run(tmp_path, text) == 1
    assert "GN" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["Cw9 xampp_gn VSS", "Cw9 xampp_gn VSS 1f", "Cw9 xampp_gn VSS -1e-15"])
def test_garbled_capacitor_fails(tmp_path, line):
    text = case("extracted.spice").replace(".ends", line + "\n.ends")
    assert run(tmp_path, text) == 1


def test_no_capacitors_fail(tmp_path):
    text = "\n".join(line for line in case("extracted.spice").splitlines() if not line.startswith("C"))
    assert run(tmp_path, text) == 1


def test_missing_file_fails(tmp_path):
    assert pair_coupling.main([str(tmp_path / "none.spice")]) == 1
