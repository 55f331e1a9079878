import os
import subprocess
from pathlib import Path

root = Path(__file__).resolve().parent.parent


def make(*arguments, **environment):
    env = dict(os.environ, **environment)
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=root, env=env,
                          capture_output=True, text=True)


def test_empty_pdk_root_names_the_missing_kit_folder(tmp_path):
    run = make("kits", PDK_ROOT=str(tmp_path))
    assert run.returncode != 0
    assert f"{tmp_path}/sky130A/libs.tech/xschem is missing" in run.stderr


def test_second_kit_missing(tmp_path):
    (tmp_path / "sky130A/libs.tech/xschem").mkdir(parents=True)
    (tmp_path / "sky130A/libs.tech/ngspice").mkdir(parents=True)
    run = make("kits", PDK_ROOT=str(tmp_path))
    assert run.returncode != 0
    assert f"{tmp_path}/ihp-sg13g2/libs.tech/ngspice is missing" in run.stderr


def test_installed_kits_pass():
    assert make("kits").returncode == 0


def test_pending_list_is_printed_before_signoff_runs():
    commands = make("-n", "signoff").stdout
    assert commands.index("cat signoff/pending") < commands.index("signoff run")


def test_both_kits_are_netlisted_drawn_and_signed_off():
    netlisted = make("-n", "-B", "build/netlist/lna_sg13g2.raw.spice").stdout
    assert "--rcfile xschem/sg13g2/xschemrc" in netlisted and "xschem/sg13g2/lna_sg13g2.sch" in netlisted
    assert "-N lna_sg13g2.raw.spice" in make("-n", "-B", "netlist").stdout
    signed = make("-n", "-B", "signoff").stdout
    assert "for kit in sky130 sg13g2;" in signed
    assert "layout/lna.py sg13g2" in signed and "rebuilt/sizes/sg13g2" in signed
