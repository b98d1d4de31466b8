import pytest

from measure import post
from measure.wrdata import DataError


def test_folder_from_argument(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.run_folder(["bench.py", str(tmp_path)]) == tmp_path


def test_folder_from_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.run_folder(["bench.py"]) == tmp_path


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(DataError, match="no run folder"):
        post.run_folder(["bench.py"])


def test_failure_exits_with_the_bench_name(monkeypatch, tmp_path):
    monkeypatch.setattr("sys.argv", ["bench.py", str(tmp_path)])

    def broken(folder):
        raise DataError(f"{folder}: no such file")

    with pytest.raises(SystemExit, match=r"^iq: .*no such file"):
        post.main(broken, "iq")
