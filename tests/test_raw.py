# ---------------------------------------------------------------------------
# test_raw.py   ngspice raw reader
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from measure import raw

HEADER = """Title: test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 2
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(out)\tvoltage
"""


def test_binary_raw(tmp_path):
    path = tmp_path / "b.raw"
    data = np.array([[0.0, 0.1], [1e-9, 0.5], [2e-9, 1.2]])
    path.write_bytes((HEADER + "Binary:\n").encode() + data.astype("<f8").tobytes())
    vectors = raw.read(path)
    assert np.allclose(raw.vector(vectors, "V(OUT)"), [0.1, 0.5, 1.2])
    assert np.allclose(vectors["time"], [0, 1e-9, 2e-9])


def test_ascii_raw(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(HEADER + "Values:\n 0\t0\n\t0.1\n 1\t1e-9\n\t0.5\n 2\t2e-9\n\t1.2\n")
    assert np.allclose(raw.read(path)["v(out)"], [0.1, 0.5, 1.2])


def test_cut_off_data_fails(tmp_path):
    path = tmp_path / "c.raw"
    path.write_bytes((HEADER + "Binary:\n").encode() + b"\0" * 20)
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_missing_file_and_vector_fail(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "none.raw")
    with pytest.raises(raw.RawError):
        raw.vector({"time": np.zeros(2)}, "v(x)")


def test_header_without_counts_fails(tmp_path):
    path = tmp_path / "h.raw"
    path.write_text("Title: x\nVariables:\n")
    with pytest.raises(raw.RawError):
        raw.read(path)
