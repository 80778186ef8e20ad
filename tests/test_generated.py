import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATORS = {
    "draw_frontend.py": ("xschem", ["ladder.sch", "preamp.sch", "replica.sch", "interp.sch", "interp_tap.sch", "bias_ota.sch"]),
    "draw_backend.py": ("xschem", ["strongarm.sch", "sr_latch.sch", "bubble_and3.sch", "clock_driver.sch"]),
    "write_frontend.py": ("", ["spice/frontend.spice"]),
    "write_frontend_benches.py": ("", ["benches/bias_loop.sp", "benches/startup.sp"]),
    "write_bubble_bench.py": ("", ["benches/bubble.sp"]),
}


# committed files against their generators
@pytest.mark.parametrize("script", sorted(GENERATORS))
def test_generated_files_are_current(script, tmp_path):
    folder, files = GENERATORS[script]
    for sub in ("xschem", "spice", "benches"):
        (tmp_path / sub).mkdir()
    target = tmp_path / folder if folder else tmp_path
    subprocess.run([sys.executable, str(ROOT / "scripts" / script), str(target)], check=True, capture_output=True)
    for name in files:
        committed = ROOT / folder / name if folder else ROOT / name
        assert (target / name).read_text() == committed.read_text(), f"{name} differs from what {script} writes"
