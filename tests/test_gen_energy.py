import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "spice"))

import gen_energy  # noqa: E402
import gen_netlists  # noqa: E402


def test_groups_cover_every_split_supply_once():
    nets = [net for group in gen_energy.GROUPS.values() for net in group]
    assert len(nets) == len(set(nets))
    assert set(nets) - {"vdd_qload"} == set(gen_netlists.split_ports()) - {"vddp"}


def test_every_supply_has_its_own_source():
    deck = gen_energy.deck(gen_energy.build_schedule())
    for net in gen_netlists.split_ports():
        if net == "vddp":
            continue
        side = "vddp" if net.startswith("vddp_") else "vddmain"
        assert re.search(rf"^v\w+ {side} {net} 0$", deck, re.M), net


def test_reads_change_row_and_select_and_return_both_values():
    reads = [c for c in gen_energy.build_schedule()["cycles"] if c["kind"] == "read"]
    assert len({c["addr"] >> 2 for c in reads}) >= 3
    assert len({c["addr"] & 3 for c in reads}) >= 3
    for bit in range(4):
        assert {(c["expect"] >> bit) & 1 for c in reads} == {0, 1}


def test_energy_window_is_one_period_after_each_read_edge():
    schedule = gen_energy.build_schedule()
    deck = gen_energy.deck(schedule)
    for index, cycle in enumerate(schedule["cycles"]):
        if cycle["kind"] != "read":
            continue
        start = cycle["edge"] * 1e9
        line = f"meas tran q_vvdd_{index} integ i(vvdd) from={start:.3f}n to={start + 50:.3f}n"
        assert line in deck


def test_a_supply_left_out_of_the_groups_fails(monkeypatch):
    groups = dict(gen_energy.GROUPS)
    groups["senseamp"] = ["vdd_sa"]
    monkeypatch.setattr(gen_energy, "GROUPS", groups)
    with pytest.raises(SystemExit):
        gen_energy.deck(gen_energy.build_schedule())


def test_a_column_part_without_a_group_fails(monkeypatch, tmp_path):
    text = (ROOT / "spice" / "column.sp").read_text()
    head, tail = text.rsplit(".ends", 1)
    text = head + "xextra rdl vdd vddp vss mystery\n.ends" + tail
    (tmp_path / "column.sp").write_text(text)
    monkeypatch.setattr(gen_netlists, "HERE", tmp_path)
    with pytest.raises(SystemExit):
        gen_netlists.split_column()


def test_node_sets_name_only_nets_of_the_split_top():
    deck = gen_energy.deck(gen_energy.build_schedule())
    nodes = re.findall(r"^\.nodeset v\(([^)]+)\)", deck, re.M)
    assert len(nodes) > 400
    nets = gen_energy.macro_nets(top="crossvt7_split")
    assert not [node for node in nodes if node not in nets]


def test_deck_has_no_step_marks_and_the_macro_step_control():
    deck = gen_energy.deck(gen_energy.build_schedule())
    assert "marks" not in deck
    assert ".option chgtol=5e-16 vntol=1e-5" in deck
