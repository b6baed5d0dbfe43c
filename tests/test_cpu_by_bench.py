"""Tests of the CPU sampler's labels"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cpu_by_bench  # noqa: E402


def test_a_bench_run_is_labelled_by_its_configuration_and_bench(tmp_path):
    folder = tmp_path / "build" / "signoff" / "honsar" / "spec" / "trim" / "slow_cold_sample_3"
    assert cpu_by_bench.label(folder, tmp_path) == ("honsar", "trim")


def test_a_check_is_labelled_by_its_folder(tmp_path):
    assert cpu_by_bench.label(tmp_path / "build" / "signoff" / "honsar_vcm" / "drc", tmp_path) == ("honsar_vcm", "drc")


def test_other_work_has_no_label(tmp_path):
    assert cpu_by_bench.label(tmp_path / "build" / "netlists", tmp_path) is None
    assert cpu_by_bench.label(tmp_path / "build" / "signoff", tmp_path) is None


def test_this_process_is_read():
    found = cpu_by_bench.process_cpu(os.getpid())
    assert found is not None and found[1] >= 0
