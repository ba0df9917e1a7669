import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "tools" / "ctl_bench.sh"


def run(tmp_path, *args, path=None):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "work"))
    if path is not None:
        env["PATH"] = path
    return subprocess.run([shutil.which("bash"), str(RUNNER), *args], env=env, capture_output=True,
                          text=True, timeout=120)


def figures(output):
    return [line for line in output.splitlines() if line.startswith(("checks = ", "failures = "))]


def test_compile_error_fails_without_figures(tmp_path):
    broken = tmp_path / "nowsar_ctrl.sv"
    broken.write_text((ROOT / "rtl" / "nowsar_ctrl.sv").read_text().replace("endmodule", "endmodul", 1))
    result = run(tmp_path, str(broken))
    assert result.returncode != 0
    assert "compile failed" in result.stderr
    assert figures(result.stdout) == []


def test_missing_simulator_fails_without_figures(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("dirname", "mkdir"):
        (tools / name).symlink_to(shutil.which(name))
    result = run(tmp_path, path=str(tools))
    assert result.returncode == 2
    assert "iverilog not found" in result.stderr
    assert figures(result.stdout) == []
