import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PROBE = ROOT / "layout" / "probe.py"
CONFIG = "tests/cases/probe_sg13g2.toml"
FILES = ("probe_sg13g2.toml", "probe_sg13g2.spice")


def project(folder):
    """The probe drawn afresh into a project of its own under folder, with its configuration and netlist."""
    (folder / "tests" / "cases").mkdir(parents=True)
    for name in FILES:
        shutil.copy(CASES / name, folder / "tests" / "cases" / name)
    gds = folder / "build" / "gds" / "probe_sg13g2.gds"
    done = subprocess.run([sys.executable, str(PROBE), str(gds)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert gds.is_file()
    return folder


def signoff(folder, only):
    """signoff run on the probe's configuration in folder: its output, exit code and report."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    done = subprocess.run(["signoff", "run", CONFIG, "--only", only], cwd=folder, capture_output=True, text=True,
                          timeout=1800)
    report = folder / "build" / "signoff" / "probe_sg13g2" / "report.json"
    assert report.is_file(), done.stdout + done.stderr
    lines = done.stdout.strip().splitlines()
    assert lines, done.stderr
    return lines, done.returncode, json.loads(report.read_text())


def test_probe_passes_drc_and_lvs(tmp_path):
    lines, code, report = signoff(project(tmp_path), "drc,lvs,pex")
    text = "\n".join(lines)
    assert lines[-1].startswith("SIGNOFF PARTIAL probe_sg13g2 (not signed off): 3 passed; not run: "), text
    assert code == 0, text
    assert report["verdict"] == "PARTIAL"
    for check in ("drc", "lvs", "pex"):
        assert report["checks"][check]["status"] == "pass", text
        assert report["checks"][check]["items"], f"{check} judged nothing"
    assert any(line.startswith("PASS  drc") for line in lines), text
    assert any(line.startswith("PASS  lvs") for line in lines), text


def test_probe_with_a_smaller_dantenna_fails_lvs(tmp_path):
    folder = project(tmp_path)
    done = subprocess.run(["patch", "-p1", "-i", str(CASES / "probe_sg13g2_dantenna_20.patch")], cwd=folder,
                          capture_output=True, text=True, timeout=60)
    # a patch that no longer fits the netlist exactly must fail here, not apply with fuzz
    assert done.returncode == 0 and done.stdout.strip() == "patching file tests/cases/probe_sg13g2.spice", \
        done.stdout + done.stderr
    assert "XDN VSS PAD dantenna w=2.5u l=8u" in (folder / "tests" / "cases" / "probe_sg13g2.spice").read_text()
    lines, code, report = signoff(folder, "lvs")
    text = "\n".join(lines)
    assert lines[-1].startswith("SIGNOFF FAIL probe_sg13g2"), text
    assert code == 1, text
    assert report["checks"]["lvs"]["status"] == "fail"
    failed = [item["text"] for item in report["checks"]["lvs"]["items"] if item["status"] == "fail"]
    assert len(failed) == 1, text
    assert all(word in failed[0] for word in ("XDN", "dantenna", "area=20", "area=25")), text


# Magic 8.3.629 stops with a segmentation fault in its resistance extraction of a dantenna, so lna_sg13g2
# is extracted with capacitance only; this case passes once Magic extracts the probe's wiring resistance
@pytest.mark.xfail(strict=True, reason="tool: Magic's resistance extraction of a dantenna ends in a segmentation fault")
def test_probe_extracts_with_wiring_resistance(tmp_path):
    folder = project(tmp_path)
    config = folder / CONFIG
    config.write_text(config.read_text() + 'parasitics = "rc"\n')
    done = subprocess.run(["signoff", "extract", CONFIG, "--to", "extracted", "--out", "log"], cwd=folder,
                          capture_output=True, text=True, timeout=900)
    netlist = folder / "extracted" / "probe_sg13g2.spice"
    assert done.returncode == 0 and netlist.is_file(), done.stdout + done.stderr
