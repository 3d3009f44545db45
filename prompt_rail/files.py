# ------------------------------------------------------------------------------
# files.py    text files that benches write
# ------------------------------------------------------------------------------

from pathlib import Path


def read_text(path, error):
    """Return the text of path, or raise error with the reason it can't be read."""
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as reason:
        raise error(f"{path}: cannot be read ({reason})") from None
