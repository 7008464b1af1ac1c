"""The wrdata table reader: a transient table and an AC table (frequency first), and what it refuses."""
import pytest

from jialf.waves import WaveError, read_table


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in r) for r in rows) + "\n")
    return path


def test_ac_table_reads_by_frequency(tmp_path):
    t = write(tmp_path / "bode.dat", ["frequency", "dm1_db"], [[1e2, 70.0], [1e3, 69.0], [1e4, 50.0]])
    data = read_table(t, wanted=("dm1_db",), scale="frequency")
    assert list(data["dm1_db"]) == [70.0, 69.0, 50.0]


def test_ac_table_is_not_a_transient(tmp_path):
    t = write(tmp_path / "bode.dat", ["frequency", "dm1_db"], [[1e2, 70.0], [1e3, 69.0]])
    with pytest.raises(WaveError, match="does not start with time"):
        read_table(t)


def test_frequency_that_falls_is_refused(tmp_path):
    t = write(tmp_path / "bode.dat", ["frequency", "dm1_db"], [[1e3, 70.0], [1e2, 69.0]])
    with pytest.raises(WaveError, match="frequency does not rise"):
        read_table(t, scale="frequency")
