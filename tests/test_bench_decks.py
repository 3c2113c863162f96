# ============================================================================
# test_bench_decks.py    Bench deck text against the recorded decks
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
RECORDED = CASES / "decks"


def generator():
    spec = importlib.util.spec_from_file_location("bench_decks", CASES / "bench_decks.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def decks():
    return generator().decks()


def test_every_recorded_deck_is_built(decks):
    assert sorted(decks) == sorted(path.stem for path in RECORDED.glob("*.sp"))


@pytest.mark.parametrize("name", sorted(path.stem for path in RECORDED.glob("*.sp")))
def test_deck_text_is_unchanged(decks, name):
    assert decks[name] == (RECORDED / f"{name}.sp").read_text()


def test_a_changed_deck_is_caught(decks):
    text = decks["arbiter_probe"].replace("rref drive_ref refin 200", "rref drive_ref refin 1k")
    assert text != (RECORDED / "arbiter_probe.sp").read_text()
