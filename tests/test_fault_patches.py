# Planted fault patches
import subprocess
import tomllib

import pytest

from rimos.design import ROOT

CONFIG = ROOT / "signoff" / "ring3_sky130.toml"
FAULTS = [entry for entry in tomllib.loads(CONFIG.read_text()).get("fault", []) if "patch" in entry]


@pytest.mark.parametrize("fault", FAULTS, ids=[entry["name"] for entry in FAULTS])
def test_patch_applies_to_the_tree(fault):
    path = ROOT / fault["patch"]
    assert path.read_text().splitlines()[0].startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(path)], cwd=ROOT,
                          capture_output=True, text=True)
    print(f"\n{fault['name']}: {done.stdout.strip()}")
    assert done.returncode == 0, done.stdout + done.stderr

    # An offset is harmless, but fuzz means that the patch's context lines no longer match
    assert "fuzz" not in done.stdout
