import shutil
import subprocess
import sys

import pytest

from riceye import logic_reset

ROOT = logic_reset.ROOT


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "riceye.logic_reset", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_every_output_is_known(tmp_path):
    result = run_command("--folder", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "unknown_outputs = 0" in result.stdout.splitlines()
    assert "running_samples = 4000" in result.stdout.splitlines()


def test_a_register_without_reset_is_counted(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    top = rtl / "rx_logic.sv"
    text = top.read_text()
    line = "            pi_gray <= gray(6'd0);\n"
    assert text.count(line) == 1
    top.write_text(text.replace(line, ""))
    found = logic_reset.run(tmp_path / "run", rtl=rtl)
    assert found["unknown_outputs"] == 6
    assert found["unknown_outputs_reset"] == 6
    assert found["unknown_outputs_running"] == 6
    assert sorted(found["unknown_bits"]) == sorted(f"{window} pi_gray[{bit}]" for window in ("reset", "running")
                                                   for bit in range(6))


def test_a_missing_bench_fails(tmp_path):
    result = run_command("--folder", str(tmp_path), "--bench", str(tmp_path / "missing.sv"))
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_a_bench_without_its_report_fails(tmp_path):
    bench = tmp_path / "garbled.sv"
    bench.write_text("module reset_test;\n  initial begin\n    $display(\"unknown_outputs = x\");\n"
                     "    $finish;\n  end\nendmodule\n")
    result = run_command("--folder", str(tmp_path / "run"), "--bench", str(bench))
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_a_broken_build_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "regs.sv").write_text("module regs (\n")
    with pytest.raises(logic_reset.ResetTestError, match="build failed"):
        logic_reset.run(tmp_path / "run", rtl=rtl)


def test_report_needs_every_figure_and_the_end():
    text = "\n".join(f"{name} = 3" for name in logic_reset.FIGURES)
    assert logic_reset.parse(text + "\n$finish called at 10 (1ps)\n")["unknown_outputs"] == 3
    with pytest.raises(logic_reset.ResetTestError, match="end"):
        logic_reset.parse(text)
    with pytest.raises(logic_reset.ResetTestError, match="unknown_outputs_running"):
        logic_reset.parse(text.replace("unknown_outputs_running", "unknown_running") + "\n$finish called\n")
