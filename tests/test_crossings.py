import tomllib

import pytest

import crossings

TYPICAL_LOCK = {"name": "lock_typical", "figure": "loop.phase_error_ps", "max": 10, "corners": ["tt"],
                "reason": "held at the typical corner"}
EVERY_LOCK = {"name": "lock_every_corner", "figure": "loop.phase_error_ps", "max": 10}
POWER = {"name": "power", "figure": "loop.power_mw", "max": 40, "corners": ["tt"], "reason": "typical only"}


# rows held to locked corners

def test_row_held_to_typical_is_judged_at_every_crossing():
    rows = crossings.crossing_rows([POWER])
    assert rows == [{"name": "power", "figure": "loop.power_mw", "max": 40}]


@pytest.mark.parametrize("order", [[TYPICAL_LOCK, EVERY_LOCK], [EVERY_LOCK, TYPICAL_LOCK]])
def test_held_copy_of_an_unheld_row_is_dropped(order):
    assert [row["name"] for row in crossings.crossing_rows(order)] == ["lock_every_corner"]


def test_held_row_with_another_bar_is_kept():
    tighter = dict(TYPICAL_LOCK, max=5)
    names = [row["name"] for row in crossings.crossing_rows([tighter, EVERY_LOCK])]
    assert names == ["lock_typical", "lock_every_corner"]


def test_missing_configuration_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    with pytest.raises(FileNotFoundError):
        crossings.configuration()


# written configuration

def test_configuration_holds_loop_bench_and_its_rows_at_the_crossings():
    written = tomllib.loads(crossings.configuration())
    assert [corner["name"] for corner in written["corner"]] == ["ss_cold", "ff_hot", "ss_rc_low", "ff_rc_high"]
    assert "loop" in [bench["name"] for bench in written["bench"]]
    loop_rows = {row["name"] for row in written["spec"] if row["figure"].startswith("loop.")}
    assert {"lock_every_corner", "lock_start", "power", "tank_spur", "output_swing"} <= loop_rows
    assert "lock_typical" not in loop_rows
    assert all("corners" not in row for row in written["spec"])
    names = [row["name"] for row in written["spec"]]
    assert len(names) == len(set(names))


def test_configuration_holds_the_chain_bench_and_its_count_at_the_crossings():
    written = tomllib.loads(crossings.configuration())
    assert "chain" in [bench["name"] for bench in written["bench"]]
    rows = {row["name"]: row for row in written["spec"]}
    assert rows["chain_count"]["figure"] == "chain.count_errors" and rows["chain_count"]["max"] == 0
    assert "ss_cold" in [corner["name"] for corner in written["corner"]]
