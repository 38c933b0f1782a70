"""Checks of the -j that CI picks from the cores and the memory."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import ci_jobs  # noqa: E402

MEMINFO = "MemTotal:       24542068 kB\nMemFree:        20000000 kB\nMemAvailable:   {} kB\n"


@pytest.mark.parametrize("cores, memory_kb, expected", [
    (8, 23_400_000, 5),    # this machine: memory bounds it
    (2, 23_400_000, 2),    # two cores: the cores bound it
    (8, 9_000_000, 2),
    (8, 4_500_000, 1),
    (1, 60_000_000, 1),
])
def test_jobs_is_the_smaller_bound(cores, memory_kb, expected):
    assert ci_jobs.jobs(cores, memory_kb) == expected


def test_available_memory_is_read_from_its_own_line():
    assert ci_jobs.available_kb(MEMINFO.format(23_400_000)) == 23_400_000


@pytest.mark.parametrize("text", [
    "MemTotal:       24542068 kB\n",                 # no MemAvailable
    MEMINFO.format("lots"),                         # garbled figure
    "MemAvailable:   23400000 MB\n",                # wrong unit
    "",
])
def test_unreadable_meminfo_fails(text):
    with pytest.raises(ValueError):
        ci_jobs.available_kb(text)


@pytest.mark.parametrize("cores, memory_kb", [(0, 23_400_000), (8, 4_000_000)])
def test_no_room_for_a_run_fails(cores, memory_kb):
    with pytest.raises(ValueError):
        ci_jobs.jobs(cores, memory_kb)


def run(tmp_path, text, cores="2"):
    meminfo = tmp_path / "meminfo"
    meminfo.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "ci_jobs.py"), "--meminfo", str(meminfo),
                           "--cores", cores], capture_output=True, text=True)


def test_command_prints_the_count(tmp_path):
    result = run(tmp_path, MEMINFO.format(23_400_000), cores="8")
    assert result.returncode == 0 and result.stdout.strip() == "5"


def test_command_fails_on_a_garbled_file(tmp_path):
    result = run(tmp_path, "MemAvailable: twenty gigabytes\n")
    assert result.returncode != 0 and result.stdout == ""


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "ci_jobs.py"), "--meminfo",
                             str(tmp_path / "absent")], capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""
