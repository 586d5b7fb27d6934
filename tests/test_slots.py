import threading
import time

import pytest

from benches.slots import SlotError, slot, slot_setting


def test_no_folder_means_no_pool(tmp_path):
    with slot({}) as index:
        assert index is None
    assert slot_setting({"ODICIJ_SLOTS": "3"}) is None


@pytest.mark.parametrize("text", ["", "0", "two", "-1", "2.5"])
def test_garbled_count_fails(tmp_path, text):
    env = {"ODICIJ_SLOT_DIR": str(tmp_path), "ODICIJ_SLOTS": text}
    with pytest.raises(SlotError):
        with slot(env):
            pass


def test_relative_folder_fails():
    with pytest.raises(SlotError):
        slot_setting({"ODICIJ_SLOT_DIR": "build/slots", "ODICIJ_SLOTS": "2"})


def test_folder_that_cannot_be_made_fails(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    env = {"ODICIJ_SLOT_DIR": str(blocker / "slots"), "ODICIJ_SLOTS": "2"}
    with pytest.raises(SlotError):
        with slot(env):
            pass


def held_at_once(env, runs, hold_s):
    lock = threading.Lock()
    state = {"now": 0, "most": 0, "indices": set()}

    def run():
        with slot(env) as index:
            with lock:
                state["now"] += 1
                state["most"] = max(state["most"], state["now"])
                state["indices"].add(index)
            time.sleep(hold_s)
            with lock:
                state["now"] -= 1

    threads = [threading.Thread(target=run) for _ in range(runs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return state


@pytest.mark.parametrize("count", [1, 2, 3])
def test_runs_at_once_equal_the_slots(tmp_path, count):
    env = {"ODICIJ_SLOT_DIR": str(tmp_path), "ODICIJ_SLOTS": str(count)}
    state = held_at_once(env, runs=3 * count, hold_s=0.3)
    assert state["most"] == count
    assert state["indices"] == set(range(count))


def test_slot_comes_free_after_an_error(tmp_path):
    env = {"ODICIJ_SLOT_DIR": str(tmp_path), "ODICIJ_SLOTS": "1"}
    with pytest.raises(RuntimeError):
        with slot(env):
            raise RuntimeError("run failed")
    with slot(env) as index:
        assert index == 0


def test_waiters_are_served_in_arrival_order(tmp_path):
    env = {"ODICIJ_SLOT_DIR": str(tmp_path), "ODICIJ_SLOTS": "1"}
    order = []
    holder_in, holder_out = threading.Event(), threading.Event()

    def hold():
        with slot(env):
            holder_in.set()
            holder_out.wait()

    def wait(number):
        with slot(env):
            order.append(number)
            time.sleep(0.05)

    holder = threading.Thread(target=hold)
    holder.start()
    holder_in.wait()
    waiters = []
    for number in range(5):
        waiters.append(threading.Thread(target=wait, args=(number,)))
        waiters[-1].start()
        time.sleep(0.1)
    holder_out.set()
    for thread in [holder, *waiters]:
        thread.join()
    assert order == [0, 1, 2, 3, 4]


def test_ticket_of_a_dead_run_is_skipped(tmp_path):
    env = {"ODICIJ_SLOT_DIR": str(tmp_path), "ODICIJ_SLOTS": "1"}
    queue = tmp_path / "queue"
    queue.mkdir()
    stale = queue / f"{1:020d}-1-1"
    stale.write_text("")
    with slot(env) as index:
        assert index == 0
    assert not stale.exists()
    assert list(queue.iterdir()) == []
