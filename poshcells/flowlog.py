# ============================================================================
# flowlog.py  reading logs of a flow run
# ============================================================================
from pathlib import Path


def read_lines(path, what, error):
    """Lines of a log; raises error when the file is missing or unreadable."""
    try:
        return Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise error(f"{what} {path} is missing") from None
    except (OSError, UnicodeDecodeError) as reason:
        raise error(f"{what} {path} cannot be read: {reason}") from None


def refuse_errors(lines, path, pattern, error):
    """Raises error at the first line that the tool's error pattern finds."""
    for number, line in enumerate(lines, 1):
        if pattern.search(line):
            raise error(f"{path} line {number} reports an error: {line.strip()}")
