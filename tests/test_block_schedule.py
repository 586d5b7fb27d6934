import threading
import time
from types import SimpleNamespace

import pytest

from benches import block_figures as bf
from test_block_model_contract import planted_decks

# Seconds each planted deck takes, in the proportions of a corner run
PAUSE = {"delay_low": 0.6, "delay_high": 0.6, "txpath": 0.25, "clock": 0.1, "interp_low": 0.3, "interp_high": 0.3,
         "frontend": 0.15, "channel": 0.05, "driver": 0.02, "lineb": 0.02, "vref": 0.02, "termination": 0.02}
DECKS = {"measure_tx_path": "txpath", "measure_clock": "clock", "measure_frontend": "frontend",
         "measure_channel": "channel", "measure_driver": "driver", "measure_line_b": "lineb", "measure_vref": "vref",
         "measure_termination": "termination"}


class Decks:
    """Records when every planted deck runs and how many run at once."""

    def __init__(self):
        self.lock = threading.Lock()
        self.running, self.most = 0, 0
        self.spans = {}

    def wrap(self, function, name_of):
        def run(*args):
            name = name_of(args)
            with self.lock:
                self.running += 1
                self.most = max(self.most, self.running)
                start = time.monotonic()
            time.sleep(PAUSE[name])
            with self.lock:
                self.running -= 1
                self.spans[name] = (start, time.monotonic())
            return function(*args)
        return run


def scheduled(monkeypatch, tmp_path, jobs):
    planted_decks(monkeypatch)
    decks = Decks()
    for function, name in DECKS.items():
        monkeypatch.setattr(bf, function, decks.wrap(getattr(bf, function), lambda args, name=name: name))
    monkeypatch.setattr(bf, "run_delay", decks.wrap(bf.run_delay, lambda args: args[1]))
    monkeypatch.setattr(bf, "run_interpolator", decks.wrap(bf.run_interpolator, lambda args: args[2]))
    bf.measure_blocks(SimpleNamespace(vdd=1.2, run_dir=tmp_path, cpu={}), jobs=jobs)
    return decks


@pytest.mark.parametrize("jobs", [1, 2, 4])
def test_a_corner_runs_every_deck_once_and_never_more_than_jobs_at_once(monkeypatch, tmp_path, jobs):
    decks = scheduled(monkeypatch, tmp_path, jobs)
    assert set(decks.spans) == set(bf.BLOCK_DECKS)
    assert decks.most == jobs


def test_one_job_runs_the_long_chains_first(monkeypatch, tmp_path):
    decks = scheduled(monkeypatch, tmp_path, 1)
    order = sorted(decks.spans, key=lambda name: decks.spans[name][0])
    assert order[:4] == ["delay_low", "delay_high", "txpath", "clock"]
    assert order[-2:] == ["interp_low", "interp_high"]


def test_four_jobs_run_the_halves_of_each_split_deck_side_by_side(monkeypatch, tmp_path):
    spans = scheduled(monkeypatch, tmp_path, 4).spans
    starts = sorted(spans, key=lambda name: spans[name][0])
    assert set(starts[:3]) == {"delay_low", "delay_high", "txpath"}
    for low, high in (("delay_low", "delay_high"), ("interp_low", "interp_high")):
        assert spans[high][0] < spans[low][1] and spans[low][0] < spans[high][1]
    # the interpolator decks start once the clock deck is done, while the delay decks still run
    for name in ("interp_low", "interp_high"):
        assert spans["clock"][1] <= spans[name][0] < spans["delay_low"][1]
