import pytest

from madir import cache


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setattr(cache, "FOLDER", tmp_path)
    return tmp_path


def test_second_call_reuses_the_stored_value(folder):
    calls = []

    def compute():
        calls.append(1)
        return {"h0": 65.0}

    first, reused_first = cache.shared("blocks", ("header", "netlist"), compute)
    second, reused_second = cache.shared("blocks", ("header", "netlist"), compute)
    assert first == second == {"h0": 65.0}
    assert (reused_first, reused_second) == (False, True)
    assert len(calls) == 1


def test_other_inputs_compute_again(folder):
    one, _ = cache.shared("blocks", ("slow", "netlist"), lambda: 1)
    two, reused = cache.shared("blocks", ("fast", "netlist"), lambda: 2)
    assert (one, two, reused) == (1, 2, False)


def test_a_failed_run_stores_nothing(folder):
    def fail():
        raise RuntimeError("ngspice stopped")

    with pytest.raises(RuntimeError):
        cache.shared("blocks", ("header", "netlist"), fail)
    value, reused = cache.shared("blocks", ("header", "netlist"), lambda: 3)
    assert (value, reused) == (3, False)


def test_comment_lines_do_not_count(folder):
    cache.shared("blocks", ("header", "* The cells of bench model\nr1 a b 1k"), lambda: 4)
    value, reused = cache.shared("blocks", ("header", "* The cells of bench lane\nr1 a b 1k"), lambda: 5)
    assert (value, reused) == (4, True)
