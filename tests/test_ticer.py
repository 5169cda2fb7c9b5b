import math
from pathlib import Path

import numpy as np
import pytest

from axcorner import netlist, ticer
from axcorner.netlist import NetlistError, parse, read_subckt
from matrices import matrices
import spice_runs

CASES = Path(__file__).parent / "cases"


def case(name):
    return read_subckt(CASES / f"ticer_{name}.spice")


def reparse(result):
    return next(iter(parse(result.text, "reduced").values()))


def nodes_of(subckt):
    return {node for element in subckt.elements for node in element.nodes}


def values(subckt, kind):
    return {element.name: element.value for element in subckt.of_kind(kind)}


def between(subckt, kind, a, b):
    """Sum of the elements of one kind between two nodes, in either order."""
    found = [element.value for element in subckt.of_kind(kind) if sorted(element.nodes) == sorted([a, b])]
    if kind == "R":
        return 1 / sum(1 / value for value in found) if found else math.inf
    return sum(found)


def port_admittance(subckt, ports, frequency=0.0, ground=("VNB",)):
    """Y = G + jwC of a subcircuit with every other node eliminated."""
    names, G, C = matrices(subckt, ground)
    Y = G + 2j * math.pi * frequency * C
    keep = [names.index(port) for port in ports]
    drop = [k for k in range(len(names)) if k not in keep]
    reduced = Y[np.ix_(keep, keep)]
    if drop:
        reduced = reduced - Y[np.ix_(keep, drop)] @ np.linalg.solve(Y[np.ix_(drop, drop)], Y[np.ix_(drop, keep)])
    return reduced


def elmore(subckt, source, sink):
    """Elmore delay at sink for a step at source, no DC path to ground."""
    names, G, C = matrices(subckt)
    rest = [k for k, name in enumerate(names) if name != source]
    delays = np.linalg.solve(G[np.ix_(rest, rest)], C[rest].sum(axis=1))
    return delays[rest.index(names.index(sink))]


def decade(tau):
    return f"1e{math.floor(math.log10(tau))}"


# T TO PI

@pytest.mark.parametrize("name", ["t_network", "t_mirror"])
def test_t_network_becomes_pi(name):
    original = case(name)
    resistors = values(original, "R")
    r1, r2, c = resistors["R1"], resistors["R2"], values(original, "C")["C1"]
    result = ticer.reduce(original, (1e6, 1e9))
    reduced = reparse(result)

    assert "n" not in nodes_of(reduced)
    leg1, leg2 = r2 * c / (r1 + r2), r1 * c / (r1 + r2)
    assert not math.isclose(leg1, leg2, rel_tol=0.01)       # swapped legs would fail below
    assert between(reduced, "C", "1", "0") == pytest.approx(leg1, rel=1e-12)
    assert between(reduced, "C", "2", "0") == pytest.approx(leg2, rel=1e-12)
    assert between(reduced, "R", "1", "2") == pytest.approx(r1 + r2, rel=1e-12)

    # Elmore both ways
    assert elmore(original, "1", "2") == pytest.approx(r1 * c, rel=1e-9)
    assert elmore(original, "2", "1") == pytest.approx(r2 * c, rel=1e-9)
    assert elmore(reduced, "1", "2") == pytest.approx(r1 * c, rel=1e-9)
    assert elmore(reduced, "2", "1") == pytest.approx(r2 * c, rel=1e-9)


def test_reduced_netlist_and_stats():
    result = ticer.reduce(read_subckt(CASES / "ticer_t_network.spice"), (1e7, 1e11))
    lines = result.text.splitlines()
    assert lines[0] == "* written by axcorner reduce, band 1e+07:1e+11 Hz, max degree 8"
    assert lines[1] == ".subckt ticer_t_network 1 2"
    assert lines[-1] == ".ends"

    stats = result.stats
    r1, r2, c = 100, 300, 2e-15
    assert stats["nodes_before"] == {"all": 4, "free": 1}
    assert stats["nodes_after"] == {"all": 3, "free": 0}
    assert (stats["quick"], stats["slow"], stats["normal"], stats["capped"]) == (1, 0, 0, 0)
    assert stats["tau_before"] == {"0": 2, decade(c / (1 / r1 + 1 / r2)): 1}
    after = {}
    for tau in (r2 * c, r1 * c):
        after[decade(tau)] = after.get(decade(tau), 0) + 1
    assert stats["tau_after"] == after


# DC EXACTNESS

@pytest.mark.parametrize("band, rule", [((1.0, 1e3), "quick"), ((1e15, 1e16), "slow")])
def test_port_conductance_is_exact(band, rule):
    original = case("mesh")
    result = ticer.reduce(original, band)
    reduced = reparse(result)
    assert result.stats[rule] > 0

    ports = original.ports
    before = port_admittance(original, ports).real
    after = port_admittance(reduced, ports).real
    assert np.max(np.abs(after - before)) <= 1e-12 * np.max(np.abs(before))


# WIDE BAND

def test_wide_band_keeps_elements():
    original = case("wide")
    names, G, C = matrices(original)
    taus = [C[k, k] / G[k, k] for k in range(len(names)) if 0 < C[k, k] and 0 < G[k, k]]
    band = (ticer.EDGE_TAU / (1.01 * max(taus)), 1.01 * ticer.EDGE_TAU / min(taus))
    result = ticer.reduce(original, band)
    reduced = reparse(result)

    assert [element.line for element in reduced.elements] == [element.line for element in original.elements]
    assert reduced.ports == original.ports
    assert result.stats["quick"] == result.stats["slow"] == 0


# DEGREE CAP

@pytest.mark.parametrize("max_degree, survives", [(8, True), (9, True), (10, False)])
def test_degree_cap(max_degree, survives):
    result = ticer.reduce(case("star"), (1.0, 1e6), max_degree=max_degree)
    assert ("c" in nodes_of(reparse(result))) == survives
    assert result.stats["capped"] == int(survives)


# ELIMINATION ORDER

def test_lowest_degree_goes_first():
    # A (degree 3) and B (degree 4) are neighbours: whichever goes first lifts the other to degree 5,
    # past the cap of 4, so the survivor shows the order
    original = netlist.subckt("""
.subckt order P1 P2 P3 P4 P5
R1 A B 100
R2 A P1 100
R3 A P2 100
R4 B P3 100
R5 B P4 100
R6 B P5 100
.ends
""")
    result = ticer.reduce(original, (1e7, 1e11), max_degree=4)
    assert nodes_of(reparse(result)) == {"B", "P1", "P2", "P3", "P4", "P5"}
    assert (result.stats["quick"], result.stats["capped"]) == (1, 1)


# KEPT PORTS AND DEVICES

def test_reduced_netlist_must_keep_ports_and_devices():
    original = netlist.subckt("""
.subckt kept A Y VNB
X0 Y A VNB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 A A.t1 10
C0 A.t1 VNB 1f
.ends
""")
    result = ticer.reduce(original, (1e7, 1e11))
    ticer.check_kept(original, result.text)
    with pytest.raises(ticer.ReduceError, match="ports differ"):
        ticer.check_kept(original, result.text.replace(".subckt kept A Y VNB", ".subckt kept Y A VNB"))
    with pytest.raises(ticer.ReduceError, match="devices differ"):
        ticer.check_kept(original, result.text.replace("w=0.42", "w=0.84"))


# GARBLED INPUT

@pytest.mark.parametrize("name, word", [("bad_element", "L1"), ("bad_missing", "R3"), ("bad_negative", "C2")])
def test_garbled_netlist_names_its_line(tmp_path, name, word):
    source = CASES / f"ticer_{name}.spice"
    line = next(k for k, text in enumerate(source.read_text().splitlines(), 1) if text.startswith(word))
    with pytest.raises(NetlistError, match=f"{source.name}:{line}: .*{word}"):
        ticer.reduce(read_subckt(source), (1e7, 1e11))


@pytest.mark.parametrize("text", ["1e11:1e7", "1e9:1e9", "0:1e9", "-1e7:1e9", "1e7", "1e7:fast", "1e7:inf",
                                  "nan:1e9", "1e7:1e9:1e11", "", ":", "1e7:", ":1e9"])
def test_garbled_band_fails(text):
    with pytest.raises(ValueError):
        ticer.parse_band(text)


@pytest.mark.parametrize("band", [None, (), (1e9,), (1e7, 1e9, 1e11), ("1e7", "1e9"), (1e7, None)])
def test_missing_or_garbled_band_fails_in_reduce(band):
    with pytest.raises(ValueError, match="band"):
        ticer.reduce(case("t_equal"), band)


def test_unknown_fixed_node_fails():
    with pytest.raises(ValueError, match="no node nowhere"):
        ticer.reduce(case("t_network"), (1e7, 1e11), fixed=["nowhere"])


# QUICK AND SLOW LIMITS

def t_equal_tau(subckt):
    resistors = values(subckt, "R")
    return values(subckt, "C")["C1"] / (1 / resistors["R1"] + 1 / resistors["R2"])


def test_pole_inside_band_is_kept():
    original = case("t_equal")
    band = (1e9, 1e11)
    assert band[0] < ticer.EDGE_TAU / t_equal_tau(original) < band[1]
    result = ticer.reduce(original, band)
    assert "n" in nodes_of(reparse(result))
    assert result.stats["normal"] == 1


def test_t_network_loses_its_pole_under_a_band_to_10_ghz():
    # The conversion's known limit: tau = 100 ps is under 4 / 10 GHz, so the node goes, and with it the
    # pole at 1 / (2 pi tau) = 1.6 GHz. The reduced transfer is flat, sqrt(2) times the true one there.
    original = case("t_equal")
    tau = t_equal_tau(original)
    result = ticer.reduce(original, (1e8, 1e10))
    reduced = reparse(result)
    assert (result.stats["quick"], result.stats["normal"]) == (1, 0)
    assert "n" not in nodes_of(reduced)

    pole = 1 / (2 * math.pi * tau)
    before = port_admittance(original, ["1", "2"], pole)[0, 1]
    after = port_admittance(reduced, ["1", "2"], pole)[0, 1]
    assert abs(after) / abs(before) == pytest.approx(math.sqrt(2), rel=1e-9)
    assert math.degrees(np.angle(after / before)) == pytest.approx(45, rel=1e-9)


@pytest.mark.parametrize("edge_ratio, eliminated", [(0.99, True), (1.01, False)])
def test_quick_limit(edge_ratio, eliminated):
    # tau just below or just above 4 / F_HI
    original = case("t_equal")
    tau = t_equal_tau(original)
    high = ticer.EDGE_TAU / (tau / edge_ratio)
    result = ticer.reduce(original, (high / 1e3, high))
    reduced = reparse(result)
    assert ("n" not in nodes_of(reduced)) == eliminated
    assert result.stats["quick" if eliminated else "normal"] == 1
    if not eliminated:
        assert [element.line for element in reduced.elements] == [element.line for element in original.elements]
        return

    # |y21| is 0.5 % high where 2 pi f tau = 0.1, and at F_HI high by the whole lost pole,
    # with 2 pi F_HI tau = 0.99 x 8 pi
    for frequency, ratio in [(0.1 / (2 * math.pi * tau), 0.005), (high, abs(1 + 2j * math.pi * high * tau) - 1)]:
        before = port_admittance(original, ["1", "2"], frequency)[0, 1]
        after = port_admittance(reduced, ["1", "2"], frequency)[0, 1]
        assert abs(after) / abs(before) - 1 == pytest.approx(ratio, rel=0.01)


@pytest.mark.parametrize("edge_ratio, eliminated", [(1.01, True), (0.99, False)])
def test_slow_limit(edge_ratio, eliminated):
    # tau just above or just below 4 / F_LO
    original = case("slow_star")
    capacitors = values(original, "C")
    tau = (capacitors["C1"] + capacitors["C2"]) * values(original, "R")["R1"]
    low = ticer.EDGE_TAU / (tau / edge_ratio)
    result = ticer.reduce(original, (low, low * 1e3))
    reduced = reparse(result)
    assert ("n" not in nodes_of(reduced)) == eliminated
    assert result.stats["slow" if eliminated else "normal"] == 1
    if not eliminated:
        assert [element.line for element in reduced.elements] == [element.line for element in original.elements]
        return

    # the conductance lost to ground leaves |y21| high by |1 + 1 / (j 2 pi F_LO tau)|, 0.08 % here
    before = port_admittance(original, ["1", "2"], low)[0, 1]
    after = port_admittance(reduced, ["1", "2"], low)[0, 1]
    assert abs(after) / abs(before) - 1 == pytest.approx(abs(1 + 1 / (2j * math.pi * low * tau)) - 1, rel=0.01)
    assert abs(after) / abs(before) - 1 < 0.001


# TOTAL CAPACITANCE

def total_capacitance(subckt):
    return sum(element.value for element in subckt.of_kind("C"))


def test_total_capacitance_kept_without_shunts():
    original = case("total_kept")
    result = ticer.reduce(original, (1e7, 1e10))
    assert result.stats["quick"] == 3
    assert total_capacitance(reparse(result)) == pytest.approx(total_capacitance(original), rel=1e-12)


def test_shunt_conductance_loses_its_share_of_the_ground_capacitance():
    # eliminating n loses c_gN g_gN / gamma_N of its capacitance to ground, which has a conductance beside it
    original = case("total_shunt")
    resistors, capacitors = values(original, "R"), values(original, "C")
    g1, g2, shunt = (1 / resistors[name] for name in ("R1", "R2", "R3"))
    loss = capacitors["C1"] * shunt / (g1 + g2 + shunt)
    reduced = reparse(ticer.reduce(original, (1e7, 1e10)))
    assert "n" not in nodes_of(reduced)
    assert total_capacitance(original) - total_capacitance(reduced) == pytest.approx(loss, rel=1e-9)
    assert loss > 0.02 * capacitors["C1"]


# SLOW-NODE STAR

STAR_DECK = """* slow-node star, transfer admittance
.include "{netlist}"
V1 a 0 dc 0 ac 1
X1 a b 0 {name}
Vm b 0 dc 0
.control
ac lin 1 {frequency} {frequency}
let y = mag(i(vm))
echo "AXY $&y"
quit
.endc
.end
"""


def star_admittance(folder, text, name, frequency):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "star.spice").write_text(text)
    (folder / "deck.sp").write_text(STAR_DECK.format(netlist=folder / "star.spice", name=name, frequency=frequency))
    stdout = spice_runs.run(folder, "deck.sp")
    found = [line.split()[1] for line in stdout.splitlines() if line.startswith("AXY ")]
    assert len(found) == 1, stdout
    return float(found[0])


def test_slow_node_star_is_the_series_capacitance(tmp_path):
    original = case("slow_star")
    capacitors = values(original, "C")
    series = capacitors["C1"] * capacitors["C2"] / (capacitors["C1"] + capacitors["C2"])
    result = ticer.reduce(original, (1e10, 1e12))
    reduced = reparse(result)
    assert result.stats["slow"] == 1
    assert between(reduced, "C", "1", "2") == pytest.approx(series, rel=1e-12)
    assert reduced.of_kind("R") == []

    # in ngspice, at 100 GHz, where the node's tiny conductance no longer matters
    frequency = 1e11
    text = (CASES / "ticer_slow_star.spice").read_text()
    before = star_admittance(tmp_path / "original", text, original.name, frequency)
    after = star_admittance(tmp_path / "reduced", result.text, original.name, frequency)
    assert before == pytest.approx(2 * math.pi * frequency * series, rel=1e-3)
    assert after == pytest.approx(2 * math.pi * frequency * series, rel=1e-5)   # ngspice prints six digits


# GROUND AND FLOATING NODES

def test_shunt_capacitance_goes_to_ground_neighbours():
    original = case("t_ground")
    resistors, capacitors = values(original, "R"), values(original, "C")
    g1, g2 = 1 / resistors["R1"], 1 / resistors["R2"]
    shunt, coupling = capacitors["C1"], capacitors["C2"]
    gamma = g1 + g2
    reduced = reparse(ticer.reduce(original, (1e6, 1e9)))

    assert "n" not in nodes_of(reduced)
    assert between(reduced, "C", "1", "VNB") == pytest.approx(shunt * g1 / gamma, rel=1e-12)
    assert between(reduced, "C", "2", "VNB") == pytest.approx(shunt * g2 / gamma, rel=1e-12)
    assert between(reduced, "C", "1", "2") == pytest.approx(coupling * g2 / gamma, rel=1e-12)
    assert between(reduced, "R", "1", "2") == pytest.approx(1 / g1 + 1 / g2, rel=1e-12)


def test_capacitor_only_node_is_series_pair():
    original = case("series_caps")
    capacitors = values(original, "C")
    c1, c2 = capacitors["C1"], capacitors["C2"]
    result = ticer.reduce(original, (1e7, 1e11))
    reduced = reparse(result)

    assert result.stats["slow"] == 1
    assert result.stats["tau_before"] == {"inf": 3}
    assert reduced.of_kind("R") == []
    assert [element.nodes for element in reduced.of_kind("C")] == [["a", "b"]]
    assert between(reduced, "C", "a", "b") == pytest.approx(c1 * c2 / (c1 + c2), rel=1e-12)


@pytest.mark.parametrize("spef, kept", [(False, False), (True, True)])
def test_spef_mode_fixes_other_nets(spef, kept):
    result = ticer.reduce(case("coupled"), (1e7, 1e11), ground=(), spef=spef)
    reduced = reparse(result)
    assert "m" not in nodes_of(reduced)
    assert ("other" in nodes_of(reduced)) == kept
