import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from logic_power import synthesize  # noqa: E402


def test_synthesis_is_clean(tmp_path):
    result = synthesize(tmp_path)
    assert result["latches"] == 0
    assert result["warnings"] == []
    assert 1000 < result["cells"] < 2500
    assert 300 < result["flip_flops"] < 450
