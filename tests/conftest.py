"""Shared helpers of the measurement tests. No test needs a sign-off run: the decks that simulate
use ideal elements only, so they need no kit models and no sign-off header."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kolvar import ngspice  # noqa: E402


@pytest.fixture
def simulate(tmp_path, monkeypatch):
    """Run a deck given as text in a fresh folder with ngspice's own start-up file written there;
    return (log text, folder)."""
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)

    def _run(text, name="deck.cir"):
        (tmp_path / name).write_text(text)
        return ngspice.run(name, tmp_path), tmp_path
    return _run
