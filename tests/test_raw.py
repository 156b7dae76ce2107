"""Raw file reading, on ngspice's own files and on damaged ones."""

import shutil
import subprocess

import numpy as np
import pytest

from overt_balun.errors import RawFileError
from overt_balun.raw import read_raw, read_vector, write_raw

RC_DECK = """rc low pass
V1 in 0 sin(0 1 1g) ac 1
R1 in out 1k
C1 out 0 0.1p
.control
set num_threads=1
tran 5p 5n
write rc_tran_binary.raw v(in) v(out)
set filetype=ascii
write rc_tran_ascii.raw v(in) v(out)
ac lin 11 0.5g 2g
write rc_ac_ascii.raw v(out)
set filetype=binary
write rc_ac_binary.raw v(out)
.endc
.end
"""

RC_SECONDS = 1e3 * 0.1e-12


@pytest.fixture(scope="module")
def ngspice_folder(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the raw file tests cannot run")
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.cir").write_text(RC_DECK)
    subprocess.run(["ngspice", "-b", "rc.cir"], cwd=folder, check=True,
                   capture_output=True, timeout=60)
    return folder


@pytest.mark.parametrize("encoding", ["binary", "ascii"])
def test_ngspice_transient(ngspice_folder, encoding):
    time, source = read_vector(ngspice_folder / f"rc_tran_{encoding}.raw", "v(in)")
    assert time[0] == 0 and time[-1] == pytest.approx(5e-9)
    assert np.max(np.abs(source - np.sin(2 * np.pi * 1e9 * time))) < 1e-6

    data = read_raw(ngspice_folder / f"rc_tran_{encoding}.raw")
    assert data.axis_name == "time"
    assert set(data.vectors) == {"v(in)", "v(out)"}
    assert np.isrealobj(data.vector("out"))


@pytest.mark.parametrize("encoding", ["binary", "ascii"])
def test_ngspice_ac(ngspice_folder, encoding):
    frequency, output = read_vector(ngspice_folder / f"rc_ac_{encoding}.raw", "V(OUT)")
    expected = 1 / (1 + 2j * np.pi * frequency * RC_SECONDS)
    assert np.iscomplexobj(output)
    assert frequency[0] == pytest.approx(0.5e9) and frequency[-1] == pytest.approx(2e9)
    assert np.max(np.abs(output - expected)) < 1e-6


def test_ascii_and_binary_agree(ngspice_folder):
    binary = read_raw(ngspice_folder / "rc_tran_binary.raw")
    ascii = read_raw(ngspice_folder / "rc_tran_ascii.raw")
    assert np.allclose(binary.axis, ascii.axis, rtol=1e-12, atol=0)
    assert np.allclose(binary.vector("out"), ascii.vector("out"), rtol=1e-12, atol=1e-18)


@pytest.mark.parametrize("binary", [True, False])
def test_written_file_round_trip(case_path, binary):
    time = np.cumsum(np.full(50, 1e-12))
    values = {"v(rf_outp)": np.sin(time * 1e10), "v(rf_outn)": -2 * np.sin(time * 1e10)}
    write_raw(case_path / "case.raw", "time", time, values, binary=binary)
    data = read_raw(case_path / "case.raw")
    assert np.allclose(data.axis, time, rtol=1e-14, atol=0)
    assert np.allclose(data.vector("rf_outn"), values["v(rf_outn)"], rtol=1e-14, atol=0)


def test_missing_vector(ngspice_folder):
    with pytest.raises(RawFileError, match="no vector 'v\\(rf_outp\\)'"):
        read_vector(ngspice_folder / "rc_tran_binary.raw", "v(rf_outp)")


def test_missing_file(case_path):
    with pytest.raises(RawFileError, match="not found"):
        read_raw(case_path / "absent.raw")


def test_empty_file(case_path):
    (case_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(case_path / "empty.raw")


@pytest.mark.parametrize("encoding", ["binary", "ascii"])
@pytest.mark.parametrize("keep", [0.2, 0.5, 0.97])
def test_truncated_file(ngspice_folder, case_path, encoding, keep):
    whole = (ngspice_folder / f"rc_tran_{encoding}.raw").read_bytes()
    (case_path / "cut.raw").write_bytes(whole[: int(len(whole) * keep)])
    with pytest.raises(RawFileError):
        read_raw(case_path / "cut.raw")


def test_header_only(ngspice_folder, case_path):
    whole = (ngspice_folder / "rc_tran_binary.raw").read_bytes()
    header = whole[: whole.index(b"Binary:\n") + len(b"Binary:\n")]
    (case_path / "header.raw").write_bytes(header)
    with pytest.raises(RawFileError):
        read_raw(case_path / "header.raw")


def test_garbled_point_count(ngspice_folder, case_path):
    text = (ngspice_folder / "rc_tran_ascii.raw").read_text()
    (case_path / "count.raw").write_text(text.replace("No. Points:", "No. Points: x", 1))
    with pytest.raises(RawFileError):
        read_raw(case_path / "count.raw")


def test_garbled_ascii_value(ngspice_folder, case_path):
    lines = (ngspice_folder / "rc_tran_ascii.raw").read_text().splitlines()
    index = len(lines) // 2
    lines[index] = lines[index].replace("e", "q")
    (case_path / "value.raw").write_text("\n".join(lines) + "\n")
    with pytest.raises(RawFileError):
        read_raw(case_path / "value.raw")


def test_garbled_binary_header(ngspice_folder, case_path):
    whole = bytearray((ngspice_folder / "rc_tran_binary.raw").read_bytes())
    start = whole.index(b"Variables:")
    whole[start:start + 10] = b"\x00\xff" * 5
    (case_path / "header.raw").write_bytes(bytes(whole))
    with pytest.raises(RawFileError):
        read_raw(case_path / "header.raw")


def test_garbled_binary_time(ngspice_folder, case_path):
    # A damaged time value still decodes, so it must be caught by the checks.
    whole = bytearray((ngspice_folder / "rc_tran_binary.raw").read_bytes())
    data = whole.index(b"Binary:\n") + len(b"Binary:\n")
    record = 3 * 8
    point = data + 100 * record
    whole[point:point + 8] = np.float64(1.0).tobytes()
    (case_path / "time.raw").write_bytes(bytes(whole))
    with pytest.raises(RawFileError, match="not monotonic"):
        read_raw(case_path / "time.raw")


def test_non_finite_values(case_path):
    time = np.linspace(0, 1e-9, 20)
    values = np.ones(20)
    values[7] = np.nan
    write_raw(case_path / "nan.raw", "time", time, {"v(a)": values})
    with pytest.raises(RawFileError, match="non-finite"):
        read_raw(case_path / "nan.raw")


def test_random_bytes(case_path):
    noise = np.random.default_rng(7).integers(0, 256, 4000, dtype=np.uint8).tobytes()
    (case_path / "noise.raw").write_bytes(noise)
    with pytest.raises(RawFileError):
        read_raw(case_path / "noise.raw")


def test_text_that_is_not_raw(case_path):
    (case_path / "log.raw").write_text("Error: no such vector v(out)\nngspice-45 done\n" * 20)
    with pytest.raises(RawFileError):
        read_raw(case_path / "log.raw")
