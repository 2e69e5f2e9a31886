import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FILES = ["rtl/huisarcal_ctrl.sv", "rtl/tb_huisarcal_reset.sv", "benches/controller_reset.sh"]


def unknown_outputs(tmp_path, patch=None):
    for name in FILES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / patch)], cwd=tmp_path, check=True)
    run = subprocess.run(["bash", "benches/controller_reset.sh"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    found = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.M)
    assert len(found) == 1, run.stdout
    return int(found[0])


def test_controller_resets_every_output(tmp_path):
    assert unknown_outputs(tmp_path) == 0


def test_dropped_reset_value_is_counted(tmp_path):
    assert unknown_outputs(tmp_path, "tests/faults/reset_value_dropped.patch") > 0
