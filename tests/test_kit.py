"""The kit from $PDK_ROOT/ihp-sg13g2 and only that (msr.kit), and the preflight of make test / make all
(msr.preflight): the block flow's variables as ORFS resolves them and the pin-access script name only the
kit's views; a design that takes the platform's tech LEF, PDK=nokit with an empty PDK_ROOT, and a PATH
without ngspice 45 each stop with one line that names what is wrong, and write nothing."""
import os
import re
import shutil
import subprocess
import sys

import pytest

from msr import kit, preflight
from msr.block import cells, flow
from msr.common import KIT, KIT_LEF, KIT_TECH_LEF, ROOT, BuildError
from msr.signoff import pinaccess

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def in_build():
    built, missing = cells.available()
    assert built, f"no library cell has its views (run make layout): {missing}"
    return built


def one_line(text):
    lines = [l for l in text.splitlines() if l.strip()]
    assert len(lines) == 1, f"expected one line, got:\n{text}"
    return lines[0]


def test_block_flow_reads_the_kit_only(in_build):
    values = flow.flow_variables(in_build)
    kit.check_flow(values, flow.CONFIG, own=(ROOT, flow.WORK))
    assert values["TECH_LEF"] == str(KIT_TECH_LEF) and values["SC_LEF"] == str(KIT_LEF)


def test_platform_tech_lef_is_refused(in_build):
    config = CASES / "block_platform_tech_lef.mk"
    with pytest.raises(BuildError) as e:
        flow.check_kit(in_build, config=config)
    line = one_line(str(e.value))
    assert line.startswith(f"{config}: TECH_LEF reads {flow.PLATFORM_DIR / 'lef' / 'sg13g2_tech.lef'}, outside the kit"), line


def test_flow_variable_without_the_kit_file_is_refused(in_build):
    """RCX_RULES (the platform sets it with =, block/config.mk overrides it) pointing at our own folder:
    not outside the kit's or our folders, but not the kit's rules either."""
    values = flow.flow_variables(in_build)
    values["RCX_RULES"] = str(ROOT / "block" / "rcx_patterns.rules")
    with pytest.raises(BuildError) as e:
        kit.check_flow(values, flow.CONFIG, own=(ROOT, flow.WORK))
    assert "RCX_RULES" in one_line(str(e.value)) and str(kit.FLOW_FILES["RCX_RULES"]) in str(e.value)


def test_pin_access_reads_the_kit_only():
    lef = pinaccess.lef_path("msr_stinv_1")
    place, row_sites = pinaccess.placements("msr_stinv_1", lef, pinaccess.QUICK_ROWS)
    reads = re.findall(r"^read_lef (\S+)$", pinaccess.design_tcl("msr_stinv_1", lef, place, row_sites), re.M)
    kit.check_outside({"read_lef": " ".join(reads)}, "msr/signoff/pinaccess.py")
    assert reads[:2] == [str(KIT_TECH_LEF), str(KIT_LEF)], reads


def empty_dir(tmp_path, name):
    d = tmp_path / name
    d.mkdir()
    return d


@pytest.mark.parametrize("pdk", ["nokit", "ihp-sg13g2"])
def test_preflight_without_the_kit(tmp_path, pdk):
    """Through make's own entry, PDK on its command line as a user would give it, HOME empty."""
    root, home = empty_dir(tmp_path, "pdk_root"), empty_dir(tmp_path, "home")
    p = subprocess.run(["make", "-s", "-C", str(ROOT), "preflight", f"PDK={pdk}", f"PDK_ROOT={root}"],
                       capture_output=True, text=True, env={**os.environ, "HOME": str(home)})
    assert p.returncode != 0
    line = one_line("\n".join(l for l in p.stderr.splitlines() if not l.startswith("make")))
    assert line.startswith("preflight: ") and f"{root}/ihp-sg13g2: missing" in line, line
    assert ("PDK=nokit" in line) == (pdk == "nokit"), line
    assert not any(root.iterdir()) and not any(home.iterdir()), "preflight wrote something"


def run_preflight(tmp_path, bin_dir):
    """The module with PATH = bin_dir and the system folders only, PDK as the Makefile sets it."""
    work, home = empty_dir(tmp_path, "work"), empty_dir(tmp_path, "home")
    env = {**os.environ, "PATH": f"{bin_dir}:/usr/bin:/bin", "HOME": str(home), "PDK": "ihp-sg13g2",
           "PYTHONPATH": str(ROOT)}
    p = subprocess.run([sys.executable, "-m", "msr.preflight"], cwd=work, env=env, capture_output=True, text=True)
    assert not any(work.iterdir()) and not any(home.iterdir()), "preflight wrote something"
    return p


def tools_but_ngspice(tmp_path):
    bin_dir = empty_dir(tmp_path, "bin")
    for tool in preflight.TOOLS:
        if tool != "ngspice":
            (bin_dir / tool).symlink_to(shutil.which(tool))
    return bin_dir


def test_preflight_passes_on_this_machine(tmp_path):
    bin_dir = tools_but_ngspice(tmp_path)
    (bin_dir / "ngspice").symlink_to(shutil.which("ngspice"))
    p = run_preflight(tmp_path, bin_dir)
    assert p.returncode == 0 and p.stderr == "", p.stderr
    assert str(KIT) in p.stdout


def test_preflight_without_ngspice(tmp_path):
    p = run_preflight(tmp_path, tools_but_ngspice(tmp_path))
    assert p.returncode == 1
    assert one_line(p.stderr) == "preflight: ngspice: not found on PATH", p.stderr


def test_preflight_with_another_ngspice(tmp_path):
    bin_dir = tools_but_ngspice(tmp_path)
    fake = bin_dir / "ngspice"
    fake.write_text("#!/bin/sh\necho '** ngspice-44 : Circuit level simulation program'\n")
    fake.chmod(0o755)
    p = run_preflight(tmp_path, bin_dir)
    assert p.returncode == 1
    assert one_line(p.stderr) == f"preflight: ngspice: version 44 ({fake}), 45 needed", p.stderr
