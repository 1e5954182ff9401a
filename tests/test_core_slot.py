"""The machine-wide ngspice slots: no more runs at once than slots, and a slot freed on release."""

import threading
import time

from madir import spice


def test_third_run_waits_for_a_free_slot(tmp_path):
    held = []
    release = threading.Event()

    def holder():
        with spice.core_slot(slots=2, folder=tmp_path) as index:
            held.append(index)
            release.wait(5)

    threads = [threading.Thread(target=holder) for _ in range(2)]
    for thread in threads:
        thread.start()
    while len(held) < 2:
        time.sleep(0.01)
    assert sorted(held) == [0, 1]

    got = []

    def waiter_body():
        with spice.core_slot(slots=2, folder=tmp_path) as index:
            got.append(index)

    waiter = threading.Thread(target=waiter_body)
    waiter.start()
    time.sleep(0.3)
    assert got == []
    release.set()
    waiter.join(5)
    assert got and got[0] in (0, 1)
    for thread in threads:
        thread.join(5)


def test_slot_is_free_again_after_the_body(tmp_path):
    with spice.core_slot(slots=1, folder=tmp_path) as first:
        pass
    with spice.core_slot(slots=1, folder=tmp_path) as second:
        assert first == second == 0
