"""Simulator slots shared by every bench of one sign-off run, so that its runs keep to the cores."""

import fcntl
import os
import threading
import time
from contextlib import contextmanager
from pathlib import Path

# How often a waiting run looks for a free slot
POLL_S = 0.2


class SlotError(Exception):
    """A slot setting that cannot be used."""


def slot_setting(env):
    """The slot folder and the number of slots, or None when ODICIJ_SLOT_DIR is unset.

    A bench run by hand has no folder and starts its runs at once."""
    folder = env.get("ODICIJ_SLOT_DIR", "")
    if not folder:
        return None
    text = env.get("ODICIJ_SLOTS", "")
    if not text.isdigit() or int(text) < 1:
        raise SlotError(f"ODICIJ_SLOTS must be a whole number of 1 or more beside ODICIJ_SLOT_DIR, got {text!r}")
    if not Path(folder).is_absolute():
        raise SlotError(f"ODICIJ_SLOT_DIR must be an absolute path, got {folder!r}")
    return Path(folder), int(text)


def try_lock(path):
    """An open handle on path holding its lock, or None when another handle holds it."""
    handle = open(path, "a")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        return None
    return handle


def release(handle):
    fcntl.flock(handle, fcntl.LOCK_UN)
    handle.close()


def take_ticket(queue):
    """A locked ticket file in the queue, named so that older tickets sort first.

    The ticket is locked under a temporary name and then renamed, so that no waiter ever sees it
    unlocked and takes it for the ticket of a run that has died."""
    name = f"{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    draft = queue / f".{name}"
    handle = open(draft, "a")
    fcntl.flock(handle, fcntl.LOCK_EX)
    os.rename(draft, queue / name)
    return name, handle


def waiting_ahead(queue, name, enough):
    """Live tickets older than name, counted up to enough; tickets of runs that died are removed."""
    ahead = 0
    for other in sorted(entry for entry in os.listdir(queue) if not entry.startswith(".")):
        if other >= name or ahead >= enough:
            break
        handle = try_lock(queue / other)
        if handle is None:
            ahead += 1
            continue
        (queue / other).unlink(missing_ok=True)
        release(handle)
    return ahead


@contextmanager
def slot(env=None):
    """Hold one slot while the block runs; yield its index, or None without a slot folder.

    Each slot is a file locked with flock, so a slot comes free when its holder ends, however it
    ends. Waiting runs queue by ticket: a run tries for a slot only while fewer runs than there are
    slots wait ahead of it, so a run that comes late cannot keep an early one waiting for long."""
    setting = slot_setting(os.environ if env is None else env)
    if setting is None:
        yield None
        return
    folder, count = setting
    queue = folder / "queue"
    try:
        queue.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise SlotError(f"no slot folder {folder}: {error}") from None

    name, ticket = take_ticket(queue)
    held = index = None
    try:
        while held is None:
            if waiting_ahead(queue, name, count) < count:
                for index in range(count):
                    held = try_lock(folder / f"slot{index}")
                    if held is not None:
                        break
            if held is None:
                time.sleep(POLL_S)
    finally:
        (queue / name).unlink(missing_ok=True)
        release(ticket)
    try:
        yield index
    finally:
        release(held)
