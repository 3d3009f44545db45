# ------------------------------------------------------------------------------
# test_files.py    reading the text files that benches write
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from prompt_rail.files import read_text


class BenchFileError(Exception):
    pass


def test_reads_text(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("frequency vd\n")
    assert read_text(path, BenchFileError) == "frequency vd\n"


def test_missing_file_raises_the_given_error(tmp_path):
    with pytest.raises(BenchFileError, match="no such file"):
        read_text(tmp_path / "absent.txt", BenchFileError)


def test_garbled_file_raises_the_given_error(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_bytes(b"\xff\xfe\x00bad")
    with pytest.raises(BenchFileError, match="cannot be read"):
        read_text(path, BenchFileError)
