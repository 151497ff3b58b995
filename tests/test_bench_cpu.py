import pytest

from scripts import bench_cpu


def write_log(root, config, bench, corner, text):
    folder = root / config / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_reads_each_bench_and_corner(tmp_path):
    write_log(tmp_path, "pll", "dco", "typ", "f_low_ghz = 1.1\ncpu_s = 600\n")
    write_log(tmp_path, "pll", "dco", "slow", "cpu_s = 750.5\n")
    write_log(tmp_path, "pll", "tdc", "typ", "cpu_s = 12\n")
    found = bench_cpu.bench_cpu(tmp_path)
    assert found[("pll", "dco", "typ")] == 600
    assert found[("pll", "dco", "slow")] == 750.5
    assert found[("pll", "tdc", "typ")] == 12


def test_takes_the_last_figure_of_a_log(tmp_path):
    write_log(tmp_path, "pll", "loop", "typ", "cpu_s = 10\nloop_cpu_s = 99\ncpu_s = 40\n")
    assert bench_cpu.bench_cpu(tmp_path)[("pll", "loop", "typ")] == 40


def test_a_bench_without_cpu_fails_the_listing(tmp_path, capsys):
    write_log(tmp_path, "pll", "dco", "typ", "cpu_s = 5\n")
    write_log(tmp_path, "pll", "tdc", "typ", "tdc bench failed\n")
    assert bench_cpu.main(tmp_path) == 1
    assert "printed no cpu_s" in capsys.readouterr().out


def test_no_logs_is_an_error(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_cpu.bench_cpu(tmp_path)
