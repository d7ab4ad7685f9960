"""Stand-in for ngspice in batch mode for the characterisation tests.

It prints the log that MODEL_FAKE_LOG names and copies every file of the
folder that MODEL_FAKE_DATA names into the run folder, as a run's wrdata
output.
"""
import os
import shutil
import sys
from pathlib import Path


def main():
    deck = Path(sys.argv[-1])
    if not deck.is_file():
        print(f"Error: no deck {deck}")
        return 1
    data = os.environ.get("MODEL_FAKE_DATA")
    if data:
        for path in Path(data).iterdir():
            shutil.copy(path, Path.cwd() / path.name)
    print(Path(os.environ["MODEL_FAKE_LOG"]).read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
