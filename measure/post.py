import os
import sys
from pathlib import Path

from measure.wrdata import DataError


def run_folder(argv=None):
    """The bench's run folder: the first argument, else $SIGNOFF_DIR."""
    argv = sys.argv if argv is None else argv
    if len(argv) > 1:
        return Path(argv[1])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    raise DataError("no run folder: give one, or set SIGNOFF_DIR")


def main(function, bench):
    """Run a post script on its run folder, and exit non-zero with one line on any failure."""
    try:
        function(run_folder())
    except ValueError as error:
        sys.exit(f"{bench}: {error}")
