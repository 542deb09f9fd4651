import shutil
import subprocess
from pathlib import Path

import pytest

from hullguard.layout.netlist import read_cell

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def patched(tmp_path, name):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "cells" / "hg_lihl_1", copy / "cells" / "hg_lihl_1")
    patch = FAULTS / name
    assert patch.read_text().startswith("deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout
    return read_cell(ROOT / "cells" / "hg_lihl_1", "hg_lihl_1"), read_cell(copy / "cells" / "hg_lihl_1", "hg_lihl_1")


def devices(cell):
    return {device.name: device for device in cell.transistors}


def test_mp3_patch_removes_the_charging_pmos_of_every_element(tmp_path):
    honest, fault = patched(tmp_path, "mp3_removed.patch")
    assert set(devices(honest)) - set(devices(fault)) == {"XC1P3", "XC2P3", "XC3P3", "XC4P3"}
    assert not set(devices(fault)) - set(devices(honest))
    for name, device in devices(fault).items():
        assert device == devices(honest)[name]


def test_coupling_patch_gives_the_x1_gates_of_c2_a_net_of_their_own(tmp_path):
    honest, fault = patched(tmp_path, "x1_c2_coupling_cut.patch")
    changed = {name for name, device in devices(fault).items() if device != devices(honest)[name]}
    assert changed == {"XC2P1", "XC2P2", "XC2N3"}
    for name in changed:
        assert devices(honest)[name].gate == "X1" and devices(fault)[name].gate == "x1_c2"
    assert "x1_c2" in fault.nets and "x1_c2" not in honest.nets


@pytest.mark.parametrize("name", ["mp3_removed.patch", "x1_c2_coupling_cut.patch"])
def test_patch_does_not_apply_twice(tmp_path, name):
    patched(tmp_path, name)
    again = subprocess.run(["patch", "-p1", "--forward", "--batch", "--dry-run", "-i", str(FAULTS / name)],
                           cwd=tmp_path / "copy", capture_output=True, text=True)
    assert again.returncode != 0
