import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cpu_watch  # noqa: E402


def test_bench_from_run_folder():
    line = "ngspice -b /x/build/signoff/rx/spec/decode/ss_cold_sample_2/run.sp"
    assert cpu_watch.bench_of(line, "/x") == "decode"


def test_bench_from_working_folder():
    assert cpu_watch.bench_of("ngspice -b chain.sp", "/x/build/signoff/rx/spec/model/tt") == "model"


def test_fault_run_is_named_apart():
    line = "ngspice -b /x/build/signoff/rx/faults/tia_feedback_half/spec/model/tt/chain.sp"
    assert cpu_watch.bench_of(line, "") == "model (fault tia_feedback_half)"


def test_other_process_has_no_bench():
    assert cpu_watch.bench_of("python3 -m pytest", "/x/main") is None
    assert cpu_watch.bench_of("", "") is None


def test_summary_orders_by_time():
    lines = cpu_watch.summary(600, 1200, {"nf": 120, "decode": 900}, 2)
    assert lines[:3] == ["cores 2", "wall 10.00 min", "cpu 20.00 min (user and system, whole tree)"]
    assert lines[3] == "bench decode: 15.0 min"
    assert lines[4] == "bench nf: 2.0 min"
    assert lines[5].endswith("the rest 3.0 min")


def test_busy_child_is_counted(tmp_path):
    out = tmp_path / "cpu.txt"
    busy = "import time\nend = time.process_time() + 1.5\nwhile time.process_time() < end: pass\n"
    code = cpu_watch.main(["--interval", "0.2", "--out", str(out), "--", sys.executable, "-c", busy])
    assert code == 0
    cpu = [line for line in out.read_text().splitlines() if line.startswith("cpu ")][0]
    assert 0.02 <= float(cpu.split()[1]) <= 0.1


def test_exit_code_is_passed_on():
    assert cpu_watch.main(["--", sys.executable, "-c", "raise SystemExit(3)"]) == 3


def test_no_command_fails():
    with pytest.raises(SystemExit):
        cpu_watch.main([])
